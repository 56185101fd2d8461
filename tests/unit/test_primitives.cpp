#include <gtest/gtest.h>
#include <sys/resource.h>
#include <unistd.h>

#include <cmath>
#include <csignal>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "cell/config.h"
#include "common/files.h"
#include "helpers.h"
#include "primitive/primitives.h"
#include "spice/deck.h"
#include "spice/sweep.h"
#include "spice/sweep_files.h"
#include "spice_fixture.h"

namespace {

namespace fs = std::filesystem;
using namespace dd::primitive;
using dd::test::contains;
using dd::test::error_of;

const fs::path cases = fs::path(DD_SOURCE_DIR) / "tests/cases/primitives";

PrimitiveOptions options() {
  PrimitiveOptions options;
  auto sample = dd::cell::read_ci_sample("config/ci.toml");
  options.corner = sample.corner;
  options.cells = sample.cells;
  return options;
}

const SweepSetup& setup() {
  static const SweepSetup loaded = read_setup(options());
  return loaded;
}


PrimitivePoint point_of(const std::string& primitive, RangeClass range_class, std::vector<double> values) {
  return {primitive, range_class, PointSet::fit, 0, std::move(values)};
}

dd::spice::Point deck_point(const std::string& primitive, RangeClass range_class, std::vector<double> values,
                            const std::string& label) {
  auto point = sweep_point(find_primitive(primitive), point_of(primitive, range_class, std::move(values)),
                           setup().settings, setup().context, setup().shape);
  point.label = label;
  return point;
}

double gap(double ours, double reference) { return std::fabs(ours - reference) / std::fabs(reference); }

// A copy of config/ that draws 3 fit and 2 validation points a primitive and class, its points file,
// a results file of made-up figures as `drivedelay sweep` writes it, and a table folder
struct SmallSweep {
  fs::path folder;
  fs::path points_file;
  fs::path results_file;
  PrimitiveOptions options;
};

void replace_in_file(const fs::path& file, const std::string& from, const std::string& to, int times) {
  std::string text = dd::read_text(file);
  for (int n = 0; n < times; ++n) {
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << file << " does not hold '" << from << "' " << times << " times";
    text.replace(at, from.size(), to);
  }
  std::ofstream(file) << text;
}

// Figures for every point of the points file, as the sweep would write them after running those points
void write_results_for(const SmallSweep& sweep, double shift) {
  auto points = dd::spice::read_points(sweep.points_file);
  std::vector<dd::spice::Result> results;
  for (size_t k = 0; k < points.size(); ++k)
    results.push_back({{"stage.delay", (k + 1) * 1e-12 + shift}, {"stage.slew", 20e-12}, {"stage.from_start", 40e-12}});
  dd::spice::write_results(sweep.results_file, points, results);
}

SmallSweep small_sweep(const std::string& name) {
  SmallSweep sweep;
  sweep.folder = fs::absolute("build/test/primitives-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(sweep.folder);
  fs::create_directories(sweep.folder / "config");
  for (const char* file : {"cells.toml", "characterisation.toml", "ci.toml", "corners.toml", "primitives.toml"})
    fs::copy_file(fs::path("config") / file, sweep.folder / "config" / file);
  replace_in_file(sweep.folder / "config/primitives.toml", "fit_points = 800", "fit_points = 3", 2);
  replace_in_file(sweep.folder / "config/primitives.toml", "validation_points = 300", "validation_points = 2", 2);
  sweep.options = options();
  sweep.options.config_dir = sweep.folder / "config";
  sweep.options.out_dir = sweep.folder / "tables";
  sweep.points_file = sweep.folder / "points.json";
  sweep.results_file = sweep.folder / "results.json";
  write_sweep_points(sweep.options, sweep.points_file);
  write_results_for(sweep, 0);
  return sweep;
}

void edit_json(const fs::path& file, const std::function<void(nlohmann::json&)>& edit) {
  auto items = dd::read_json(file);
  edit(items);
  std::ofstream(file) << items.dump(1) << "\n";
}

// Every file of a folder by name, with its bytes
std::map<std::string, std::string> folder_files(const fs::path& folder) {
  std::map<std::string, std::string> files;
  for (const auto& item : fs::directory_iterator(folder)) files[item.path().filename().string()] = dd::read_text(item.path());
  return files;
}

// Names of the files that were added, removed or changed since `before`
std::vector<std::string> changed_files(const std::map<std::string, std::string>& before, const fs::path& folder) {
  auto after = folder_files(folder);
  std::vector<std::string> names;
  for (const auto& [name, text] : before)
    if (!after.count(name) || after.at(name) != text) names.push_back(name);
  for (const auto& [name, text] : after)
    if (!before.count(name)) names.push_back(name);
  return names;
}

// Folders beside the table folder other than the table folder and config/
std::vector<std::string> left_beside(const SmallSweep& sweep) {
  std::vector<std::string> names;
  for (const auto& item : fs::directory_iterator(sweep.folder)) {
    std::string name = item.path().filename().string();
    if (item.is_directory() && name != "tables" && name != "config") names.push_back(name);
  }
  return names;
}

std::string tables_error(const SmallSweep& sweep) {
  return error_of([&] { write_tables(sweep.options, sweep.points_file, sweep.results_file); });
}

}  // namespace

// RANDOM DRAWS

TEST(PrimitivePoints, UnitDrawUsesTheTop53Bits) {
  EXPECT_EQ(unit_draw(0), 0.0);
  EXPECT_EQ(unit_draw(1ull << 63), 0.5);
  EXPECT_EQ(unit_draw(~0ull), 1.0 - std::ldexp(1.0, -53));
  EXPECT_EQ(unit_draw((1ull << 11) - 1), 0.0);
}

TEST(PrimitivePoints, BoundedDrawStaysBelowItsBound) {
  std::mt19937_64 generator(7);
  EXPECT_TRUE(contains(error_of([&] { bounded_draw(generator, 0); }), "bound of at least 1"));
  EXPECT_EQ(bounded_draw(generator, 1), 0u);
  std::set<uint64_t> seen;
  for (int k = 0; k < 200; ++k) {
    uint64_t value = bounded_draw(generator, 3);
    ASSERT_LT(value, 3u);
    seen.insert(value);
  }
  EXPECT_EQ(seen.size(), 3u);
}

TEST(PrimitivePoints, HypercubeHoldsOnePointAStratum) {
  const int points = 97, dimensions = 6;
  auto cube = latin_hypercube(points, dimensions, 11);
  ASSERT_EQ(cube.size(), static_cast<size_t>(points));
  for (int d = 0; d < dimensions; ++d) {
    std::set<int> strata;
    for (const auto& point : cube) {
      ASSERT_GE(point[d], 0.0);
      ASSERT_LT(point[d], 1.0);
      strata.insert(static_cast<int>(point[d] * points));
    }
    EXPECT_EQ(strata.size(), static_cast<size_t>(points)) << "dimension " << d;
  }
}

// The first points of one seed, from the raw generator output; a standard library whose distributions
// differ gives the same numbers.
TEST(PrimitivePoints, HypercubeOfAFixedSeed) {
  auto cube = latin_hypercube(3, 2, 20261221);
  auto again = latin_hypercube(3, 2, 20261221);
  EXPECT_EQ(cube, again);
  std::mt19937_64 generator(20261221);
  std::vector<int> strata{0, 1, 2};
  for (int k = 2; k > 0; --k) std::swap(strata[k], strata[bounded_draw(generator, k + 1)]);
  for (int k = 0; k < 3; ++k) EXPECT_EQ(cube[k][0], (strata[k] + unit_draw(generator())) / 3);
}

TEST(PrimitivePoints, FitAndValidationShareNoPointAndRepeatFromTheirSeeds) {
  for (const auto& primitive : primitives())
    for (RangeClass range_class : {RangeClass::internal, RangeClass::pin}) {
      if (range_class == RangeClass::pin && !primitive.pin_class) continue;
      const ClassRanges& ranges = setup().settings.ranges(range_class);
      auto fit = draw_points(primitive, range_class, PointSet::fit, ranges);
      auto validation = draw_points(primitive, range_class, PointSet::validation, ranges);
      EXPECT_EQ(fit.size(), static_cast<size_t>(ranges.fit_points));
      EXPECT_EQ(validation.size(), static_cast<size_t>(ranges.validation_points));

      std::set<std::vector<double>> fit_values;
      for (const auto& point : fit) fit_values.insert(point.values);
      for (const auto& point : validation)
        EXPECT_FALSE(fit_values.count(point.values)) << point.label() << " is also a fit point";

      auto fit_again = draw_points(primitive, range_class, PointSet::fit, ranges);
      auto validation_again = draw_points(primitive, range_class, PointSet::validation, ranges);
      for (size_t k = 0; k < fit.size(); ++k) ASSERT_EQ(fit[k].values, fit_again[k].values) << fit[k].label();
      for (size_t k = 0; k < validation.size(); ++k)
        ASSERT_EQ(validation[k].values, validation_again[k].values) << validation[k].label();
    }
}

TEST(PrimitivePoints, EveryPrimitiveHasTheInternalClassAndTheInvertersThePin) {
  auto points = all_points(setup().settings);
  std::set<std::string> labels, pin;
  for (const auto& point : points) {
    EXPECT_TRUE(labels.insert(point.label()).second) << point.label();
    if (point.range_class == RangeClass::pin) pin.insert(point.primitive);
  }
  EXPECT_EQ(points.size(), 14u * 1100u);
  EXPECT_EQ(pin, (std::set<std::string>{"InvFall", "InvRise"}));
}

// RANGES

// sg13g2_dfrbp_1's XN13 on RESET_B is 420 nm and sg13g2_dfrbp_2's XP16 on Q is 2.24 um, the extremes
// of the devices at the sample's pins in the kit netlist.
TEST(PrimitiveRanges, PinClassWidthsFromTheSampleNetlists) {
  const auto& settings = setup().settings;
  EXPECT_NEAR(settings.pin_width_smallest, 0.42e-6, 1e-12);
  EXPECT_NEAR(settings.pin_width_largest, 2.24e-6, 1e-12);
  EXPECT_NEAR(settings.pin.width[0], 0.21e-6, 1e-12);
  EXPECT_NEAR(settings.pin.width[1], 4.48e-6, 1e-12);
  EXPECT_NEAR(settings.internal.width[0], 0.2e-6, 1e-15);
  EXPECT_NEAR(settings.pin.transition[1], 2.6e-9, 1e-18);
  EXPECT_NEAR(settings.pin.load[1], 330e-15, 1e-24);
}

TEST(PrimitiveRanges, PinWidthsIgnoreInternalDevicesInEitherOrder) {
  std::set<std::string> pins{"Y", "A"};
  auto forward = pin_device_widths(cases / "widths.spice", {{"widths_a", pins}, {"widths_b", pins}});
  EXPECT_DOUBLE_EQ(forward.first, 0.30e-6);
  EXPECT_DOUBLE_EQ(forward.second, 3.00e-6);
  auto only_b = pin_device_widths(cases / "widths.spice", {{"widths_b", pins}});
  EXPECT_DOUBLE_EQ(only_b.first, 0.30e-6);
  EXPECT_DOUBLE_EQ(only_b.second, 0.80e-6);
  auto only_a = pin_device_widths(cases / "widths.spice", {{"widths_a", pins}});
  EXPECT_DOUBLE_EQ(only_a.first, 0.50e-6);
  EXPECT_DOUBLE_EQ(only_a.second, 3.00e-6);
  auto only_c = pin_device_widths(cases / "widths.spice", {{"widths_c", pins}});
  EXPECT_DOUBLE_EQ(only_c.first, 0.40e-6);
  EXPECT_DOUBLE_EQ(only_c.second, 2.00e-6);
  EXPECT_TRUE(contains(error_of([&] { pin_device_widths(cases / "widths.spice", {{"nokit_cell", pins}}); }),
                       "nokit_cell"));
}

TEST(PrimitiveRanges, PointJustPastEachLimitIsRefused) {
  const Primitive& primitive = find_primitive("PrimFallA");
  const ClassRanges& ranges = setup().settings.internal;
  const std::vector<double> inside{100e-12, 5e-15, 1e-6, 1e-6, 1e-6};
  check_in_class(primitive, ranges, point_of("PrimFallA", RangeClass::internal, inside));
  auto limits = [&](size_t d) {
    if (d == 0) return ranges.transition;
    if (d == 1) return ranges.load;
    return ranges.width;
  };
  for (size_t d = 0; d < inside.size(); ++d)
    for (int end = 0; end < 2; ++end) {
      auto values = inside;
      values[d] = limits(d)[end];
      check_in_class(primitive, ranges, point_of("PrimFallA", RangeClass::internal, values));
      values[d] = limits(d)[end] * (end == 0 ? 1 - 1e-9 : 1 + 1e-9);
      std::string message =
          error_of([&] { check_in_class(primitive, ranges, point_of("PrimFallA", RangeClass::internal, values)); });
      EXPECT_TRUE(contains(message, primitive.variables[d].name + " = ")) << message;
      EXPECT_TRUE(contains(message, "outside the internal class's range")) << message;
    }

  auto values = inside;
  values[1] = std::nan("");
  EXPECT_TRUE(contains(error_of([&] {
                         check_in_class(primitive, ranges, point_of("PrimFallA", RangeClass::internal, values));
                       }),
                       "CL = "));
  values = inside;
  values.pop_back();
  EXPECT_TRUE(contains(error_of([&] {
                         check_in_class(primitive, ranges, point_of("PrimFallA", RangeClass::internal, values));
                       }),
                       "4 values for the 5 variables"));
  EXPECT_TRUE(contains(error_of([&] { find_primitive("PrimNokit"); }), "no primitive PrimNokit"));
}

TEST(PrimitiveRanges, SweepPointRefusesAPointOutsideItsClass) {
  std::string message = error_of([&] { deck_point("InvFall", RangeClass::internal, {1e-9, 5e-15, 1e-6, 1e-6}, "x"); });
  EXPECT_TRUE(contains(message, "InvFall internal fit 0: TR = 1e-09 lies outside")) << message;
  deck_point("InvFall", RangeClass::pin, {1e-9, 5e-15, 1e-6, 1e-6}, "x");
}

TEST(PrimitiveRanges, SweepRefusesPrimitivePointsOutsideTheirClass) {
  const ClassRanges& ranges = setup().settings.internal;
  auto at = [&](const std::string& label) {
    return deck_point("InvFall", RangeClass::internal, {ranges.transition[0], 5e-15, 1e-6, 1e-6}, label);
  };
  std::vector<dd::spice::Point> points{at("InvFall internal fit 0")};
  points.push_back(at("InvFall internal fit 1"));
  points[1].parameters["TR"] = ranges.transition[0] * (1 - 1e-9);
  points.push_back(at("InvFall internal validation 2"));
  points[2].parameters["CL"] = ranges.load[1] * (1 + 1e-9);
  points.push_back(at("InvFall internal fit 3"));
  points[3].parameters.erase("WOP");
  points.push_back(at("InvFall internal fit x"));
  points.push_back(at("InvFall internal fit 05"));
  points.push_back(at("InvFall"));
  points.push_back(at("InvFall internal fit 6"));
  points[7].deck = "decks/primitives/inv_rise.sp";
  points.push_back(at("PrimFallA pin fit 0"));
  points.push_back(at("InvFall pin fit 9"));  // 15 ps lies inside the pin class too
  points.push_back(at("inverter 0"));
  points[10].parameters["TR"] = 1e-15;  // not a primitive's label, so no class applies

  std::string message = error_of([&] { check_primitive_points(points, setup().settings); });
  for (const char* line :
       {"InvFall internal fit 1: TR = 1.4999999985e-11 lies outside the internal class's range",
        "InvFall internal validation 2: CL = 3.000000003e-14 lies outside", "InvFall internal fit 3: WOP is not stepped",
        "InvFall internal fit x: the label is not", "InvFall internal fit 05: the label is not",
        "InvFall: the label is not", "InvFall internal fit 6: runs deck decks/primitives/inv_rise.sp",
        "PrimFallA pin fit 0: the label is not"})
    EXPECT_TRUE(contains(message, line)) << line << "\n" << message;
  EXPECT_TRUE(contains(message, "8 primitive points are not points of their class")) << message;
  for (const char* passed : {"InvFall internal fit 0:", "pin fit 9", "inverter 0"}) EXPECT_FALSE(contains(message, passed)) << passed;
  EXPECT_TRUE(names_a_primitive(points[0]));
  EXPECT_FALSE(names_a_primitive(points[10]));
}

TEST(PrimitiveRanges, PrechargeLongerThanTheHoldIsRefused) {
  PrimitiveSettings settings = setup().settings;
  const std::vector<double> slow{100e-12, 30e-15, 2e-6, 0.2e-6, 0.2e-6};
  sweep_point(find_primitive("PrimFallB"), point_of("PrimFallB", RangeClass::internal, slow), settings, setup().context,
              setup().shape);
  settings.window.precharge_hold = 1e-9;
  std::string message = error_of([&] {
    sweep_point(find_primitive("PrimFallB"), point_of("PrimFallB", RangeClass::internal, slow), settings,
                setup().context, setup().shape);
  });
  EXPECT_TRUE(contains(message, "PrimFallB internal fit 0: the precharge needs")) << message;
  auto fast = sweep_point(find_primitive("PrimFallA"), point_of("PrimFallA", RangeClass::internal, slow), settings,
                          setup().context, setup().shape);
  EXPECT_DOUBLE_EQ(fast.parameters.at("TSTART"), settings.window.start);
}

// TABLES

TEST(PrimitiveTables, WrittenTableReadsBack) {
  const Primitive& primitive = find_primitive("InvFall");
  auto rows = read_table(cases / "table_good.csv", primitive, RangeClass::internal, setup().settings.internal);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].point.set, PointSet::validation);
  EXPECT_EQ(rows[1].point.index, 3);
  EXPECT_DOUBLE_EQ(rows[1].delay, -5e-12);
  fs::path copy = "build/test/primitives-table-" + std::to_string(getpid()) + "/InvFall-internal.csv";
  fs::create_directories(copy.parent_path());
  std::ofstream(copy) << table_text(primitive, rows);
  auto again = read_table(copy, primitive, RangeClass::internal, setup().settings.internal);
  ASSERT_EQ(again.size(), 2u);
  EXPECT_EQ(again[1].point.values, rows[1].point.values);
  EXPECT_EQ(again[1].from_start, rows[1].from_start);
}

TEST(PrimitiveTables, RowWithoutAPositiveTimeFromStartIsNotWritten) {
  const Primitive& primitive = find_primitive("InvFall");
  auto rows = read_table(cases / "table_good.csv", primitive, RangeClass::internal, setup().settings.internal);
  rows[1].from_start = 0;
  EXPECT_TRUE(contains(error_of([&] { table_text(primitive, rows); }), "InvFall internal validation 3: slew"));
}

TEST(PrimitiveTables, BadTablesAreRefused) {
  const Primitive& primitive = find_primitive("InvFall");
  const ClassRanges& ranges = setup().settings.internal;
  auto refused = [&](const std::string& name) {
    return error_of([&] { read_table(cases / name, primitive, RangeClass::internal, ranges); });
  };
  EXPECT_TRUE(contains(refused("table_garbled.csv"), "table_garbled.csv:3: field 8 'abc' is not a number"));
  EXPECT_TRUE(contains(refused("table_short.csv"), "table_short.csv:2: 8 fields where 9 belong"));
  EXPECT_TRUE(contains(refused("table_header.csv"), "table_header.csv:1: the header is not"));
  EXPECT_TRUE(contains(refused("table_outside.csv"), "InvFall internal validation 0: CL = 3.1e-14 lies outside"));
  EXPECT_TRUE(contains(refused("nokit.csv"), "cannot read the primitive table"));
}


// The sweep's points and results against the configured draw

TEST(PrimitiveTables, ConfiguredDrawWithItsOwnResultsIsWritten) {
  SmallSweep sweep = small_sweep("tables-good");
  write_tables(sweep.options, sweep.points_file, sweep.results_file);
  auto files = folder_files(sweep.options.out_dir);
  EXPECT_EQ(files.size(), 14u);
  const Primitive& primitive = find_primitive("InvFall");
  auto rows = read_table(sweep.options.out_dir / "InvFall-internal.csv", primitive, RangeClass::internal,
                         setup().settings.internal);
  auto points = dd::spice::read_points(sweep.points_file);
  ASSERT_EQ(rows.size(), 5u);
  EXPECT_EQ(rows[1].point.values[0], points[1].parameters.at("TR"));
  EXPECT_EQ(rows[1].delay, 2e-12);

  // a second run replaces every table and leaves no folder beside
  write_results_for(sweep, 1e-12);
  write_tables(sweep.options, sweep.points_file, sweep.results_file);
  rows = read_table(sweep.options.out_dir / "InvFall-internal.csv", primitive, RangeClass::internal,
                    setup().settings.internal);
  EXPECT_EQ(rows[1].delay, 3e-12);
  EXPECT_EQ(left_beside(sweep), std::vector<std::string>{});
}

TEST(PrimitiveTables, SeedOrRangeChangedAfterTheSweepIsRefused) {
  for (auto [from, to] : {std::pair{"fit_seed = 20261221", "fit_seed = 20261231"},
                          {"transition_ps = [15, 400]", "transition_ps = [16, 400]"}}) {
    SmallSweep sweep = small_sweep("tables-seed");
    replace_in_file(sweep.options.config_dir / "primitives.toml", from, to, 1);
    std::string message = tables_error(sweep);
    EXPECT_TRUE(contains(message, sweep.points_file.string() + ", entry 0 (InvFall internal fit 0): TR = ")) << message;
    EXPECT_TRUE(contains(message, sweep.results_file.string() + ", entry 0 (InvFall internal fit 0): was run with")) << message;
    EXPECT_FALSE(fs::exists(sweep.options.out_dir)) << to;
  }
}

TEST(PrimitiveTables, PointEditedOutsideItsClassIsRefused) {
  SmallSweep sweep = small_sweep("tables-edited");
  edit_json(sweep.points_file, [](nlohmann::json& items) { items[1]["parameters"]["TR"] = 5e-12; });
  write_results_for(sweep, 0);
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, sweep.points_file.string() + ", entry 1 (InvFall internal fit 1): TR = 4.9999999999999997e-12 where "))
      << message;
  EXPECT_TRUE(contains(message, sweep.results_file.string() + ", entry 1 (InvFall internal fit 1): was run with other stepped values: TR"))
      << message;
  EXPECT_FALSE(contains(message, "entry 0 ")) << message;
  EXPECT_FALSE(fs::exists(sweep.options.out_dir));
}

TEST(PrimitiveTables, ResultCopiedOverItsNeighbourIsRefused) {
  SmallSweep sweep = small_sweep("tables-copied");
  edit_json(sweep.results_file, [](nlohmann::json& items) { items[1] = items[0]; });
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, sweep.results_file.string() +
                                    ", entry 1 (InvFall internal fit 1): holds the result of 'InvFall internal fit 0'"))
      << message;
  EXPECT_FALSE(contains(message, "entry 0 ")) << message;
  EXPECT_FALSE(fs::exists(sweep.options.out_dir));
}

TEST(PrimitiveTables, SwappedResultsAreRefused) {
  SmallSweep sweep = small_sweep("tables-swapped");
  edit_json(sweep.results_file, [](nlohmann::json& items) { std::swap(items[3], items[4]); });
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, sweep.results_file.string() +
                                    ", entry 3 (InvFall internal validation 0): holds the result of 'InvFall internal validation 1'"))
      << message;
  EXPECT_TRUE(contains(message, sweep.results_file.string() +
                                    ", entry 4 (InvFall internal validation 1): holds the result of 'InvFall internal validation 0'"))
      << message;
  EXPECT_FALSE(fs::exists(sweep.options.out_dir));
}

TEST(PrimitiveTables, CornerChangedInOnePointIsRefused) {
  SmallSweep sweep = small_sweep("tables-corner");
  edit_json(sweep.points_file, [](nlohmann::json& items) { items[2]["fixed"]["CORNER"] = "mos_ff"; });
  write_results_for(sweep, 0);
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, sweep.points_file.string() +
                                    ", entry 2 (InvFall internal fit 2): fixes CORNER = 'mos_ff' where 'mos_tt' belongs"))
      << message;
  EXPECT_TRUE(contains(message, sweep.results_file.string() +
                                    ", entry 2 (InvFall internal fit 2): was run with another deck, other fixed values"))
      << message;
  EXPECT_FALSE(fs::exists(sweep.options.out_dir));
}

TEST(PrimitiveTables, ResultsOfAnotherCountOrWithoutAFigureAreRefused) {
  SmallSweep sweep = small_sweep("tables-count");
  edit_json(sweep.results_file, [](nlohmann::json& items) { items.erase(items.size() - 1); });
  EXPECT_TRUE(contains(tables_error(sweep), sweep.results_file.string() + " holds 69 results for the 70 points"));
  write_results_for(sweep, 0);
  edit_json(sweep.results_file, [](nlohmann::json& items) { items[5]["result"].erase("stage.from_start"); });
  EXPECT_TRUE(contains(tables_error(sweep), "entry 5 (InvFall pin fit 0): has no stage.from_start"));
  edit_json(sweep.points_file, [](nlohmann::json& items) { items.erase(items.size() - 1); });
  EXPECT_TRUE(contains(tables_error(sweep), sweep.points_file.string() + " holds 69 points where"));
}

// Every table is made before the folder is replaced

TEST(PrimitiveTables, BadRowLeavesTheOldTables) {
  SmallSweep sweep = small_sweep("tables-bad-row");
  write_tables(sweep.options, sweep.points_file, sweep.results_file);
  auto before = folder_files(sweep.options.out_dir);

  // the last point is in the last table, so every other table would differ if it were written
  auto points = dd::spice::read_points(sweep.points_file);
  std::vector<dd::spice::Result> results;
  for (size_t k = 0; k < points.size(); ++k)
    results.push_back({{"stage.delay", 5e-12}, {"stage.slew", k + 1 == points.size() ? 0 : 20e-12}, {"stage.from_start", 40e-12}});
  dd::spice::write_results(sweep.results_file, points, results);
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, "SeqRiseData internal validation 1: slew and the time from the input's start must be positive"))
      << message;
  EXPECT_EQ(changed_files(before, sweep.options.out_dir), std::vector<std::string>{});
  EXPECT_EQ(left_beside(sweep), std::vector<std::string>{});
}

// Tests run as root, which permission bits do not stop, so a file-size limit makes every write of
// the new tables fail as a full disk would.
TEST(PrimitiveTables, UnwritableOutputLeavesTheOldTables) {
  SmallSweep sweep = small_sweep("tables-unwritable");
  write_tables(sweep.options, sweep.points_file, sweep.results_file);
  auto before = folder_files(sweep.options.out_dir);
  write_results_for(sweep, 1e-12);

  rlimit old_limit{};
  ASSERT_EQ(getrlimit(RLIMIT_FSIZE, &old_limit), 0);
  auto old_handler = std::signal(SIGXFSZ, SIG_IGN);
  rlimit small = old_limit;
  small.rlim_cur = 64;
  ASSERT_EQ(setrlimit(RLIMIT_FSIZE, &small), 0);
  std::string message = tables_error(sweep);
  setrlimit(RLIMIT_FSIZE, &old_limit);
  std::signal(SIGXFSZ, old_handler);

  EXPECT_TRUE(contains(message, "the table folder " + sweep.options.out_dir.string() + " is left as it was")) << message;
  EXPECT_EQ(changed_files(before, sweep.options.out_dir), std::vector<std::string>{});
  EXPECT_EQ(left_beside(sweep), std::vector<std::string>{});

  // a table folder below a file
  std::ofstream(sweep.folder / "blocked") << "not a folder\n";
  sweep.options.out_dir = sweep.folder / "blocked" / "tables";
  message = tables_error(sweep);
  EXPECT_TRUE(contains(message, "the table folder " + sweep.options.out_dir.string())) << message;
}

TEST(PrimitiveTables, TableFolderHoldsTablesOnly) {
  SmallSweep sweep = small_sweep("tables-only");
  write_tables(sweep.options, sweep.points_file, sweep.results_file);
  fs::copy_file(sweep.points_file, sweep.options.out_dir / "points.json");
  auto before = folder_files(sweep.options.out_dir);
  write_results_for(sweep, 1e-12);
  std::string message = tables_error(sweep);
  EXPECT_TRUE(contains(message, "the table folder " + sweep.options.out_dir.string() + " holds points.json")) << message;
  EXPECT_EQ(changed_files(before, sweep.options.out_dir), std::vector<std::string>{});
}

// DECKS

TEST(PrimitiveDecks, EveryDeckRendersWithItsSteppedValues) {
  for (const auto& primitive : primitives())
    for (RangeClass range_class : {RangeClass::internal, RangeClass::pin}) {
      if (range_class == RangeClass::pin && !primitive.pin_class) continue;
      auto point = draw_points(primitive, range_class, PointSet::fit, setup().settings.ranges(range_class))[0];
      auto deck = sweep_point(primitive, point, setup().settings, setup().context, setup().shape);
      std::string text = dd::spice::render_point(deck);
      EXPECT_EQ(text.rfind("* ", 0), 0u) << primitive.name;
      EXPECT_TRUE(contains(text, "l={lch}")) << primitive.name;
      EXPECT_TRUE(contains(text, ".param lch=1.3e-07 ldiff=3.4e-07")) << primitive.name;
    }
}

TEST(PrimitiveDecks, RefusedDeckIsNamed) {
  auto point = deck_point("InvFall", RangeClass::pin, {100e-12, 5e-15, 1e-6, 1e-6}, "refused point");
  point.deck = (cases / "refused.sp").string();
  std::string message = error_of([&] { dd::spice::run_sweep({point}, dd::test::sweep_options(2, "primitives-refused")); });
  EXPECT_TRUE(contains(message, "refused.sp")) << message;
  EXPECT_TRUE(contains(message, "refused point")) << message;
}

// SECOND SIMULATIONS

// The inverter primitives with sg13g2_inv_1's widths, driven by the pins' ramp, against the kit's own
// subcircuit in the same bench
TEST(PrimitiveRuns, InvertersAgainstTheKitInverter) {
  std::vector<dd::spice::Point> points;
  for (const char* name : {"InvFall", "InvRise"})
    for (auto [transition, load] : {std::pair{30e-12, 2e-15}, {600e-12, 60e-15}}) {
      bool fall = std::string(name) == "InvFall";
      std::vector<double> values{transition, load, fall ? 0.74e-6 : 1.12e-6, fall ? 1.12e-6 : 0.74e-6};
      auto primitive = deck_point(name, RangeClass::pin, values, std::string(name) + " primitive");
      auto kit = primitive;
      kit.label = std::string(name) + " sg13g2_inv_1";
      kit.deck = (cases / "kit_inverter.sp").string();
      kit.fixed.erase("CHANNEL_LENGTH");
      kit.fixed.erase("DIFFUSION");
      kit.fixed["SUBCKT"] = dd::test::subckt_text("sg13g2_inv_1");
      kit.parameters.erase("WSW");
      kit.parameters.erase("WOP");
      points.push_back(primitive);
      points.push_back(kit);
    }
  auto results = dd::spice::run_sweep(points, dd::test::sweep_options(2, "primitives-kit-inverter"));
  for (size_t k = 0; k < points.size(); k += 2)
    for (const char* figure : {"stage.delay", "stage.slew", "stage.from_start"}) {
      double ours = results[k].at(figure), kit = results[k + 1].at(figure);
      std::printf("%s at TR %g, CL %g: %s %.4g ps, kit %.4g ps, %.3f %%\n", points[k].label.c_str(),
                  points[k].parameters.at("TR"), points[k].parameters.at("CL"), figure, ours * 1e12, kit * 1e12,
                  100 * gap(ours, kit));
      EXPECT_LE(gap(ours, kit), 0.01) << points[k].label << " " << figure;
    }
}

const std::vector<std::pair<std::string, std::string>> stacks{{"PrimFallA", "prim_fall_a"},
                                                                 {"PrimFallB", "prim_fall_b"},
                                                                 {"PrimRiseA", "prim_rise_a"},
                                                                 {"PrimRiseB", "prim_rise_b"}};

// The slot of the two-high stacks is one device of width WEQ, the same run as that device written out.
TEST(PrimitiveRuns, StackSlotAgainstOneExplicitDevice) {
  std::vector<dd::spice::Point> points;
  for (const auto& [name, file] : stacks)
    for (const auto& values : {std::vector<double>{30e-12, 3e-15, 0.55e-6, 1.3e-6, 0.42e-6},
                               std::vector<double>{200e-12, 12e-15, 1.6e-6, 0.35e-6, 0.9e-6}}) {
      auto slot = deck_point(name, RangeClass::internal, values, name + " slot");
      auto written = slot;
      written.deck = (cases / (file + "_explicit.sp")).string();
      written.label = name + " explicit";
      written.parameters.erase("WEQ");
      written.parameters["WSTATIC"] = values[3];
      points.push_back(slot);
      points.push_back(written);
    }
  auto results = dd::spice::run_sweep(points, dd::test::sweep_options(2, "primitives-slot"));
  for (size_t k = 0; k < points.size(); k += 2)
    for (const char* figure : {"stage.delay", "stage.slew"}) {
      double slot = results[k].at(figure), written = results[k + 1].at(figure);
      std::printf("%s at TR %g, CL %g, WEQ %g: %s %.4g ps, explicit %.4g ps, gap %.5f %%\n", points[k].label.c_str(),
                  points[k].parameters.at("TR"), points[k].parameters.at("CL"), points[k].parameters.at("WEQ"), figure,
                  slot * 1e12, written * 1e12, 100 * gap(slot, written));
      EXPECT_LE(gap(slot, written), 1e-5) << points[k].label << " " << figure;
    }
}

// The clock-mode path lumps the pass device and the inverter's device into WEQ, realised as two devices of
// 2 WEQ. Two explicit devices of equal width are that realisation. For a pass device three times the
// driver's width, and the reverse, the gap is printed as a figure of the lumping.
TEST(PrimitiveRuns, SeriesEquivalentWidthAgainstExplicitDevices) {
  std::vector<dd::spice::Point> points;
  const double transition = 80e-12, load = 6e-15, parallel = 1e-6, keeper = 0.42e-6;
  for (auto [pass, driver] : {std::pair{0.74e-6, 0.74e-6}, {1.8e-6, 0.6e-6}, {0.6e-6, 1.8e-6}}) {
    double weq = pass * driver / (pass + driver);
    auto lumped =
        deck_point("SeqFallClock", RangeClass::internal, {transition, load, weq, parallel, keeper}, "lumped");
    auto explicit_pair = lumped;
    explicit_pair.deck = (cases / "seq_fall_clock_explicit.sp").string();
    explicit_pair.label = "explicit";
    explicit_pair.parameters.erase("WEQ");
    explicit_pair.parameters["WPASS"] = pass;
    explicit_pair.parameters["WDRIVER"] = driver;
    points.push_back(lumped);
    points.push_back(explicit_pair);
  }
  auto results = dd::spice::run_sweep(points, dd::test::sweep_options(2, "primitives-weq"));
  for (size_t k = 0; k < points.size(); k += 2) {
    double pass = points[k + 1].parameters.at("WPASS"), driver = points[k + 1].parameters.at("WDRIVER");
    for (const char* figure : {"stage.delay", "stage.slew"}) {
      double lumped = results[k].at(figure), pair = results[k + 1].at(figure);
      std::printf("SeqFallClock, pass %.2f um, driver %.2f um: %s lumped %.4g ps, explicit %.4g ps, gap %.3f %%\n",
                  pass * 1e6, driver * 1e6, figure, lumped * 1e12, pair * 1e12, 100 * gap(lumped, pair));
      if (pass == driver) {
        EXPECT_LE(gap(lumped, pair), 1e-5) << figure;
      }
    }
  }
}

// What the one-device slot moved: the former slot of two devices of 2 WEQ against one of WEQ, at a 550 nm
// switch and slot and a 420 nm opposing device. The pair ran PrimFallA fast. It ran both B stacks slow,
// because the switch then discharged two precharged internal nodes between wider devices. PrimRiseA moves
// either way, so its sign is printed, not judged.
TEST(PrimitiveRuns, OneDeviceSlotAgainstTheFormerPair) {
  const std::map<std::string, int> sign{{"PrimFallA", -1}, {"PrimFallB", 1}, {"PrimRiseA", 0}, {"PrimRiseB", 1}};
  std::vector<dd::spice::Point> points;
  for (const auto& [name, file] : stacks)
    for (double transition : {15e-12, 200e-12})
      for (double load : {2e-15, 10e-15}) {
        auto slot = deck_point(name, RangeClass::internal, {transition, load, 0.55e-6, 0.55e-6, 0.42e-6}, name);
        auto pair = slot;
        pair.deck = (cases / (file + "_pair.sp")).string();
        points.push_back(slot);
        points.push_back(pair);
      }
  auto results = dd::spice::run_sweep(points, dd::test::sweep_options(2, "primitives-former-pair"));
  for (size_t k = 0; k < points.size(); k += 2) {
    double slot = results[k].at("stage.delay"), pair = results[k + 1].at("stage.delay");
    double slot_slew = results[k].at("stage.slew"), pair_slew = results[k + 1].at("stage.slew");
    double moved = (pair - slot) / slot;
    std::printf("%s at %3.0f ps, %2.0f fF: delay one device %.4g ps, pair %.4g ps, %+.2f %%; slew %.4g ps, %.4g ps, "
                "%+.2f %%\n",
                points[k].label.c_str(), points[k].parameters.at("TR") * 1e12, points[k].parameters.at("CL") * 1e15,
                slot * 1e12, pair * 1e12, 100 * moved, slot_slew * 1e12, pair_slew * 1e12,
                100 * (pair_slew - slot_slew) / slot_slew);
    EXPECT_GT(std::fabs(moved), 1e-5) << points[k].label;
    if (sign.at(points[k].label) != 0) {
      EXPECT_GT(sign.at(points[k].label) * moved, 0) << points[k].label;
    }
  }
}

// The time from the input's start is the delay plus the input's own time to its threshold: half the
// rail-to-rail ramp for the pins' ramp. Plain ngspice's .meas statements give the same figures.
TEST(PrimitiveRuns, TimeFromTheInputStartByHandAndByPlainNgspice) {
  const double transition = 250e-12;
  auto point = deck_point("InvRise", RangeClass::pin, {transition, 20e-15, 0.5e-6, 2e-6}, "from start");
  auto result = dd::spice::run_sweep({point}, dd::test::sweep_options(2, "primitives-from-start"))[0];
  double half_ramp = 0.5 * transition / 0.6;
  EXPECT_NEAR(result.at("stage.from_start") - result.at("stage.delay"), half_ramp, 1e-6 * transition);

  auto plain = dd::spice::read_measure_printout(point.request, dd::test::run_plain(point, "primitive"), point.label);
  for (const char* figure : {"stage.delay", "stage.slew", "stage.from_start"})
    EXPECT_LE(gap(result.at(figure), plain.at(figure)), 0.001) << figure;
}

// On the driver shape the input's own time to its threshold is the shape's normalised time from its
// first point to its 50 % point, times the transition.
TEST(PrimitiveRuns, TimeFromTheShapedInputStartByHand) {
  const double transition = 120e-12;
  auto point = deck_point("InvFall", RangeClass::internal, {transition, 8e-15, 0.6e-6, 0.9e-6}, "shaped start");
  auto result = dd::spice::run_sweep({point}, dd::test::sweep_options(2, "primitives-shaped-start"))[0];
  const ShapeEdge& edge = setup().shape.rise;
  size_t upper = 1;
  while (edge.level[upper] < 0.5) ++upper;
  double share = (0.5 - edge.level[upper - 1]) / (edge.level[upper] - edge.level[upper - 1]);
  double half = edge.time[upper - 1] + share * (edge.time[upper] - edge.time[upper - 1]) - edge.time.front();
  EXPECT_NEAR(result.at("stage.from_start") - result.at("stage.delay"), half * transition, 1e-6 * transition);
}

// The case of the review: InvFall on a wide NMOS, a narrow PMOS, a light load and a slow ramp crosses
// before its input does (-454 ps at a 0.2 um PMOS; 0.21 um is the pin class's least width), while the
// time from the input's start stays positive.
TEST(PrimitiveRuns, NegativeStageDelayKeepsAPositiveTimeFromStart) {
  auto point = deck_point("InvFall", RangeClass::pin, {2.6e-9, 0.5e-15, 4e-6, 0.21e-6}, "negative delay");
  auto result = dd::spice::run_sweep({point}, dd::test::sweep_options(2, "primitives-negative"))[0];
  std::printf("InvFall at 4 um, 0.21 um, 0.5 fF, 2.6 ns: delay %.1f ps, from the input's start %.1f ps\n",
              result.at("stage.delay") * 1e12, result.at("stage.from_start") * 1e12);
  EXPECT_LT(result.at("stage.delay"), -300e-12);
  EXPECT_GT(result.at("stage.from_start"), 0);
}
