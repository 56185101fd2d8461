#include "primitive/devices.h"

#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>

#include "common/error.h"
#include "common/kit.h"
#include "common/toml_file.h"
#include "spice/deck.h"

namespace dd::primitive {

namespace fs = std::filesystem;
using nlohmann::json;
using spice::format_number;

namespace {

struct FigureKey {
  const char* name;
  const char* unit;
  double DeviceFigures::*value;
};

const std::vector<FigureKey> figure_keys{
    {"gate_full", "F/m", &DeviceFigures::gate_full},
    {"gate_half", "F/m", &DeviceFigures::gate_half},
    {"fanout_rise", "F/m", &DeviceFigures::fanout_rise},
    {"fanout_fall", "F/m", &DeviceFigures::fanout_fall},
    {"drain_per_width", "F/m", &DeviceFigures::drain_per_width},
    {"drain_constant", "F", &DeviceFigures::drain_constant},
    {"source_per_width", "F/m", &DeviceFigures::source_per_width},
    {"source_constant", "F", &DeviceFigures::source_constant},
    {"resistance", "ohm m", &DeviceFigures::resistance},
};

void check_figures(const DeviceFigures& figures, const std::string& where) {
  for (const auto& key : figure_keys) {
    double value = figures.*key.value;
    if (std::isfinite(value) && value > 0) continue;
    throw Error(where + ": " + figures.model + " " + key.name + " is " + format_number(value) +
                ", not a positive figure");
  }
}

json figures_to_json(const DeviceFigures& figures) {
  json item = {{"model", figures.model}};
  for (const auto& key : figure_keys) item[key.name] = figures.*key.value;
  return item;
}

DeviceFigures figures_from_json(const json& item) {
  DeviceFigures figures;
  figures.model = item.at("model").get<std::string>();
  for (const auto& key : figure_keys) figures.*key.value = item.at(key.name).get<double>();
  return figures;
}

}  // namespace

// BENCH FILE

void write_device_bench(const fs::path& file, const DeviceBench& bench) {
  check_figures(bench.nmos, file.string());
  check_figures(bench.pmos, file.string());
  json units;
  for (const auto& key : figure_keys) units[key.name] = key.unit;
  json data = {{"corner", bench.corner},
               {"units", units},
               {"nmos", figures_to_json(bench.nmos)},
               {"pmos", figures_to_json(bench.pmos)}};
  if (file.has_parent_path()) fs::create_directories(file.parent_path());
  std::ofstream out(file);
  out << data.dump(1) << "\n";
  if (!out) throw Error("cannot write the device bench " + file.string());
}

DeviceBench read_device_bench(const fs::path& file) {
  std::ifstream in(file);
  if (!in) throw Error("cannot read the device bench " + file.string());
  DeviceBench bench;
  try {
    json data = json::parse(in);
    bench.corner = data.at("corner").get<std::string>();
    bench.nmos = figures_from_json(data.at("nmos"));
    bench.pmos = figures_from_json(data.at("pmos"));
  } catch (const json::exception& error) {
    throw Error(file.string() + ": " + error.what());
  }
  check_figures(bench.nmos, file.string());
  check_figures(bench.pmos, file.string());
  return bench;
}

// SETTINGS

DeviceSettings read_device_settings(const fs::path& file) {
  using namespace toml_file;
  const toml::table table = parse(file);
  std::string where = file.string() + ": [devices]";
  View section = View(table)["devices"];
  known_keys(table_at(section, where), {"widths_um", "width_um", "edge_ps", "max_step_ps", "sweep_ns"}, where);

  DeviceSettings settings;
  const toml::array* widths = section["widths_um"].as_array();
  if (!widths || widths->size() != 2) throw Error(where + " widths_um is not a list of two widths");
  for (size_t k = 0; k < 2; ++k)
    settings.widths.push_back(1e-6 * in_range(section["widths_um"][k], where + " widths_um", 0.15, 100));
  if (!(settings.widths[1] > settings.widths[0])) throw Error(where + " widths_um does not rise");
  settings.width = 1e-6 * in_range(section["width_um"], where + " width_um", 0.15, 100);
  double edge_ps = in_range(section["edge_ps"], where + " edge_ps", 1, 10000);
  settings.edge = 1e-12 * edge_ps;
  // ten steps an edge at least
  settings.max_step = 1e-12 * in_range(section["max_step_ps"], where + " max_step_ps", 0, edge_ps / 10, true);
  settings.sweep = 1e-9 * in_range(section["sweep_ns"], where + " sweep_ns", 0.1, 1000);
  return settings;
}

BenchSetup bench_setup(const fs::path& config_dir, const std::string& corner) {
  fs::path corners_file = config_dir / "corners.toml";
  auto corners = cell::read_corners(corners_file);
  if (!corners.count(corner)) throw Error("corner " + corner + " is not in " + corners_file.string());
  Kit kit = Kit::from_environment();
  BenchSetup setup;
  setup.corner = corners.at(corner);
  setup.rule = netlist::device_rule(netlist::read_spice_subckt(kit.stdcell_spice(), "sg13g2_inv_1"));
  setup.settings = read_device_settings(config_dir / "primitives.toml");
  return setup;
}

// BENCHES

namespace {

double source_rail(const BenchSetup& setup, Polarity polarity) {
  return polarity == Polarity::n ? 0 : setup.corner.vdd;
}

spice::Point common_point(const BenchSetup& setup, const std::string& model, Polarity polarity, const std::string& deck,
                          const std::string& bench, double width) {
  spice::Point point;
  point.deck = deck;
  point.fixed = {
      {"TITLE", model + " " + bench + ", corner " + setup.corner.name},
      {"CORNER", setup.corner.section},
      {"SUBCKT", setup.subckt},
      {"VDD", format_number(setup.corner.vdd)},
      {"LENGTH", format_number(setup.rule.length)},
      {"DIFFUSION", format_number(setup.rule.diffusion)},
      {"RAIL", format_number(source_rail(setup, polarity))},
      {"TEMPERATURE", format_number(setup.corner.temperature)},
      {"MODEL", model},
      {"MAXSTEP", format_number(setup.settings.max_step)},
  };
  point.parameters = {{"WIDTH", width}};
  point.label = model + " " + bench + " at " + format_number(width * 1e6) + " um";
  return point;
}

// The terminal goes from the source rail to the other one while the rest stay at the source rail, so
// the gate goes from off to on and a drain or source is reverse biased further at an off gate.
spice::Point charge_point(const BenchSetup& setup, const std::string& model, Polarity polarity,
                          const std::string& terminal, double width) {
  const DeviceSettings& settings = setup.settings;
  spice::Point point = common_point(setup, model, polarity, "decks/device_charge.sp", terminal + " charge", width);
  point.fixed["EDGE"] = format_number(settings.edge);
  point.fixed["START"] = point.fixed.at("RAIL");
  point.fixed["HELD"] = point.fixed.at("RAIL");
  point.fixed["DRAIN"] = terminal == "drain" ? "x" : "rail";
  point.fixed["GATE"] = terminal == "gate" ? "x" : "rail";
  point.fixed["SOURCE"] = terminal == "source" ? "x" : "rail";

  json charge = {{"name", terminal}, {"kind", "charge"}, {"current", "i(vx)"}, {"input", "x"},
                 {"input_edge", polarity == Polarity::n ? "rise" : "fall"}, {"occurrence", 1},
                 {"settle", settings.edge / 2}};
  json measures = json::array({charge});
  if (terminal == "gate") {
    json half = charge;
    half.erase("settle");
    half["name"] = "gate_half";
    half["kind"] = "charge_to";
    half["share"] = 0.5;
    measures.push_back(half);
  }
  point.request = {{"vdd", setup.corner.vdd}, {"measures", measures}};
  point.cost = 3 * settings.edge;
  return point;
}

// The gate of a fan-out inverter's device on one input edge, from its starting rail to half swing. Its
// drain stays where the inverter's output starts, high on a rising input and low on a falling one, so
// one device turns on and the other turns off against the same drain.
spice::Point fanout_point(const BenchSetup& setup, const std::string& model, Polarity polarity,
                          const std::string& edge) {
  const DeviceSettings& settings = setup.settings;
  double vdd = setup.corner.vdd;
  bool rise = edge == "rise";
  spice::Point point =
      common_point(setup, model, polarity, "decks/device_charge.sp", edge + " fan-out gate charge", settings.width);
  point.fixed["EDGE"] = format_number(settings.edge);
  point.fixed["START"] = format_number(rise ? 0 : vdd);
  point.fixed["HELD"] = format_number(rise ? vdd : 0);
  point.fixed["DRAIN"] = "held";
  point.fixed["GATE"] = "x";
  point.fixed["SOURCE"] = "rail";

  json half = {{"name", "fanout"}, {"kind", "charge_to"}, {"current", "i(vx)"}, {"input", "x"},
               {"input_edge", edge}, {"occurrence", 1}, {"share", 0.5}};
  point.request = {{"vdd", vdd}, {"measures", json::array({half})}};
  point.cost = 3 * settings.edge;
  return point;
}

spice::Point resistance_point(const BenchSetup& setup, const std::string& model, Polarity polarity) {
  spice::Point point =
      common_point(setup, model, polarity, "decks/device_resistance.sp", "drain sweep", setup.settings.width);
  point.fixed["SWEEP"] = format_number(setup.settings.sweep);
  double vdd = setup.corner.vdd;
  json measure = {{"name", "resistance"}, {"kind", "resistance"}, {"input", "x"}, {"current", "i(vx)"},
                  {"reference", source_rail(setup, polarity)}, {"from", vdd}, {"to", vdd / 2}};
  point.request = {{"vdd", vdd}, {"measures", json::array({measure})}};
  point.cost = setup.settings.sweep;
  return point;
}

}  // namespace

std::vector<spice::Point> device_points(const BenchSetup& setup, const std::string& model, Polarity polarity) {
  std::vector<spice::Point> points{charge_point(setup, model, polarity, "gate", setup.settings.width)};
  for (const std::string edge : {"rise", "fall"}) points.push_back(fanout_point(setup, model, polarity, edge));
  for (const std::string terminal : {"drain", "source"})
    for (double width : setup.settings.widths) points.push_back(charge_point(setup, model, polarity, terminal, width));
  points.push_back(resistance_point(setup, model, polarity));
  return points;
}

DeviceFigures device_figures(const BenchSetup& setup, const std::string& model,
                             const std::vector<spice::Result>& results) {
  if (results.size() != 8) throw Error(model + ": " + std::to_string(results.size()) + " bench results, not 8");
  double width = setup.settings.width;
  double first = setup.settings.widths[0], second = setup.settings.widths[1];
  DeviceFigures figures;
  figures.model = model;
  figures.gate_full = results[0].at("gate.capacitance") / width;
  figures.gate_half = results[0].at("gate_half.capacitance") / width;
  figures.fanout_rise = results[1].at("fanout.capacitance") / width;
  figures.fanout_fall = results[2].at("fanout.capacitance") / width;

  // line through the two widths
  auto line = [&](const spice::Result& at_first, const spice::Result& at_second, const std::string& terminal,
                  double* per_width, double* constant) {
    double low = at_first.at(terminal + ".capacitance"), high = at_second.at(terminal + ".capacitance");
    *per_width = (high - low) / (second - first);
    *constant = low - *per_width * first;
  };
  line(results[3], results[4], "drain", &figures.drain_per_width, &figures.drain_constant);
  line(results[5], results[6], "source", &figures.source_per_width, &figures.source_constant);

  figures.resistance = results[7].at("resistance.resistance") * width;
  check_figures(figures, "corner " + setup.corner.name);
  return figures;
}

DeviceBench run_device_bench(const BenchSetup& setup, const spice::SweepOptions& options, spice::SweepStats* stats) {
  std::vector<spice::Point> points = device_points(setup, "sg13_lv_nmos", Polarity::n);
  size_t count = points.size();
  for (auto& point : device_points(setup, "sg13_lv_pmos", Polarity::p)) points.push_back(point);
  std::vector<spice::Result> results = spice::run_sweep(points, options, stats);

  DeviceBench bench;
  bench.corner = setup.corner.name;
  auto middle = results.begin() + static_cast<long>(count);
  bench.nmos = device_figures(setup, "sg13_lv_nmos", {results.begin(), middle});
  bench.pmos = device_figures(setup, "sg13_lv_pmos", {middle, results.end()});
  return bench;
}

}  // namespace dd::primitive
