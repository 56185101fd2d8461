#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <nlohmann/json.hpp>

#include "cell/deck_point.h"
#include "common/error.h"
#include "common/files.h"
#include "common/kit.h"
#include "netlist/netlist.h"
#include "primitive/primitives.h"
#include "spice/sweep_files.h"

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
  std::vector<spice::Point> listed = spice::read_points(points_file);
  std::vector<spice::PointResult> results = spice::read_results(results_file);
  if (listed.size() != plan.points.size())
    throw Error(points_file.string() + " holds " + std::to_string(listed.size()) + " points where " +
                (options.config_dir / "primitives.toml").string() + " draws " + std::to_string(plan.points.size()));
  if (results.size() != listed.size())
    throw Error(results_file.string() + " holds " + std::to_string(results.size()) + " results for the " +
                std::to_string(listed.size()) + " points of " + points_file.string());

  // POINTS AGAINST A FRESH DRAW
  std::vector<std::string> refused;
  std::map<std::pair<std::string, RangeClass>, std::vector<Measured>> tables;
  for (size_t k = 0; k < plan.points.size(); ++k) {
    const PrimitivePoint& point = plan.points[k];
    spice::Point fresh = sweep_point(find_primitive(point.primitive), point, plan.settings, plan.context, plan.shape);
    std::string entry = ", entry " + std::to_string(k) + " (" + fresh.label + "): ";
    for (const auto& line : spice::point_differences(fresh, listed[k]))
      refused.push_back(points_file.string() + entry + line);
    for (const auto& line : spice::result_differences(fresh, results[k]))
      refused.push_back(results_file.string() + entry + line);

    Measured row{point, 0, 0, 0};
    for (auto [name, figure] : {std::pair{"stage.delay", &row.delay}, {"stage.slew", &row.slew},
                                {"stage.from_start", &row.from_start}}) {
      auto found = results[k].values.find(name);
      if (found == results[k].values.end()) refused.push_back(results_file.string() + entry + "has no " + name);
      else *figure = found->second;
    }
    tables[{point.primitive, point.range_class}].push_back(row);
  }
  if (!refused.empty())
    throw Error(spice::refusal_list("the sweep's points and results are not the draw of " +
                                        (options.config_dir / "primitives.toml").string() + ", so no table was written",
                                    refused));

  // TEXTS
  std::map<std::string, std::string> texts;
  for (const auto& [key, rows] : tables) texts[table_name(key.first, key.second)] = table_text(find_primitive(key.first), rows);

  // FOLDER
  // The tables replace the folder as a whole, so it must not hold anything else.
  std::set<std::string> known;
  for (const auto& primitive : primitives())
    for (RangeClass range_class : {RangeClass::internal, RangeClass::pin})
      if (range_class == RangeClass::internal || primitive.pin_class) known.insert(table_name(primitive.name, range_class));
  std::error_code error;
  if (fs::exists(fs::symlink_status(options.out_dir, error))) {
    if (!fs::is_directory(fs::symlink_status(options.out_dir, error)))
      throw Error("the table folder " + options.out_dir.string() + " is not a folder");
    for (const auto& item : fs::directory_iterator(options.out_dir))
      if (!item.is_regular_file() || !known.count(item.path().filename().string()))
        throw Error("the table folder " + options.out_dir.string() + " holds " + item.path().filename().string() +
                    ", which is not a primitive table; the tables replace the folder as a whole, so nothing was written");
  }
  replace_folder(options.out_dir, texts, "table folder");
  for (const auto& [key, rows] : tables)
    std::printf("primitives: %zu points in %s\n", rows.size(), (options.out_dir / table_name(key.first, key.second)).c_str());
}

}  // namespace dd::primitive
