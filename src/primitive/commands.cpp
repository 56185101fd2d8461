#include <cstdio>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>

#include "cell/deck_point.h"
#include "common/error.h"
#include "common/files.h"
#include "common/kit.h"
#include "netlist/netlist.h"
#include "primitive/primitives.h"

namespace dd::primitive {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

struct Plan : SweepSetup {
  std::vector<PrimitivePoint> points;
};

Plan make_plan(const PrimitiveOptions& options) {
  Plan plan;
  static_cast<SweepSetup&>(plan) = read_setup(options);
  plan.points = all_points(plan.settings);
  return plan;
}

std::string table_name(const std::string& primitive, RangeClass range_class) {
  return primitive + "-" + class_name(range_class) + ".csv";
}

}  // namespace

SweepSetup read_setup(const PrimitiveOptions& options) {
  SweepSetup setup;
  setup.settings = read_primitive_settings(options.config_dir / "primitives.toml", options.cells);
  cell::DeckSettings deck = cell::load_settings(options.config_dir, options.corner);
  Kit kit = Kit::from_environment();
  auto rule = netlist::device_rule(netlist::read_spice_subckt(kit.stdcell_spice(), "sg13g2_inv_1"));
  setup.context = {deck.corner.section, deck.corner.vdd, deck.corner.temperature, rule.length, rule.diffusion,
                   deck.thresholds};
  setup.shape = read_driver_shape(options.shape_file, options.config_dir);
  return setup;
}

void write_sweep_points(const PrimitiveOptions& options, const fs::path& points_file) {
  Plan plan = make_plan(options);
  const auto& s = plan.settings;
  std::printf("primitives: pin-class widths %.3g to %.3g um, from devices of %.3g to %.3g um at the pins of %zu cells\n",
              s.pin.width[0] * 1e6, s.pin.width[1] * 1e6, s.pin_width_smallest * 1e6, s.pin_width_largest * 1e6,
              s.pin_cells.size());

  json list = json::array();
  std::map<std::string, std::pair<int, int>> counts;
  for (const auto& point : plan.points) {
    const Primitive& primitive = find_primitive(point.primitive);
    list.push_back(spice::point_to_json(sweep_point(primitive, point, plan.settings, plan.context, plan.shape)));
    auto& count = counts[point.primitive + " " + class_name(point.range_class)];
    (point.set == PointSet::fit ? count.first : count.second)++;
  }
  for (const auto& [name, count] : counts)
    std::printf("primitives: %-22s %4d fit and %4d validation points\n", name.c_str(), count.first, count.second);
  std::printf("primitives: %zu points in %zu primitive and class pairs\n", plan.points.size(), counts.size());

  require_writable_folder(fs::absolute(points_file).parent_path(), "points folder");
  std::ofstream out(points_file);
  out << list.dump(1) << "\n";
  if (!out) throw Error("cannot write " + points_file.string());
}

void write_tables(const PrimitiveOptions& options, const fs::path& points_file, const fs::path& results_file) {
  Plan plan = make_plan(options);
  json points = read_json(points_file), results = read_json(results_file);
  if (!points.is_array() || points.size() != plan.points.size())
    throw Error(points_file.string() + " does not hold the " + std::to_string(plan.points.size()) +
                " points that " + (options.config_dir / "primitives.toml").string() + " draws");
  if (!results.is_array() || results.size() != points.size())
    throw Error(results_file.string() + " does not hold one result for each of the " + std::to_string(points.size()) +
                " points of " + points_file.string());

  std::map<std::pair<std::string, RangeClass>, std::vector<Measured>> tables;
  for (size_t k = 0; k < plan.points.size(); ++k) {
    const PrimitivePoint& point = plan.points[k];
    std::string label = points[k].value("label", "");
    if (label != point.label())
      throw Error(points_file.string() + ": point " + std::to_string(k) + " is '" + label + "' where the configuration draws '" +
                  point.label() + "'");
    Measured row{point, 0, 0, 0};
    for (auto [name, figure] : {std::pair{"stage.delay", &row.delay}, {"stage.slew", &row.slew},
                                {"stage.from_start", &row.from_start}}) {
      if (!results[k].is_object() || !results[k].contains(name) || !results[k][name].is_number())
        throw Error(results_file.string() + ": " + label + " has no " + name);
      *figure = results[k][name].get<double>();
    }
    tables[{point.primitive, point.range_class}].push_back(row);
  }

  for (const auto& [key, rows] : tables) {
    fs::path file = options.out_dir / table_name(key.first, key.second);
    write_table(file, find_primitive(key.first), rows);
    std::printf("primitives: %zu points in %s\n", rows.size(), file.c_str());
  }
}

}  // namespace dd::primitive
