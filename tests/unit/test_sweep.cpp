#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "common/files.h"
#include "helpers.h"
#include "netlist/netlist.h"
#include "spice/deck.h"
#include "spice/sweep.h"
#include "spice/sweep_files.h"
#include "spice_fixture.h"

using namespace dd;
namespace fs = std::filesystem;

namespace {


cell::DeckSettings settings() { return cell::load_settings("config", "tt"); }

// CLK to Q of sg13g2_dfrbp_1 at one grid point
spice::Point clock_to_q(const cell::DeckSettings& deck, double transition, double load, const std::string& max_step) {
  auto cells = cell::read_cells("config/cells.toml");
  const cell::CellConfig& dff = cell::find_cell(cells, "sg13g2_dfrbp_1");
  std::string text = test::subckt_text(dff.name);
  std::string pins = test::port_order(dff.name);
  auto stimulus = cell::arc_stimulus(dff, dff.arcs.at(0), "Q", {}, deck.stimulus.start);
  spice::Point point = cell::deck_point(deck, dff.name, text, pins, stimulus, "dfrbp_1 CLK to Q " + max_step, transition,
                                        load, "dfrbp_1 CLK to Q");
  point.fixed["MAXSTEP"] = max_step;
  return point;
}

// Tolerances of the reference of doc/transient_steps.md
spice::Point reference_tolerances(spice::Point point) {
  point.fixed["PRINT_STEP"] = "1e-12";
  point.fixed["RELTOL"] = "1e-05";
  point.fixed["TRTOL"] = "1";
  return point;
}

std::string label_of(int k) {
  char label[32];
  std::snprintf(label, sizeof label, "point-%02d", k);
  return label;
}

// Points for the shell workers of tests/cases/sweep, which answer without ngspice
std::vector<spice::Point> scripted_points(int count) {
  std::vector<spice::Point> points;
  for (int k = 0; k < count; ++k) {
    spice::Point point;
    point.deck = "tests/cases/decks/inverter.sp";
    point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", "* none"}, {"VDD", "1.2"}};
    point.parameters = {{"TR", 1e-10}, {"CL", 1e-15}};
    point.request = {{"measures", {{{"name", "y"}, {"kind", "arc"}}}}};
    point.label = label_of(k);
    points.push_back(point);
  }
  return points;
}

spice::SweepOptions scripted(const std::string& script, int workers, const std::string& name) {
  spice::SweepOptions options = test::sweep_options(workers, name);
  options.executable = "tests/cases/sweep/" + script;
  return options;
}

// Tests run as root, which permission bits do not stop, so a regular file takes the place of a
// folder that must not be writable
fs::path blocking_file(const std::string& name) {
  fs::path file = fs::absolute("build/test/blocked-" + name + "-" + std::to_string(getpid()));
  fs::create_directories(file.parent_path());
  fs::remove_all(file);
  std::ofstream(file) << "not a folder\n";
  return file;
}

}  // namespace

TEST(Sweep, ScriptedResultsMergeInPointOrder) {
  auto points = scripted_points(7);
  auto one = spice::run_sweep(points, scripted("answers.sh", 1, "order-one"));
  auto three = spice::run_sweep(points, scripted("answers.sh", 3, "order-three"));
  ASSERT_EQ(one.size(), points.size());
  for (size_t k = 0; k < points.size(); ++k) {
    EXPECT_DOUBLE_EQ(one[k].at("y.delay"), (k + 1) * 1e-12) << "point " << k;
    EXPECT_EQ(one[k], three[k]) << "point " << k;
  }
}

TEST(Sweep, TransitionAndLoadMustBePositive) {
  auto points = scripted_points(5);
  points[0].parameters["TR"] = 0;
  points[0].label = "zero transition";
  points[1].parameters["TR"] = -1e-12;
  points[1].label = "negative transition";
  points[2].parameters["CL"] = std::numeric_limits<double>::quiet_NaN();
  points[2].label = "load not a number";
  points[3].parameters["CL"] = std::numeric_limits<double>::infinity();
  points[3].label = "infinite load";
  points[4].parameters["TR"] = 1e-15;
  points[4].label = "one femtosecond";
  spice::SweepOptions options = scripted("answers.sh", 1, "refused");
  fs::remove_all(options.run_root);

  std::string message = test::error_of([&] { spice::run_sweep(points, options); });
  EXPECT_TRUE(test::contains(message, "zero transition: TR")) << message;
  EXPECT_TRUE(test::contains(message, "negative transition: TR")) << message;
  EXPECT_TRUE(test::contains(message, "load not a number: CL")) << message;
  EXPECT_TRUE(test::contains(message, "infinite load: CL")) << message;
  EXPECT_FALSE(test::contains(message, "one femtosecond")) << message;
  EXPECT_FALSE(fs::exists(options.run_root)) << "the sweep went on to its run folder";
}

TEST(Sweep, OneFemtosecondTransitionPassesTheCheck) {
  auto points = scripted_points(2);
  points[0].parameters["TR"] = 1e-15;
  points[1].parameters["CL"] = 1e-18;
  points[1].parameters.erase("TR");
  points[1].fixed["TR"] = "1e-10";
  EXPECT_NO_THROW(spice::check_stepped_values(points));
  auto results = spice::run_sweep(points, scripted("answers.sh", 1, "femtosecond"));
  EXPECT_EQ(results.size(), 2u);
}

TEST(Sweep, WidthsAndWindowJustPastTheirLimitsAreRefused) {
  auto points = scripted_points(10);
  auto set = [&](int k, const std::string& label, std::map<std::string, double> values) {
    points[k].label = label;
    for (const auto& [name, value] : values) points[k].parameters[name] = value;
  };
  set(0, "start before zero", {{"TSTART", -1e-15}, {"TSTOP", 1e-9}});
  set(1, "stop at start", {{"TSTART", 1e-10}, {"TSTOP", 1e-10}});
  set(2, "zero width", {{"WOP", 0}});
  set(3, "negative width", {{"WOP", -1e-7}});
  set(4, "width not a number", {{"WSW", std::numeric_limits<double>::quiet_NaN()}});
  set(5, "infinite stop", {{"TSTART", 0}, {"TSTOP", std::numeric_limits<double>::infinity()}});
  set(6, "stop before zero", {{"TSTOP", -1e-15}});
  set(7, "start not a number", {{"TSTART", std::numeric_limits<double>::quiet_NaN()}, {"TSTOP", 1e-9}});
  set(8, "just inside", {{"TSTART", 0}, {"TSTOP", 1e-15}, {"WOP", 1e-12}, {"WIDTH", 1e-12}});
  set(9, "stop just after zero", {{"TSTOP", 1e-15}});
  spice::SweepOptions options = scripted("answers.sh", 1, "windows");
  fs::remove_all(options.run_root);

  std::string message = test::error_of([&] { spice::run_sweep(points, options); });
  for (const char* line : {"start before zero: TSTART = -1e-15 is not a finite time of zero or more",
                           "stop at start: TSTOP = 1e-10 does not lie after TSTART = 1e-10",
                           "zero width: WOP = 0 is not a positive width", "negative width: WOP = -1e-07",
                           "width not a number: WSW = NaN", "infinite stop: TSTOP = inf is not a finite time",
                           "stop before zero: TSTOP = -1e-15 does not lie after time 0",
                           "start not a number: TSTART = NaN"})
    EXPECT_TRUE(test::contains(message, line)) << line << "\n" << message;
  EXPECT_FALSE(test::contains(message, "just inside")) << message;
  EXPECT_FALSE(test::contains(message, "stop just after zero")) << message;
  EXPECT_TRUE(test::contains(message, "8 stepped values cannot be run")) << message;
  EXPECT_FALSE(fs::exists(options.run_root)) << "the sweep went on to its run folder";
}

// RESULTS FILE

TEST(Sweep, ResultsFileNamesThePointOfEachResult) {
  fs::path folder = fs::absolute("build/test/sweep-results-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  auto points = scripted_points(3);
  std::vector<spice::Result> results{{{"y.delay", 1e-12}}, {{"y.delay", 2e-12}}, {{"y.delay", 3e-12}}};
  spice::write_results(folder / "results.json", points, results);
  auto read = spice::read_results(folder / "results.json");
  ASSERT_EQ(read.size(), 3u);
  for (size_t k = 0; k < 3; ++k) {
    EXPECT_EQ(read[k].label, points[k].label);
    EXPECT_EQ(read[k].parameters, points[k].parameters);
    EXPECT_EQ(read[k].digest, spice::point_digest(points[k]));
    EXPECT_EQ(read[k].values, results[k]);
  }
  EXPECT_NO_THROW(spice::check_results(points, "points.json", read, folder / "results.json"));

  // the points of another sweep, in both orders of a swap
  std::swap(read[0], read[1]);
  std::string message = test::error_of([&] { spice::check_results(points, "points.json", read, "results.json"); });
  EXPECT_TRUE(test::contains(message, "results.json, entry 0 (point-00): holds the result of 'point-01'")) << message;
  EXPECT_TRUE(test::contains(message, "results.json, entry 1 (point-01): holds the result of 'point-00'")) << message;
  std::swap(read[0], read[1]);
  auto changed = points;
  changed[2].fixed["CORNER"] = "mos_ff";
  message = test::error_of([&] { spice::check_results(changed, "points.json", read, "results.json"); });
  EXPECT_TRUE(test::contains(message, "entry 2 (point-02): was run with another deck, other fixed values")) << message;
  changed = points;
  changed[1].parameters["TR"] = std::nextafter(changed[1].parameters["TR"], 1.0);
  message = test::error_of([&] { spice::check_results(changed, "points.json", read, "results.json"); });
  EXPECT_TRUE(test::contains(message, "entry 1 (point-01): was run with other stepped values: TR = 1e-10 where 1.0000000000000002e-10"))
      << message;
  changed.pop_back();
  message = test::error_of([&] { spice::check_results(changed, "points.json", read, "results.json"); });
  EXPECT_TRUE(test::contains(message, "holds 3 results for the 2 points of points.json")) << message;

  auto differences = spice::point_differences(points[0], changed[1]);
  std::string joined;
  for (const auto& line : differences) joined += line + "\n";
  EXPECT_TRUE(test::contains(joined, "is labelled 'point-01' where 'point-00' belongs")) << joined;
  EXPECT_TRUE(test::contains(joined, "TR = 1.0000000000000002e-10 where 1e-10 belongs")) << joined;
  EXPECT_TRUE(spice::point_differences(points[0], points[0]).empty());
}

TEST(Sweep, GarbledResultsFileIsRefused) {
  fs::path folder = fs::absolute("build/test/sweep-garbled-results-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  auto refused = [&](const std::string& text) {
    std::ofstream(folder / "results.json") << text;
    return test::error_of([&] { spice::read_results(folder / "results.json"); });
  };
  std::string entry = R"("label": "point-00", "parameters": {"TR": 1e-10}, "point_sha256": "ab")";
  EXPECT_TRUE(test::contains(refused(R"([{"y.delay": 1e-12}])"), "entry 0 holds an unknown key 'y.delay'"));
  EXPECT_TRUE(test::contains(refused("[{" + entry + R"(, "result": {"y.delay": null}}])"), "entry 0 (point-00): "));
  EXPECT_TRUE(test::contains(refused("[{" + entry + R"(, "result": {"y.delay": "abc"}}])"), "entry 0 (point-00): "));
  EXPECT_TRUE(test::contains(refused("[{" + entry + R"(, "result": {}, "waveform": []}])"), "unknown key 'waveform'"));
  EXPECT_TRUE(test::contains(refused("[{" + entry + "}]"), "entry 0 (point-00): "));
  EXPECT_TRUE(test::contains(refused("[3]"), "entry 0 is not an object"));
  EXPECT_TRUE(test::contains(refused("{}"), "is not a list of results"));
  EXPECT_TRUE(test::contains(refused("[{"), "results.json"));
  EXPECT_TRUE(test::contains(test::error_of([&] { spice::read_results(folder / "nokit.json"); }), "cannot read"));
}

TEST(Sweep, RequestedValuesFollowTheMeasures) {
  nlohmann::json request = {{"measures",
                             {{{"name", "Q.rise"}, {"kind", "arc"}},
                              {{"name", "CLK.rise"}, {"kind", "charge"}},
                              {{"name", "Q.fall"}, {"kind", "arc"}}}}};
  std::vector<std::string> expected{"Q.rise.delay", "Q.rise.slew", "CLK.rise.capacitance", "Q.fall.delay",
                                    "Q.fall.slew"};
  EXPECT_EQ(spice::requested_values(request), expected);

  auto points = scripted_points(2);
  points[1].request = {{"measures", {{{"name", "y"}, {"kind", "power"}}}}};
  std::string message = test::error_of([&] { spice::run_sweep(points, scripted("answers.sh", 1, "kind")); });
  EXPECT_TRUE(test::contains(message, "point-01")) << message;
  points[1].request = {{"vdd", 1.2}};
  message = test::error_of([&] { spice::run_sweep(points, scripted("answers.sh", 1, "no-measures")); });
  EXPECT_TRUE(test::contains(message, "point-01")) << message;
}

TEST(Sweep, MeasureStatementsOfArcRequests) {
  measure::Thresholds thresholds;
  thresholds.input_fall = 0.4;
  thresholds.output_fall = 0.6;
  thresholds.slew_lower_fall = 0.3;
  thresholds.slew_upper_fall = 0.7;
  thresholds.derate = 0.6;
  nlohmann::json request = {{"vdd", 1.2},
                            {"thresholds", cell::thresholds_to_json(thresholds)},
                            {"measures",
                             {{{"name", "Q.rise"}, {"kind", "arc"}, {"input", "d"}, {"input_edge", "rise"},
                               {"occurrence", 1}, {"output", "q"}, {"output_edge", "rise"}},
                              {{"name", "Q.fall"}, {"kind", "arc"}, {"input", "d"}, {"input_edge", "fall"},
                               {"occurrence", 2}, {"output", "q"}, {"output_edge", "fall"}}}}};
  std::vector<std::string> expected{
      ".meas tran Q.rise.delay trig v(d) val=0.6 rise=1 targ v(q) val=0.6 rise=1",
      ".meas tran Q.rise.slew_span trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1",
      ".meas tran Q.rise.slew param='Q.rise.slew_span/0.6'",
      ".meas tran Q.fall.delay trig v(d) val=0.48 fall=2 targ v(q) val=0.72 fall=1",
      ".meas tran Q.fall.slew_span trig v(q) val=0.84 fall=1 targ v(q) val=0.36 fall=1",
      ".meas tran Q.fall.slew param='Q.fall.slew_span/0.6'"};
  EXPECT_EQ(spice::measure_statements(request), expected);

  request["measures"][1]["kind"] = "power";
  std::string message = test::error_of([&] { spice::measure_statements(request); });
  EXPECT_TRUE(test::contains(message, "Q.fall: unknown measure kind power")) << message;
}

TEST(Sweep, TimePointsNeedOnlyTheTimeVector) {
  nlohmann::json request = {{"vdd", 1.2},
                            {"thresholds", cell::thresholds_to_json(measure::Thresholds{})},
                            {"measures", {{{"name", "run"}, {"kind", "time_points"}}}}};
  EXPECT_EQ(spice::requested_vectors(request), std::vector<std::string>{"time"});
  EXPECT_EQ(spice::requested_values(request), std::vector<std::string>{"run.time_points"});
  spice::Result result = spice::measure_run(request, {{"time", {0, 1e-12, 3e-12, 7e-12}}}, "four points");
  EXPECT_EQ(result, (spice::Result{{"run.time_points", 4}}));
}

TEST(Sweep, KilledWorkerNamesEveryPointWithoutResult) {
  // the worker given doomed-05 is killed on it and the other worker takes every later point
  auto points = scripted_points(60);
  points[3].label = "failing-03";
  points[5].label = "doomed-05";
  std::string message = test::error_of([&] { spice::run_sweep(points, scripted("killed.sh", 2, "killed")); });
  EXPECT_TRUE(test::contains(message, "1 of 60 runs failed and 1 points got no result")) << message;
  EXPECT_TRUE(test::contains(message, "signal 9")) << message;
  EXPECT_TRUE(test::contains(message, "while on")) << message;
  EXPECT_TRUE(test::contains(message, "inverter.sp, doomed-05")) << message;
  EXPECT_TRUE(test::contains(message, "failing-03: y does not cross 0.6 V")) << message;
  EXPECT_TRUE(test::contains(message, "points without a result:\n    doomed-05")) << message;
  EXPECT_FALSE(test::contains(message, "point-04")) << message;
  EXPECT_FALSE(test::contains(message, "point-06")) << message;
}

TEST(Sweep, PointsLeftWhenEveryWorkerIsKilledAreNamedAndCounted) {
  // the two workers are killed on doomed-30 and doomed-31, so doomed-32 and later are never given out
  auto points = scripted_points(60);
  points[3].label = "failing-03";
  for (int k = 30; k < 60; ++k) points[static_cast<size_t>(k)].label = "doomed-" + std::to_string(k);
  std::string message = test::error_of([&] { spice::run_sweep(points, scripted("killed.sh", 2, "all-killed")); });
  EXPECT_TRUE(test::contains(message, "1 of 60 runs failed and 30 points got no result")) << message;
  EXPECT_TRUE(test::contains(message, "doomed-30\n")) << message;
  EXPECT_TRUE(test::contains(message, "doomed-31\n")) << message;
  for (int k = 30; k < 50; ++k)
    EXPECT_TRUE(test::contains(message, "    doomed-" + std::to_string(k) + "\n")) << k << "\n" << message;
  EXPECT_TRUE(test::contains(message, "and 10 more")) << message;
  EXPECT_FALSE(test::contains(message, "doomed-50")) << message;
  EXPECT_FALSE(test::contains(message, "point-29")) << message;
}

TEST(Sweep, CleanWorkerThatSkipsPointsIsAnError) {
  auto points = scripted_points(6);
  std::string message = test::error_of([&] { spice::run_sweep(points, scripted("skips.sh", 2, "skips")); });
  EXPECT_TRUE(test::contains(message, "0 of 6 runs failed")) << message;
  EXPECT_TRUE(test::contains(message, "1 points got no result")) << message;
  EXPECT_TRUE(test::contains(message, "exited with status 0 while on")) << message;
  EXPECT_TRUE(test::contains(message, "point-02")) << message;
  EXPECT_FALSE(test::contains(message, "point-03")) << message;
  EXPECT_FALSE(test::contains(message, "point-04")) << message;
}

TEST(Sweep, GarbledWorkerLinesAreErrors) {
  auto points = scripted_points(3);
  std::string message = test::error_of([&] { spice::run_sweep(points, scripted("garbled.sh", 1, "garbled")); });
  EXPECT_TRUE(test::contains(message, "2 of 3 runs failed and 0 points got no result")) << message;
  EXPECT_TRUE(test::contains(message, "point-00: the result cannot be read")) << message;
  EXPECT_TRUE(test::contains(message, "point-01: the run gave y.delay but the request asks for y.delay, y.slew"))
      << message;
  EXPECT_TRUE(test::contains(message, "progress 2 of 3")) << message;
  EXPECT_TRUE(test::contains(message, "unfinished line: cpu 0.0")) << message;
  EXPECT_TRUE(test::contains(message, "exited with status 0 before it reported its CPU time")) << message;
  EXPECT_FALSE(test::contains(message, "point-02")) << message;
}

TEST(Sweep, UnwritableRunFolderStopsTheSweep) {
  fs::path file = blocking_file("run");
  spice::SweepOptions options = scripted("answers.sh", 1, "blocked-run");
  options.run_root = file / "run";
  std::string message = test::error_of([&] { spice::run_sweep(scripted_points(2), options); });
  EXPECT_TRUE(test::contains(message, (file / "run").string())) << message;
  EXPECT_TRUE(test::contains(message, "run folder")) << message;
}

TEST(Sweep, UnwritableCacheFolderStopsTheSweep) {
  fs::path file = blocking_file("cache");
  spice::SweepOptions options = scripted("answers.sh", 1, "blocked-cache");
  options.cache_dir = file / "cache";
  std::string message = test::error_of([&] { spice::run_sweep(scripted_points(2), options); });
  EXPECT_TRUE(test::contains(message, (file / "cache").string())) << message;
  EXPECT_TRUE(test::contains(message, "cache folder")) << message;
}

TEST(Sweep, WritableFolderIsCreatedAndLeftEmpty) {
  fs::path folder = fs::absolute("build/test/writable-" + std::to_string(getpid())) / "one" / "two";
  fs::remove_all(folder.parent_path().parent_path());
  EXPECT_NO_THROW(require_writable_folder(folder, "test folder"));
  EXPECT_TRUE(fs::is_directory(folder));
  EXPECT_TRUE(fs::is_empty(folder));

  fs::path file = blocking_file("folder");
  std::string message = test::error_of([&] { require_writable_folder(file, "test folder"); });
  EXPECT_TRUE(test::contains(message, file.string()) && test::contains(message, "test folder")) << message;
  message = test::error_of([&] { require_writable_folder(file / "below", "test folder"); });
  EXPECT_TRUE(test::contains(message, (file / "below").string()) && test::contains(message, "test folder")) << message;
}

TEST(Sweep, OutputFileMustNotBeThePointsFile) {
  std::string name = "sweep-files-" + std::to_string(getpid());
  fs::path folder = fs::path("build/test") / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::path points = folder / "points.json";
  std::ofstream(points) << "[]\n";
  fs::create_symlink(fs::absolute(points), folder / "link.json");
  fs::create_hard_link(points, folder / "hard.json");

  for (const fs::path& out : {points, fs::absolute(points), fs::path("build/test/../test") / name / "points.json",
                              folder / "." / "points.json", folder / "link.json", folder / "hard.json"}) {
    std::string message = test::error_of([&] { spice::check_sweep_files(points, out); });
    EXPECT_TRUE(test::contains(message, "points file")) << out << ": " << message;
  }
  std::string message = test::error_of([&] { spice::check_sweep_files(folder / "link.json", points); });
  EXPECT_TRUE(test::contains(message, "points file")) << message;

  EXPECT_NO_THROW(spice::check_sweep_files(points, folder / "results.json"));
  EXPECT_NO_THROW(spice::check_sweep_files(points, folder / "new" / "results.json"));
}

TEST(Sweep, OutputFileNeedsAWritableFolderAndAPointsFile) {
  std::string name = "sweep-out-" + std::to_string(getpid());
  fs::path folder = fs::path("build/test") / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::path points = folder / "points.json";
  std::ofstream(points) << "[]\n";

  fs::path file = blocking_file("out");
  std::string message = test::error_of([&] { spice::check_sweep_files(points, file / "results.json"); });
  EXPECT_TRUE(test::contains(message, file.string())) << message;
  message = test::error_of([&] { spice::check_sweep_files(points, folder); });
  EXPECT_TRUE(test::contains(message, "is a folder")) << message;
  message = test::error_of([&] { spice::check_sweep_files(folder / "missing.json", folder / "results.json"); });
  EXPECT_TRUE(test::contains(message, "missing.json")) << message;
}

TEST(Sweep, SameResultsWithOneAndThreeWorkers) {
  cell::DeckSettings deck = settings();
  Kit kit = Kit::from_environment();
  std::vector<spice::Point> points;
  std::string subckt = test::subckt_text("sg13g2_inv_1");
  for (double transition : {18.6e-12, 174e-12, 641e-12})
    for (double load : {1e-15, 65e-15}) {
      spice::Point point;
      point.deck = "tests/cases/decks/inverter.sp";
      point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", subckt}, {"VDD", "1.2"}};
      point.parameters = {{"TR", transition}, {"CL", load}};
      point.request = {{"vdd", 1.2},
                       {"thresholds", cell::thresholds_to_json(deck.thresholds)},
                       {"measures",
                        {{{"name", "y.fall"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "rise"},
                          {"occurrence", 1}, {"output", "y"}, {"output_edge", "fall"}}}}};
      point.label = "inverter " + std::to_string(points.size());
      points.push_back(point);
    }
  auto one = spice::run_sweep(points, test::sweep_options(1, "one"));
  auto three = spice::run_sweep(points, test::sweep_options(3, "three"));
  ASSERT_EQ(one.size(), points.size());
  for (size_t k = 0; k < points.size(); ++k) EXPECT_EQ(one[k], three[k]) << "point " << k;
}

namespace {

spice::Point counted_inverter(double load, const std::string& label) {
  spice::Point point;
  point.deck = "tests/cases/decks/inverter.sp";
  point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", test::subckt_text("sg13g2_inv_1")}, {"VDD", "1.2"}};
  point.parameters = {{"TR", 100e-12}, {"CL", load}};
  point.request = {{"vdd", 1.2},
                   {"thresholds", cell::thresholds_to_json(measure::Thresholds{})},
                   {"measures",
                    {{{"name", "y.fall"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "rise"}, {"occurrence", 1},
                      {"output", "y"}, {"output_edge", "fall"}},
                     {{"name", "run"}, {"kind", "time_points"}}}}};
  point.label = label;
  return point;
}

}  // namespace

// CL 0.1 mF stretches the deck's window to about 1 s at its 5 ps maximum step
TEST(Sweep, AbsurdWindowFailsAtTheRunLimit) {
  spice::SweepOptions options = test::sweep_options(1, "absurd-window");
  std::string message = test::error_of(
      [&] { spice::run_sweep({counted_inverter(1e-4, "inverter on 0.1 mF")}, options); });
  EXPECT_TRUE(test::contains(message, "1 of 1 runs failed")) << message;
  EXPECT_TRUE(test::contains(message, "inverter.sp, inverter on 0.1 mF: the run reached the limit of " +
                                          std::to_string(options.time_points) + " time points"))
      << message;
}

// A run of exactly the limit's time points fails, and one point more lets it through
TEST(Sweep, RunLimitTakesTheCountItself) {
  spice::Point point = counted_inverter(5e-15, "inverter on 5 fF");
  spice::Result full = spice::run_sweep({point}, test::sweep_options(1, "limit-count"))[0];
  long count = std::lround(full.at("run.time_points"));
  ASSERT_GT(count, 10);

  spice::SweepOptions options = test::sweep_options(1, "limit-above");
  options.time_points = count + 1;
  EXPECT_EQ(spice::run_sweep({point}, options)[0], full);

  options = test::sweep_options(1, "limit-at");
  options.time_points = count;
  std::string message = test::error_of([&] { spice::run_sweep({point}, options); });
  EXPECT_TRUE(test::contains(message, "inverter on 5 fF: the run reached the limit of " + std::to_string(count) +
                                          " time points"))
      << message;

  options.time_points = 0;
  message = test::error_of([&] { spice::WorkerPool pool(options); });
  EXPECT_TRUE(test::contains(message, "the workers need a limit of one or more time points a run")) << message;
}

TEST(Sweep, FailedRunNamesDeckAndPoint) {
  spice::Point point;
  point.deck = "tests/cases/decks/inverter.sp";
  point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", test::subckt_text("sg13g2_inv_1")}, {"VDD", "1.2"}};
  point.parameters = {{"TR", 100e-12}, {"CL", 1e-15}};
  // the output never crosses 1.3 V on a 1.2 V supply
  point.request = {{"vdd", 2.6},
                   {"thresholds", cell::thresholds_to_json(measure::Thresholds{})},
                   {"measures",
                    {{{"name", "y.rise"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "fall"}, {"occurrence", 1},
                      {"output", "y"}, {"output_edge", "rise"}}}}};
  point.label = "inverter at 2.6 V thresholds";
  try {
    spice::run_sweep({point}, test::sweep_options(1, "fail"));
    FAIL() << "the sweep passed";
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("inverter.sp"), std::string::npos) << message;
    EXPECT_NE(message.find("inverter at 2.6 V thresholds"), std::string::npos) << message;
  }
}

TEST(Sweep, SteppedParameterMustSetItsOwnParam) {
  spice::Point point;
  point.deck = "tests/cases/decks/inverter.sp";
  point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", "* none"}, {"CL", "1f"}};
  point.parameters = {{"TR", 1e-10}, {"VDD", 1.2}};
  point.request = {{"measures", nlohmann::json::array()}};
  EXPECT_NO_THROW(spice::render_point(point));
  point.parameters["CORNER"] = 1;
  EXPECT_THROW(spice::render_point(point), Error);
}

TEST(Sweep, CellDelayAtGridCornersAgainstOnePicosecondStep) {
  // a second simulation of the same deck at 1 ps maximum step, at the fastest and slowest corners
  // with the tolerances of finding O3
  cell::DeckSettings deck = settings();
  std::vector<spice::Point> points;
  for (auto [transition, load] : {std::pair{0.0186, 0.001}, std::pair{2.5074, 0.3}}) {
    points.push_back(reference_tolerances(clock_to_q(deck, transition, load, "5e-12")));
    points.push_back(reference_tolerances(clock_to_q(deck, transition, load, "1e-12")));
  }
  auto results = spice::run_sweep(points, test::reference_sweep_options(2, "step"));
  for (size_t k = 0; k < points.size(); k += 2) {
    for (const auto& [name, value] : results[k + 1]) {
      double gap = results[k].at(name) - value;
      std::printf("%s at corner %zu: 5 ps step %.3f ps, 1 ps step %.3f ps, gap %.2f %%\n", name.c_str(), k / 2,
                  results[k].at(name) * 1e12, value * 1e12, 100 * gap / value);
      // delays to 0.5 %; the 15 to 19 ps slews of the fastest corner to 1.5 %, which reltol 1e-5 and
      // trtol 1 reach and reltol 1e-4 (1.9 % and 3.4 %) does not
      double share = name.find(".delay") != std::string::npos ? 0.005 : 0.015;
      EXPECT_NEAR(results[k].at(name), value, share * std::fabs(value)) << name << " at corner " << k / 2;
    }
  }
}

TEST(Sweep, ClockToQAtConfiguredStepsAgainstOnePicosecondStep) {
  // the configured step control against a second simulation of the same deck at 1 ps steps, at the
  // fastest and slowest corners of the grid
  cell::DeckSettings deck = settings();
  std::string configured = spice::format_number(deck.stimulus.max_step);
  std::vector<spice::Point> points;
  for (auto [transition, load] : {std::pair{0.0186, 0.001}, std::pair{2.5074, 0.3}}) {
    points.push_back(clock_to_q(deck, transition, load, configured));
    points.push_back(reference_tolerances(clock_to_q(deck, transition, load, "1e-12")));
  }
  for (auto& point : points) point.request["measures"].push_back({{"name", "run"}, {"kind", "time_points"}});
  auto results = spice::run_sweep(points, test::reference_sweep_options(2, "configured-step"));
  for (size_t k = 0; k < points.size(); k += 2) {
    std::printf("corner %zu: %.0f time points configured, %.0f at 1 ps\n", k / 2, results[k].at("run.time_points"),
                results[k + 1].at("run.time_points"));
    EXPECT_LT(results[k].at("run.time_points"), results[k + 1].at("run.time_points")) << "corner " << k / 2;
    for (const auto& [name, value] : results[k + 1]) {
      if (name == "run.time_points") continue;
      double gap = results[k].at(name) - value;
      std::printf("%s at corner %zu: configured %.3f ps, 1 ps step %.3f ps, gap %.3f %%\n", name.c_str(), k / 2,
                  results[k].at(name) * 1e12, value * 1e12, 100 * gap / value);
      double share = name.find(".delay") != std::string::npos ? 0.001 : 0.005;
      EXPECT_NEAR(results[k].at(name), value, share * std::fabs(value)) << name << " at corner " << k / 2;
    }
  }
}

TEST(Sweep, ChargeToAShareOfTheSwing) {
  // a ramp of 1.2 V over 1 ns with a triangle of current that peaks at 4 uA a quarter of the way up:
  // 2 fC over the whole swing, 0.5 fC and 0.8333 fC on the two sides of the peak up to half the swing
  nlohmann::json request = {{"vdd", 1.2},
                            {"measures",
                             {{{"name", "full"}, {"kind", "charge"}, {"current", "i(vx)"}, {"input", "x"},
                               {"input_edge", "rise"}, {"occurrence", 1}, {"settle", 0.5e-9}},
                              {{"name", "half"}, {"kind", "charge_to"}, {"current", "i(vx)"}, {"input", "x"},
                               {"input_edge", "rise"}, {"occurrence", 1}, {"share", 0.5}}}}};
  EXPECT_EQ(spice::requested_vectors(request), (std::vector<std::string>{"time", "x", "i(vx)"}));
  EXPECT_EQ(spice::requested_values(request), (std::vector<std::string>{"full.capacitance", "half.capacitance"}));

  std::vector<double> time, input, amps;
  for (int k = 0; k <= 300; ++k) {
    double t = k * 1e-11;
    double travelled = std::clamp((t - 1e-9) / 1e-9, 0.0, 1.0);
    time.push_back(t);
    input.push_back(1.2 * travelled);
    amps.push_back(travelled <= 0.25 ? 16e-6 * travelled : 4e-6 * (1 - travelled) / 0.75);
  }
  spice::Result rise = spice::measure_run(request, {{"time", time}, {"x", input}, {"i(vx)", amps}}, "rise");
  EXPECT_NEAR(rise.at("full.capacitance"), 2e-15 / 1.2, 1e-20);
  EXPECT_NEAR(rise.at("half.capacitance"), (0.5e-15 + 0.8333333333e-15) / 0.6, 1e-20);

  for (auto& value : input) value = 1.2 - value;
  for (auto& item : request["measures"]) item["input_edge"] = "fall";
  spice::Result fall = spice::measure_run(request, {{"time", time}, {"x", input}, {"i(vx)", amps}}, "fall");
  EXPECT_NEAR(fall.at("half.capacitance"), (0.5e-15 + 0.8333333333e-15) / 0.6, 1e-20);

  request["measures"][1]["share"] = 1.0;
  std::string message = test::error_of(
      [&] { spice::measure_run(request, {{"time", time}, {"x", input}, {"i(vx)", amps}}, "whole"); });
  EXPECT_TRUE(test::contains(message, "whole half")) << message;
}

TEST(Sweep, ResistanceAndIntegralOverAVoltageRange) {
  // V falls from 1.2 V to 0.6 V over 1 ns with V / I = 1000 + 2000 V ohm: the mean over V is 2800 ohm
  // and the integral of V over time is 0.9 V ns
  std::vector<double> time, voltage, current;
  for (int k = 0; k <= 120; ++k) {
    double t = k * 1e-11;
    double v = 1.2 - 0.6 * std::min(k, 100) / 100;
    time.push_back(t);
    voltage.push_back(v);
    current.push_back(-v / (1000 + 2000 * v));
  }
  nlohmann::json request = {{"vdd", 1.2},
                            {"measures",
                             {{{"name", "sweep"}, {"kind", "resistance"}, {"input", "x"}, {"current", "i(vx)"},
                               {"reference", 0}, {"from", 1.2}, {"to", 0.6}},
                              {{"name", "area"}, {"kind", "integral"}, {"input", "x"}, {"reference", 0},
                               {"from", 1.2}, {"to", 0.6}}}}};
  EXPECT_EQ(spice::requested_vectors(request), (std::vector<std::string>{"time", "x", "i(vx)"}));
  EXPECT_EQ(spice::requested_values(request), (std::vector<std::string>{"sweep.resistance", "area.integral"}));
  spice::Result result = spice::measure_run(request, {{"time", time}, {"x", voltage}, {"i(vx)", current}}, "n");
  EXPECT_NEAR(result.at("sweep.resistance"), 2800, 1e-6);
  EXPECT_NEAR(result.at("area.integral"), 0.9e-9, 1e-18);

  // the same across a device whose source sits at 1.2 V
  for (auto& v : voltage) v = 1.2 - v;
  for (auto& item : request["measures"]) item["reference"] = 1.2;
  result = spice::measure_run(request, {{"time", time}, {"x", voltage}, {"i(vx)", current}}, "p");
  EXPECT_NEAR(result.at("sweep.resistance"), 2800, 1e-6);
  EXPECT_NEAR(result.at("area.integral"), 0.9e-9, 1e-18);

  request["measures"][0]["to"] = 0.5;
  std::string message = test::error_of(
      [&] { spice::measure_run(request, {{"time", time}, {"x", voltage}, {"i(vx)", current}}, "short sweep"); });
  EXPECT_TRUE(test::contains(message, "short sweep sweep: the sweep covers 0.6 V of the 0.7 V")) << message;
}

// A plain deck stops at its limit, and the printout of a stopped run is refused although ngspice still
// prints .meas values from the part that ran
TEST(Sweep, PlainDeckStopsAtItsRunLimit) {
  spice::Point point = counted_inverter(5e-15, "inverter on 5 fF");
  point.request["measures"].erase(1);
  long count = std::lround(spice::run_sweep({counted_inverter(5e-15, "counted")}, test::sweep_options(1, "plain-limit"))[0]
                               .at("run.time_points"));
  std::string text = spice::render_point_with_measures(point, count);
  EXPECT_TRUE(test::contains(text, ".control\nstop after " + std::to_string(count) + "\nrun\nquit\n.endc\n.end")) << text;

  spice::Result whole = spice::read_measure_printout(point.request, test::run_plain(point, "limit-above", 10 * count),
                                                     point.label);
  EXPECT_GT(whole.at("y.fall.delay"), 0);
  std::string message = test::error_of([&] {
    spice::read_measure_printout(point.request, test::run_plain(point, "limit-below", count / 2), point.label);
  });
  EXPECT_TRUE(test::contains(message, "inverter on 5 fF: the run reached the limit of time points of its deck")) << message;
  EXPECT_TRUE(test::contains(test::error_of([&] { spice::render_point_with_measures(point, 0); }), "one or more time points"));
}
