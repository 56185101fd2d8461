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

// The committed shape file. A missing file, a garbled line, levels that do not rise from 0 to 1, or
// an edge without its exact 20 % and 80 % points throws dd::Error naming the file and line.
DriverShape read_driver_shape(const std::filesystem::path& file);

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
// swing before 20 % and at its first crossing of 99.9 %, resampled at shape_levels() and normalised
std::vector<double> shape_levels();
ShapeEdge edge_shape(const measure::Waveform& output, measure::Edge direction, double vdd, const std::string& what);

// Runs the point's rendered deck in the session and takes both output edges of v(y)
DriverShape run_driver_shape(spice::Session& session, const spice::Point& point, double vdd);

struct ShapeGeneration {
  DriverShape shape;
  std::string origin;  // the comment line of the shape file, without its leading '#'
};

// Reads [shape], the corner and the kit's device rule, and runs the driver deck
ShapeGeneration generate_driver_shape(spice::Session& session, const Kit& kit,
                                      const std::filesystem::path& config_dir = "config",
                                      const std::string& deck = "decks/driver_shape.sp");

void write_driver_shape(const std::filesystem::path& file, const ShapeGeneration& generation);

}  // namespace dd::primitive
