#include "primitive/primitives.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "common/error.h"
#include "common/toml_file.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/sweep_files.h"

namespace dd::primitive {

namespace fs = std::filesystem;
using measure::Edge;
using spice::format_number;

// PRIMITIVES

const std::vector<Primitive>& primitives() {
  static const std::vector<Primitive> all = [] {
    const Variable tr{"TR", Role::transition}, cl{"CL", Role::load};
    const Variable wsw{"WSW", Role::path}, weq{"WEQ", Role::path}, wop{"WOP", Role::opposing};
    const Variable wtop{"WTOP", Role::path}, wbottom{"WBOTTOM", Role::path};
    const Variable wpass{"WPASS", Role::path}, wparallel{"WPARALLEL", Role::path};
    std::vector<Primitive> list{
        {"InvFall", "decks/primitives/inv_fall.sp", Edge::rise, Edge::fall, {tr, cl, wsw, wop}, {"WSW", "WOP"}, true},
        {"InvRise", "decks/primitives/inv_rise.sp", Edge::fall, Edge::rise, {tr, cl, wsw, wop}, {"WSW", "WOP"}, true},
        {"PrimFallA", "decks/primitives/prim_fall_a.sp", Edge::rise, Edge::fall, {tr, cl, wsw, weq, wop}, {"WSW", "WOP"}},
        {"PrimFallB", "decks/primitives/prim_fall_b.sp", Edge::rise, Edge::fall, {tr, cl, wsw, weq, wop}, {"WEQ", "WOP"},
         false, false, true},
        {"PrimRiseA", "decks/primitives/prim_rise_a.sp", Edge::fall, Edge::rise, {tr, cl, wsw, weq, wop}, {"WSW", "WOP"}},
        {"PrimRiseB", "decks/primitives/prim_rise_b.sp", Edge::fall, Edge::rise, {tr, cl, wsw, weq, wop}, {"WEQ", "WOP"},
         false, false, true},
        {"PrimCoFall", "decks/primitives/prim_co_fall.sp", Edge::rise, Edge::fall, {tr, cl, wtop, wsw, wbottom, wop},
         {"WTOP", "WOP"}, false, false, true},
        {"PrimCoRise", "decks/primitives/prim_co_rise.sp", Edge::fall, Edge::rise, {tr, cl, wtop, wsw, wbottom, wop},
         {"WTOP", "WOP"}, false, false, true},
        {"SeqFallClock", "decks/primitives/seq_fall_clock.sp", Edge::rise, Edge::fall, {tr, cl, weq, wparallel, wop},
         {"WEQ", "WPARALLEL", "WOP"}, false, true},
        {"SeqRiseClock", "decks/primitives/seq_rise_clock.sp", Edge::fall, Edge::rise, {tr, cl, weq, wparallel, wop},
         {"WEQ", "WPARALLEL", "WOP"}, false, true},
        {"SeqFallData", "decks/primitives/seq_fall_data.sp", Edge::rise, Edge::fall,
         {tr, cl, wsw, wpass, wparallel, wop}, {"WPASS", "WPARALLEL"}},
        {"SeqRiseData", "decks/primitives/seq_rise_data.sp", Edge::fall, Edge::rise,
         {tr, cl, wsw, wpass, wparallel, wop}, {"WPASS", "WPARALLEL"}},
    };
    return list;
  }();
  return all;
}

const Primitive& find_primitive(const std::string& name) {
  for (const auto& primitive : primitives())
    if (primitive.name == name) return primitive;
  throw Error("there is no primitive " + name);
}

const char* class_name(RangeClass range_class) { return range_class == RangeClass::pin ? "pin" : "internal"; }

const char* set_name(PointSet set) { return set == PointSet::fit ? "fit" : "validation"; }

std::string PrimitivePoint::label() const {
  return primitive + " " + class_name(range_class) + " " + set_name(set) + " " + std::to_string(index);
}

// SETTINGS

namespace {

using namespace toml_file;

// A limit such as 0.2 um becomes the double nearest to 2e-7, which is what a table of points reads back,
// so the scaling goes through the decimal text instead of a product with an inexact 1e-6.
double in_unit(double value, int exponent) {
  char text[64];
  std::snprintf(text, sizeof text, "%.15ge%d", value, exponent);
  return std::strtod(text, nullptr);
}

void pair_in_range(View node, const std::string& where, double low, double high, int exponent, double out[2]) {
  const toml::array* list = node.as_array();
  if (!list || list->size() != 2) throw Error(where + " is missing or not a pair of numbers");
  for (size_t k = 0; k < 2; ++k) out[k] = in_unit(in_range(View(list->get(k)), where, low, high, true), exponent);
  if (!(out[0] < out[1])) throw Error(where + " must rise from its first to its second number");
}

void read_counts(View view, const std::string& where, ClassRanges* ranges) {
  ranges->fit_points = static_cast<int>(count_in_range(view["fit_points"], where + ".fit_points", 1, 100000));
  ranges->validation_points =
      static_cast<int>(count_in_range(view["validation_points"], where + ".validation_points", 1, 100000));
  ranges->fit_seed = static_cast<uint64_t>(
      count_in_range(view["fit_seed"], where + ".fit_seed", 0, std::numeric_limits<int64_t>::max()));
  ranges->validation_seed = static_cast<uint64_t>(
      count_in_range(view["validation_seed"], where + ".validation_seed", 0, std::numeric_limits<int64_t>::max()));
  if (ranges->fit_seed == ranges->validation_seed) throw Error(where + " uses one seed for fit and validation points");
}

}  // namespace

std::pair<double, double> pin_device_widths(const fs::path& spice_file,
                                            const std::map<std::string, std::set<std::string>>& pins) {
  double smallest = std::numeric_limits<double>::infinity(), largest = 0;
  for (const auto& [name, at] : pins) {
    auto subckt = netlist::read_spice_subckt(spice_file, name);
    for (const auto& device : subckt.devices) {
      if (!at.count(device.gate) && !at.count(device.drain) && !at.count(device.source)) continue;
      double width = device.w * device.m;
      smallest = std::min(smallest, width);
      largest = std::max(largest, width);
    }
  }
  if (largest == 0) throw Error("no device of the cells has a terminal on a signal pin");
  return {smallest, largest};
}

PrimitiveSettings read_primitive_settings(const fs::path& file, const std::vector<std::string>& cells) {
  toml::table table = parse(file);
  View view(table);
  std::string where = file.string() + ":";
  known_keys(table, {"devices", "shape", "window", "internal", "pin"}, file.string());
  known_keys(table_at(view["window"], where + " [window]"),
             {"start_ps", "precharge_edge_ps", "precharge_hold_ns", "settle_ps", "time_constants", "nmos_ohm_um", "pmos_ohm_um", "self_ff_per_um", "max_step_ps",
              "print_step_ps", "reltol", "trtol"},
             where + " [window]");
  known_keys(table_at(view["internal"], where + " [internal]"),
             {"transition_ps", "load_ff", "width_um", "fit_points", "validation_points", "fit_seed", "validation_seed"},
             where + " [internal]");
  known_keys(table_at(view["pin"], where + " [pin]"),
             {"transition_ps", "load_ff", "width_share", "fit_points", "validation_points", "fit_seed", "validation_seed"},
             where + " [pin]");

  PrimitiveSettings s;
  auto window = view["window"];
  s.window.start = in_range(window["start_ps"], where + " window.start_ps", 0, 10000, true) * 1e-12;
  s.window.precharge_edge =
      in_range(window["precharge_edge_ps"], where + " window.precharge_edge_ps", 0, 1000, true) * 1e-12;
  s.window.precharge_hold =
      in_range(window["precharge_hold_ns"], where + " window.precharge_hold_ns", 0, 1000, true) * 1e-9;
  s.window.settle = in_range(window["settle_ps"], where + " window.settle_ps", 0, 100000, true) * 1e-12;
  s.window.time_constants = in_range(window["time_constants"], where + " window.time_constants", 0, 100, true);
  s.window.nmos_ohm_m = in_range(window["nmos_ohm_um"], where + " window.nmos_ohm_um", 0, 1e6, true) * 1e-6;
  s.window.pmos_ohm_m = in_range(window["pmos_ohm_um"], where + " window.pmos_ohm_um", 0, 1e6, true) * 1e-6;
  s.window.self_per_width = in_range(window["self_ff_per_um"], where + " window.self_ff_per_um", 0, 100) * 1e-15 / 1e-6;
  s.window.max_step = in_range(window["max_step_ps"], where + " window.max_step_ps", 0, 10000, true) * 1e-12;
  s.window.print_step = in_range(window["print_step_ps"], where + " window.print_step_ps", 0, 10000, true) * 1e-12;
  s.window.reltol = in_range(window["reltol"], where + " window.reltol", 0, 0.01, true);
  s.window.trtol = in_range(window["trtol"], where + " window.trtol", 0, 10, true);

  auto internal = view["internal"];
  pair_in_range(internal["transition_ps"], where + " internal.transition_ps", 0, 1e5, -12, s.internal.transition);
  pair_in_range(internal["load_ff"], where + " internal.load_ff", 0, 1e5, -15, s.internal.load);
  pair_in_range(internal["width_um"], where + " internal.width_um", 0, 100, -6, s.internal.width);
  read_counts(internal, where + " internal", &s.internal);

  auto pin = view["pin"];
  pair_in_range(pin["transition_ps"], where + " pin.transition_ps", 0, 1e5, -12, s.pin.transition);
  pair_in_range(pin["load_ff"], where + " pin.load_ff", 0, 1e5, -15, s.pin.load);
  double share[2];
  pair_in_range(pin["width_share"], where + " pin.width_share", 0, 100, 0, share);
  read_counts(pin, where + " pin", &s.pin);

  fs::path cells_config = file.parent_path() / "cells.toml";
  std::map<std::string, std::set<std::string>> pins;
  for (const auto& cell : cell::read_cells(cells_config)) {
    if (std::find(cells.begin(), cells.end(), cell.name) == cells.end()) continue;
    pins[cell.name].insert(cell.inputs.begin(), cell.inputs.end());
    for (const auto& [pin, function] : cell.outputs) pins[cell.name].insert(pin);
  }
  for (const auto& name : cells)
    if (!pins.count(name)) throw Error("cell " + name + " is not in " + cells_config.string());
  std::tie(s.pin_width_smallest, s.pin_width_largest) = pin_device_widths(Kit::from_environment().stdcell_spice(), pins);
  s.pin.width[0] = share[0] * s.pin_width_smallest;
  s.pin.width[1] = share[1] * s.pin_width_largest;
  s.pin_cells = cells;
  return s;
}

// POINTS

double unit_draw(uint64_t raw) { return static_cast<double>(raw >> 11) * 0x1.0p-53; }

uint64_t bounded_draw(std::mt19937_64& generator, uint64_t bound) {
  if (bound == 0) throw Error("a draw needs a bound of at least 1");
  // the largest multiple of bound that the generator reaches, so every remainder is equally likely
  const uint64_t limit = std::numeric_limits<uint64_t>::max() - std::numeric_limits<uint64_t>::max() % bound;
  uint64_t raw;
  do raw = generator();
  while (raw >= limit);
  return raw % bound;
}

std::vector<std::vector<double>> latin_hypercube(int points, int dimensions, uint64_t seed) {
  if (points < 1 || dimensions < 1) throw Error("a hypercube needs at least one point and one dimension");
  std::mt19937_64 generator(seed);
  std::vector<std::vector<double>> cube(points, std::vector<double>(dimensions));
  std::vector<int> strata(points);
  for (int d = 0; d < dimensions; ++d) {
    for (int k = 0; k < points; ++k) strata[k] = k;
    for (int k = points - 1; k > 0; --k) std::swap(strata[k], strata[bounded_draw(generator, k + 1)]);
    for (int k = 0; k < points; ++k) cube[k][d] = (strata[k] + unit_draw(generator())) / points;
  }
  return cube;
}

namespace {

const double* range_of(const Variable& variable, const ClassRanges& ranges) {
  if (variable.role == Role::transition) return ranges.transition;
  if (variable.role == Role::load) return ranges.load;
  return ranges.width;
}

}  // namespace

std::vector<PrimitivePoint> draw_points(const Primitive& primitive, RangeClass range_class, PointSet set,
                                        const ClassRanges& ranges) {
  int count = set == PointSet::fit ? ranges.fit_points : ranges.validation_points;
  uint64_t seed = set == PointSet::fit ? ranges.fit_seed : ranges.validation_seed;
  auto cube = latin_hypercube(count, static_cast<int>(primitive.variables.size()), seed);
  std::vector<PrimitivePoint> points;
  for (int k = 0; k < count; ++k) {
    PrimitivePoint point{primitive.name, range_class, set, k, {}};
    for (size_t d = 0; d < primitive.variables.size(); ++d) {
      const double* range = range_of(primitive.variables[d], ranges);
      point.values.push_back(range[0] * std::pow(range[1] / range[0], cube[k][d]));
    }
    check_in_class(primitive, ranges, point);
    points.push_back(point);
  }
  return points;
}

void check_in_class(const Primitive& primitive, const ClassRanges& ranges, const PrimitivePoint& point) {
  if (point.primitive != primitive.name) throw Error(point.label() + " is not a point of " + primitive.name);
  if (point.values.size() != primitive.variables.size())
    throw Error(point.label() + " has " + std::to_string(point.values.size()) + " values for the " +
                std::to_string(primitive.variables.size()) + " variables of " + primitive.name);
  for (size_t d = 0; d < primitive.variables.size(); ++d) {
    const double* range = range_of(primitive.variables[d], ranges);
    double value = point.values[d];
    if (std::isfinite(value) && value >= range[0] && value <= range[1]) continue;
    throw Error(point.label() + ": " + primitive.variables[d].name + " = " + format_number(value) +
                " lies outside the " + class_name(point.range_class) + " class's range [" + format_number(range[0]) +
                ", " + format_number(range[1]) + "]");
  }
}

bool names_a_primitive(const spice::Point& point) {
  std::string first = point.label.substr(0, point.label.find(' '));
  return std::any_of(primitives().begin(), primitives().end(),
                     [&](const Primitive& primitive) { return primitive.name == first; });
}

void check_primitive_points(const std::vector<spice::Point>& points, const PrimitiveSettings& settings) {
  std::vector<std::string> refused;
  for (const auto& point : points) {
    if (!names_a_primitive(point)) continue;

    // LABEL
    std::vector<std::string> words;
    std::istringstream stream(point.label);
    for (std::string word; stream >> word;) words.push_back(word);
    const Primitive& primitive = find_primitive(words[0]);
    PrimitivePoint parsed{primitive.name, RangeClass::internal, PointSet::fit, 0, {}};
    bool whole = words.size() == 4 && (words[1] == "internal" || (words[1] == "pin" && primitive.pin_class)) &&
                 (words[2] == "fit" || words[2] == "validation") && !words[3].empty() && words[3].size() <= 9 &&
                 words[3].find_first_not_of("0123456789") == std::string::npos;
    if (whole) {
      parsed.range_class = words[1] == "pin" ? RangeClass::pin : RangeClass::internal;
      parsed.set = words[2] == "fit" ? PointSet::fit : PointSet::validation;
      parsed.index = std::stoi(words[3]);
      whole = parsed.label() == point.label;
    }
    if (!whole) {
      refused.push_back(point.label + ": the label is not '" + primitive.name + " CLASS SET INDEX' of a class of " +
                        primitive.name);
      continue;
    }

    // DECK AND VALUES
    if (point.deck != primitive.deck) {
      refused.push_back(point.label + ": runs deck " + point.deck + " where " + primitive.deck + " belongs");
      continue;
    }
    bool stepped = true;
    for (const auto& variable : primitive.variables) {
      auto found = point.parameters.find(variable.name);
      if (found == point.parameters.end()) {
        refused.push_back(point.label + ": " + variable.name + " is not stepped");
        stepped = false;
      } else {
        parsed.values.push_back(found->second);
      }
    }
    if (!stepped) continue;
    try {
      check_in_class(primitive, settings.ranges(parsed.range_class), parsed);
    } catch (const Error& error) {
      refused.push_back(error.what());
    }
  }
  if (refused.empty()) return;
  throw Error(spice::refusal_list(std::to_string(refused.size()) +
                                      " primitive points are not points of their class, so nothing ran",
                                  refused));
}

std::vector<PrimitivePoint> all_points(const PrimitiveSettings& settings) {
  std::vector<PrimitivePoint> points;
  for (const auto& primitive : primitives())
    for (RangeClass range_class : {RangeClass::internal, RangeClass::pin}) {
      if (range_class == RangeClass::pin && !primitive.pin_class) continue;
      for (PointSet set : {PointSet::fit, PointSet::validation}) {
        auto drawn = draw_points(primitive, range_class, set, settings.ranges(range_class));
        points.insert(points.end(), drawn.begin(), drawn.end());
      }
    }
  return points;
}

// SWEEP

namespace {

std::string ramp_pwl(double full_ramp, Edge edge) {
  std::string from = edge == Edge::rise ? "0" : "{vdd}", to = edge == Edge::rise ? "{vdd}" : "0";
  return "0 " + from + " {tstart} " + from + " {tstart+tr*" + format_number(full_ramp) + "} " + to;
}

}  // namespace

spice::Point sweep_point(const Primitive& primitive, const PrimitivePoint& point, const PrimitiveSettings& settings,
                         const DeckContext& context, const DriverShape& shape) {
  check_in_class(primitive, settings.ranges(point.range_class), point);
  const WindowSettings& window = settings.window;
  bool rise = primitive.input_edge == Edge::rise;
  double transition = point.values[0];

  // INPUT
  // The other device of a clocked transmission gate swings the other way at the same time.
  std::string wave, complement;
  double input_length;
  if (point.range_class == RangeClass::pin) {
    double full = context.thresholds.full_ramp(1.0, primitive.input_edge);
    wave = ramp_pwl(full, primitive.input_edge);
    complement = ramp_pwl(full, measure::opposite(primitive.input_edge));
    input_length = full * transition;
  } else {
    const ShapeEdge& edge = rise ? shape.rise : shape.fall;
    wave = shape_pwl(edge, primitive.input_edge);
    complement = shape_pwl(edge, measure::opposite(primitive.input_edge));
    input_length = shape_length(edge) * transition;
  }

  // WINDOW
  // A generous resistance of the conducting path times the load and the output's own devices
  bool fall = primitive.output_edge == Edge::fall;
  double ohm_m = fall ? window.nmos_ohm_m : window.pmos_ohm_m;
  double resistance = 0, opposing = 0, self = 0;
  std::map<std::string, double> values;
  for (size_t d = 0; d < primitive.variables.size(); ++d) values[primitive.variables[d].name] = point.values[d];
  for (size_t d = 2; d < primitive.variables.size(); ++d) {
    if (primitive.variables[d].role == Role::path) resistance += ohm_m / point.values[d];
    if (primitive.variables[d].role == Role::opposing)
      opposing = (fall ? window.pmos_ohm_m : window.nmos_ohm_m) / point.values[d];
  }
  for (const auto& name : primitive.output_widths) self += window.self_per_width * values.at(name);
  double load = values.at("CL") + self;

  // PRECHARGE
  // The stack's internal nodes start where the opposite edge leaves them: the input first swings
  // sharply the other way, and the measured edge starts after one hold for every point, so that the
  // nodes' slow creep toward the rail is the same at every point.
  double start = window.start;
  if (primitive.precharge) {
    size_t level_end = wave.find(' ', wave.find(' ') + 1);
    if (wave.rfind("0 ", 0) != 0 || level_end == std::string::npos)
      throw Error(point.label() + ": the input wave does not open with a level at time 0");
    const std::string opening = wave.substr(2, level_end - 2), other = rise ? "{vdd}" : "0";
    wave = "0 " + other + " " + format_number(window.start) + " " + other + " " +
           format_number(window.start + window.precharge_edge) + " " + opening + wave.substr(level_end);
    double settle = window.settle + window.time_constants * (opposing + resistance) * load;
    if (settle > window.precharge_hold)
      throw Error(point.label() + ": the precharge needs " + format_number(settle) +
                  " s to settle, longer than the hold of " + format_number(window.precharge_hold) + " s");
    start = window.start + window.precharge_edge + window.precharge_hold;
  }
  double stop = start + input_length + window.settle + window.time_constants * resistance * load;

  // DECK
  spice::Point sweep;
  sweep.deck = primitive.deck;
  sweep.label = point.label();
  sweep.fixed = {
      {"CORNER", context.corner_section},
      {"VDD", format_number(context.vdd)},
      {"TEMPERATURE", format_number(context.temperature)},
      {"CHANNEL_LENGTH", format_number(context.channel_length)},
      {"DIFFUSION", format_number(context.diffusion)},
      {"CEQ", "0"},
      {"INPUT_WAVE", wave},
      {"RELTOL", format_number(window.reltol)},
      {"TRTOL", format_number(window.trtol)},
      {"PRINT_STEP", format_number(window.print_step)},
      {"MAXSTEP", format_number(window.max_step)},
  };
  if (primitive.complement) sweep.fixed["COMPLEMENT_WAVE"] = complement;
  sweep.parameters = values;
  sweep.parameters["TSTART"] = start;
  sweep.parameters["TSTOP"] = stop;
  sweep.cost = stop * static_cast<double>(primitive.variables.size());

  sweep.request = {{"vdd", context.vdd},
                   {"thresholds", cell::thresholds_to_json(context.thresholds)},
                   {"measures",
                    {{{"name", "stage"},
                      {"kind", "arc"},
                      {"input", "v(in)"},
                      {"input_edge", measure::edge_name(primitive.input_edge)},
                      {"occurrence", 1},
                      {"output", "v(out)"},
                      {"output_edge", measure::edge_name(primitive.output_edge)},
                      {"start", start}}}}};
  return sweep;
}

// TABLES

std::string table_text(const Primitive& primitive, const std::vector<Measured>& rows) {
  std::string text = "set,index";
  for (const auto& variable : primitive.variables) text += "," + variable.name;
  text += ",delay,slew,from_start\n";
  char number[32];
  for (const auto& row : rows) {
    if (row.point.primitive != primitive.name) throw Error(row.point.label() + " is not a point of " + primitive.name);
    if (!(row.slew > 0) || !(row.from_start > 0) || !std::isfinite(row.delay))
      throw Error(row.point.label() + ": slew and the time from the input's start must be positive, and the delay a number");
    text += std::string(set_name(row.point.set)) + "," + std::to_string(row.point.index);
    for (double value : row.point.values) {
      std::snprintf(number, sizeof number, "%.17g", value);
      text += std::string(",") + number;
    }
    for (double value : {row.delay, row.slew, row.from_start}) {
      std::snprintf(number, sizeof number, "%.17g", value);
      text += std::string(",") + number;
    }
    text += "\n";
  }
  return text;
}

std::vector<Measured> read_table(const fs::path& file, const Primitive& primitive, RangeClass range_class,
                                 const ClassRanges& ranges) {
  std::ifstream in(file);
  if (!in) throw Error("cannot read the primitive table " + file.string());
  std::string expected = "set,index";
  for (const auto& variable : primitive.variables) expected += "," + variable.name;
  expected += ",delay,slew,from_start";
  std::string line;
  if (!std::getline(in, line) || line != expected)
    throw Error(file.string() + ":1: the header is not '" + expected + "'");

  std::vector<Measured> rows;
  size_t columns = primitive.variables.size() + 5;
  for (int number = 2; std::getline(in, line); ++number) {
    std::string where = file.string() + ":" + std::to_string(number);
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) fields.push_back(field);
    if (fields.size() != columns)
      throw Error(where + ": " + std::to_string(fields.size()) + " fields where " + std::to_string(columns) + " belong");
    auto value = [&](size_t k) {
      char* end = nullptr;
      double parsed = std::strtod(fields[k].c_str(), &end);
      if (fields[k].empty() || *end != '\0' || !std::isfinite(parsed))
        throw Error(where + ": field " + std::to_string(k + 1) + " '" + fields[k] + "' is not a number");
      return parsed;
    };

    Measured row;
    if (fields[0] != "fit" && fields[0] != "validation") throw Error(where + ": set '" + fields[0] + "' is unknown");
    row.point.primitive = primitive.name;
    row.point.range_class = range_class;
    row.point.set = fields[0] == "fit" ? PointSet::fit : PointSet::validation;
    double index = value(1);
    if (index < 0 || index != std::floor(index)) throw Error(where + ": index '" + fields[1] + "' is not a count");
    row.point.index = static_cast<int>(index);
    for (size_t d = 0; d < primitive.variables.size(); ++d) row.point.values.push_back(value(2 + d));
    row.delay = value(columns - 3);
    row.slew = value(columns - 2);
    row.from_start = value(columns - 1);
    if (!(row.slew > 0) || !(row.from_start > 0))
      throw Error(where + ": slew and the time from the input's start must be positive");
    check_in_class(primitive, ranges, row.point);
    rows.push_back(row);
  }
  if (rows.empty()) throw Error(file.string() + " holds no point");
  return rows;
}

}  // namespace dd::primitive
