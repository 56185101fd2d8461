#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/config.h"
#include "common/kit.h"
#include "measure/waveform.h"
#include "netlist/netlist.h"
#include "spice/session.h"
#include "spice/sweep.h"

namespace dd::primitive {

// One edge of the normalised driver waveform. Time is in units of the edge's own 20 % to 80 % span,
// 0 at its 20 % crossing, so the 20 % and 80 % points sit at exactly 0 and 1. Level is the share of
// the swing travelled: 0 at the rail that the edge leaves, 1 at the rail it reaches. Both rise.
struct ShapeEdge {
  std::vector<double> time;
  std::vector<double> level;
};

struct DriverShape {
  ShapeEdge rise;  // output edge of the driver inverter, input falling
  ShapeEdge fall;
};

// Bounds of an edge's first and last point, in spans from its 20 % point
// A single-pole edge meets the 0.1 % and 99.9 % cuts at -0.160 and 4.822, and reversed in time at -3.822 and 1.160.
inline constexpr double shape_first_earliest = -3.821928;  // -ln(200) / ln(4)
inline constexpr double shape_first_latest = -0.160242;    // (ln(1 / 0.999) - ln(1.25)) / ln(4)
inline constexpr double shape_last_earliest = 1.160242;
inline constexpr double shape_last_latest = 4.821928;      // ln(800) / ln(4)

// The committed shape file, as drivedelay shape writes it with [shape] of CONFIG_DIR/primitives.toml
// and its corner in CONFIG_DIR/corners.toml. A missing file, a garbled line, a comment line made with
// other settings, levels other than the generator's, an edge without its exact 20 % and 80 % points or
// a first or last point outside the bounds above throws dd::Error naming the file and line.
DriverShape read_driver_shape(const std::filesystem::path& file, const std::filesystem::path& config_dir = "config");

// PWL points, as the inside of PWL( ), of a source that sits at its rail until the deck's .param
// tstart and then follows the edge, scaled in time so that its 20 % to 80 % span is the .param tr.
// The deck's .param vdd sets the swing.
std::string shape_pwl(const ShapeEdge& edge, measure::Edge direction);

// Normalised time from the edge's first point to its last
double shape_length(const ShapeEdge& edge);

// GENERATOR
struct ShapeSettings {
  double nmos_width = 0;        // metres
  double pmos_width = 0;
  double load = 0;              // farads
  double input_transition = 0;  // seconds, 20 % to 80 % of the straight ramp at the driver's input
  double max_step = 0;          // seconds
  std::string corner;           // of config/corners.toml
};

// [shape] of config/primitives.toml; an unknown key or a value out of range throws dd::Error
ShapeSettings read_shape_settings(const std::filesystem::path& file);

// The run of decks/driver_shape.sp, with the driver's channel length and diffusion taken from `rule`
spice::Point driver_shape_point(const ShapeSettings& settings, const cell::CornerConfig& corner,
                                const netlist::DeviceRule& rule, const std::string& deck = "decks/driver_shape.sp");

// The first edge of `output` in the given direction, cut at its last crossing of 0.1 % of the
// swing before 20 % and at its first crossing of 99.9 %, resampled at shape_levels() and normalised.
// The file holds the same levels with the two cuts written as 0 and 1.
std::vector<double> shape_levels();
std::vector<double> written_levels();
ShapeEdge edge_shape(const measure::Waveform& output, measure::Edge direction, double vdd, const std::string& what);

// Runs the point's rendered deck in the session and takes both output edges of v(y)
DriverShape run_driver_shape(spice::Session& session, const spice::Point& point, double vdd);

struct ShapeGeneration {
  DriverShape shape;
  std::string origin;  // the comment line of the shape file, without its leading '#'
};

// Comment line of the shape file, without its leading '#'
std::string shape_origin(const std::string& deck, const std::filesystem::path& settings_file,
                         const ShapeSettings& settings, const std::filesystem::path& corners_file,
                         const cell::CornerConfig& corner);

// Reads [shape], the corner and the kit's device rule, and runs the driver deck
ShapeGeneration generate_driver_shape(spice::Session& session, const Kit& kit,
                                      const std::filesystem::path& config_dir = "config",
                                      const std::string& deck = "decks/driver_shape.sp");

void write_driver_shape(const std::filesystem::path& file, const ShapeGeneration& generation);

}  // namespace dd::primitive
