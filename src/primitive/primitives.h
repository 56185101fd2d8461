#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <set>
#include <random>
#include <string>
#include <vector>

#include "measure/waveform.h"
#include "primitive/shape.h"
#include "spice/sweep.h"

namespace dd::primitive {

// How a variable enters the models
enum class Role {
  transition,  // input transition, 20 % to 80 %
  load,        // CL
  path,        // a width on the conducting path, which enters by its reciprocal
  opposing,    // the width of the device that fights the edge
};

struct Variable {
  std::string name;  // deck placeholder: TR, CL, WSW, ...
  Role role;
};

struct Primitive {
  std::string name;  // InvFall, PrimFallA, SeqFallClock, ...
  std::string deck;  // template below decks/
  measure::Edge input_edge;   // of the switching device's gate
  measure::Edge output_edge;
  std::vector<Variable> variables;  // TR and CL first, then the widths
  std::vector<std::string> output_widths;  // devices with a drain on the output, for the window
  bool pin_class = false;  // also swept over the range of the stages at the cells' pins
  bool complement = false;  // a second source, COMPLEMENT_WAVE, swings the other way
  bool precharge = false;   // internal nodes between the output and the switching device
};

// Every primitive, in the order the sweeps and tables list them
const std::vector<Primitive>& primitives();
const Primitive& find_primitive(const std::string& name);

enum class RangeClass { internal, pin };
const char* class_name(RangeClass range_class);

struct ClassRanges {
  double transition[2] = {0, 0};  // seconds
  double load[2] = {0, 0};        // farads
  double width[2] = {0, 0};       // metres
  int fit_points = 0;
  int validation_points = 0;
  uint64_t fit_seed = 0;
  uint64_t validation_seed = 0;
};

struct WindowSettings {
  double start = 0;           // seconds
  double precharge_edge = 0;  // rail-to-rail time of the edge that sets a stack's internal nodes
  double precharge_hold = 0;  // from that edge to the measured one
  double settle = 0;          // seconds
  double time_constants = 0;
  double nmos_ohm_m = 0;    // ohm m
  double pmos_ohm_m = 0;
  double self_per_width = 0;  // F/m
  double max_step = 0;
  double print_step = 0;
  double reltol = 0;
  double trtol = 0;
};

struct PrimitiveSettings {
  WindowSettings window;
  ClassRanges internal;
  ClassRanges pin;
  double pin_width_smallest = 0;  // metres, of the devices at the pins of the sample's cells
  double pin_width_largest = 0;
  std::vector<std::string> pin_cells;

  const ClassRanges& ranges(RangeClass range_class) const { return range_class == RangeClass::pin ? pin : internal; }
};

// config/primitives.toml, with the pin class's widths taken from the kit netlists of `cells`
PrimitiveSettings read_primitive_settings(const std::filesystem::path& file, const std::vector<std::string>& cells);

// Smallest and largest width of the devices with a gate, drain or source on one of the given signal
// pins of each cell
std::pair<double, double> pin_device_widths(const std::filesystem::path& spice_file,
                                            const std::map<std::string, std::set<std::string>>& pins);

// POINTS

// Uniform numbers in [0, 1) from the raw output of std::mt19937_64, 53 bits a number, so that a seed
// gives the same draw with every standard library.
double unit_draw(uint64_t raw);
// Uniform integer in [0, bound) from the same generator, by rejection
uint64_t bounded_draw(std::mt19937_64& generator, uint64_t bound);

// A Latin hypercube in the unit cube: in every dimension each of the n strata holds one point.
std::vector<std::vector<double>> latin_hypercube(int points, int dimensions, uint64_t seed);

enum class PointSet { fit, validation };
const char* set_name(PointSet set);

struct PrimitivePoint {
  std::string primitive;
  RangeClass range_class = RangeClass::internal;
  PointSet set = PointSet::fit;
  int index = 0;
  std::vector<double> values;  // SI, in the order of the primitive's variables

  std::string label() const;
};

// The points of one set, a hypercube in log space over the class's ranges
std::vector<PrimitivePoint> draw_points(const Primitive& primitive, RangeClass range_class, PointSet set,
                                        const ClassRanges& ranges);

// Throws dd::Error naming the point, the variable, its value and the class's range when a value lies
// outside its range or the point does not have one value a variable.
void check_in_class(const Primitive& primitive, const ClassRanges& ranges, const PrimitivePoint& point);

// A point of `drivedelay sweep` is a primitive's when its label begins with a primitive's name. Such a
// point must carry a whole label of that primitive (NAME CLASS SET INDEX), run its deck and step each
// of its variables inside the class's ranges, as check_in_class() has them. Any other throws dd::Error
// naming every refused point.
bool names_a_primitive(const spice::Point& point);
void check_primitive_points(const std::vector<spice::Point>& points, const PrimitiveSettings& settings);

// SWEEP

// What every primitive deck shares at one corner
struct DeckContext {
  std::string corner_section;  // mos_tt
  double vdd = 0;
  double temperature = 0;
  double channel_length = 0;  // metres, the kit's device rule
  double diffusion = 0;
  measure::Thresholds thresholds;
};

// Internal-class points follow the driver shape of their input edge, pin-class points the straight ramp
// with which the cells' pins are characterised.
spice::Point sweep_point(const Primitive& primitive, const PrimitivePoint& point, const PrimitiveSettings& settings,
                         const DeckContext& context, const DriverShape& shape);

// Every point of every primitive, class and set, in table order
std::vector<PrimitivePoint> all_points(const PrimitiveSettings& settings);

// TABLES

struct Measured {
  PrimitivePoint point;
  double delay = 0;       // input threshold to output threshold, seconds
  double slew = 0;        // output transition
  double from_start = 0;  // start of the input edge to the output threshold
};

// build/data/primitives/NAME-CLASS.csv, made and read only here. Making one refuses a row of another
// primitive, a slew or a time from the input's start that is not positive and a delay that is not a
// number. Reading refuses a missing file, a garbled or short line, a header that does not name the
// primitive's variables, and a point outside the class.
std::string table_text(const Primitive& primitive, const std::vector<Measured>& rows);
std::vector<Measured> read_table(const std::filesystem::path& file, const Primitive& primitive, RangeClass range_class,
                                 const ClassRanges& ranges);

// COMMANDS

struct PrimitiveOptions {
  std::string corner;
  std::vector<std::string> cells;  // whose pins set the pin class's widths
  std::filesystem::path config_dir = "config";
  std::filesystem::path shape_file = "decks/driver_shape.csv";
  std::filesystem::path out_dir = "build/data/primitives";
};

// What the sweep reads before it draws a point: settings, the corner's deck context and the shape
struct SweepSetup {
  PrimitiveSettings settings;
  DeckContext context;
  DriverShape shape;
};
SweepSetup read_setup(const PrimitiveOptions& options);

// Every point of every primitive, class and set as a points file of `drivedelay sweep`
void write_sweep_points(const PrimitiveOptions& options, const std::filesystem::path& points_file);

// The sweep's results as one table a primitive and class. Every point of the points file must be the
// configured draw as sweep_point() makes it, to the bit and fixed values included, and every result
// must belong to its point and hold its three figures. Every table is made before any is written, and
// the tables replace the output folder as a whole, which must hold nothing but tables.
void write_tables(const PrimitiveOptions& options, const std::filesystem::path& points_file,
                  const std::filesystem::path& results_file);

}  // namespace dd::primitive
