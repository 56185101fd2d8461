#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <set>
#include <sys/wait.h>
#include <unistd.h>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "common/files.h"
#include "helpers.h"
#include "spice/sweep_files.h"
#include "spice_fixture.h"

using dd::test::contains;

namespace {

namespace fs = std::filesystem;

struct Outcome {
  int status = -1;
  std::string output;
};

// The drivedelay binary in `folder`, stdout and stderr together
Outcome run(const std::string& arguments, const fs::path& folder = fs::current_path()) {
  std::string command = "cd '" + folder.string() + "' && '" + std::string(DD_BINARY) + "' " + arguments + " 2>&1";
  Outcome outcome;
  FILE* pipe = popen(command.c_str(), "r");
  if (!pipe) return outcome;
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) outcome.output.append(buffer, count);
  int status = pclose(pipe);
  outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return outcome;
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::absolute("build/test/command-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

}  // namespace

TEST(Command, RepeatedOrEmptyCellIsRefusedBeforeAnyRun) {
  fs::path out = scratch("cells");
  for (const char* list : {"sg13g2_dlhq_1,sg13g2_dlhq_1", "sg13g2_dlhq_1,,sg13g2_dlhq_1"}) {
    Outcome outcome = run(std::string("characterise --cells ") + list + " --out " + out.string() + " --cache " +
                          (out / "cache").string());
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "--cells")) << outcome.output;
    EXPECT_FALSE(contains(outcome.output, "runs")) << outcome.output;
    EXPECT_FALSE(fs::exists(out / "tt")) << list;
  }
  Outcome outcome = run("lib --method nldm --cells sg13g2_dlhq_1,sg13g2_dlhq_1");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "names sg13g2_dlhq_1 twice")) << outcome.output;
}

TEST(Command, OutsideTheProjectRootSaysSo) {
  fs::path folder = scratch("outside");
  for (const char* command : {"characterise", "lib --method nldm", "gate --method nldm", "paths"}) {
    Outcome outcome = run(command, folder);
    EXPECT_EQ(outcome.status, 1) << command;
    EXPECT_TRUE(contains(outcome.output, "run drivedelay from the project's root")) << command << ": " << outcome.output;
  }
}

// Sweep reads its run limit from config/runs.toml only when no --time-points is given
TEST(Command, SweepReadsNoProjectConfiguration) {
  fs::path folder = scratch("sweep");
  std::ofstream(folder / "points.json") << "[]\n";
  Outcome outcome = run("sweep points.json -o results.json --cache cache --run-root run --time-points 50000", folder);
  EXPECT_EQ(outcome.status, 0) << outcome.output;
  EXPECT_EQ(dd::read_text(folder / "results.json"), "[]\n");

  fs::remove(folder / "results.json");
  outcome = run("sweep points.json -o results.json --cache cache --run-root run", folder);
  EXPECT_EQ(outcome.status, 1) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, "config/runs.toml")) << outcome.output;
  EXPECT_TRUE(contains(outcome.output, "--time-points")) << outcome.output;
  EXPECT_FALSE(fs::exists(folder / "results.json"));
}

// The probe's cases: a start before time 0 ran and gave a delay from the wrong edge, a negative width
// crashed the worker, and a primitive point outside its class ran.
TEST(Command, SweepRefusesUnusableValuesBeforeAnyRun) {
  fs::path folder = scratch("unusable");
  auto point = [](const std::string& label, const std::string& parameters) {
    return "{\"deck\": \"decks/primitives/inv_fall.sp\", \"label\": \"" + label +
           "\", \"request\": {}, \"parameters\": {" + parameters + "}}";
  };
  const std::string widths = "\"WSW\": 1e-06, \"WOP\": 1e-06, ";
  const std::string usable = "\"TR\": 1e-10, \"CL\": 5e-15, " + widths + "\"TSTART\": 1e-10, \"TSTOP\": 2e-09";
  struct Case {
    std::string parameters;
    std::string refusal;
  };
  for (const Case& bad :
       {Case{"\"TR\": 1e-10, \"CL\": 5e-15, " + widths + "\"TSTART\": -1e-09, \"TSTOP\": 2e-09",
             "InvFall internal fit 0: TSTART = -1e-09 is not a finite time of zero or more"},
        Case{"\"TR\": 1e-10, \"CL\": 5e-15, \"WSW\": 1e-06, \"WOP\": -2e-07, \"TSTART\": 1e-10, \"TSTOP\": 2e-09",
             "InvFall internal fit 0: WOP = -2e-07 is not a positive width"},
        Case{"\"TR\": 5e-12, \"CL\": 5e-15, " + widths + "\"TSTART\": 1e-10, \"TSTOP\": 2e-09",
             "InvFall internal fit 0: TR = 5e-12 lies outside the internal class's range"},
        Case{"\"TR\": 1e-10, \"CL\": 5e-15, " + widths + "\"TSTART\": \"abc\", \"TSTOP\": 2e-09",
             "InvFall internal fit 0: "}}) {
    std::ofstream(folder / "points.json") << "[" << point("InvFall internal fit 1", usable) << ", "
                                          << point("InvFall internal fit 0", bad.parameters) << "]\n";
    Outcome outcome = run("sweep " + (folder / "points.json").string() + " -o " + (folder / "results.json").string() +
                          " --no-cache --run-root " + (folder / "run").string());
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, bad.refusal)) << outcome.output;
    EXPECT_FALSE(contains(outcome.output, "fit 1")) << outcome.output;
    EXPECT_FALSE(fs::exists(folder / "run")) << bad.refusal;
    EXPECT_FALSE(fs::exists(folder / "results.json")) << bad.refusal;
  }

  // the class's ranges come from the project's configuration
  std::ofstream(folder / "points.json") << "[" << point("InvFall internal fit 1", usable) << "]\n";
  Outcome outcome = run("sweep points.json -o results.json --no-cache --run-root run", folder);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "run drivedelay from the project's root")) << outcome.output;
}

// Two runs of the kit inverter: each result names its point, and compare refuses results that
// belong to other points before it reads any printout.
TEST(Command, SweepResultsNameTheirPoints) {
  fs::path folder = scratch("results");
  nlohmann::json points = nlohmann::json::array();
  for (double load : {2e-15, 20e-15})
    points.push_back({{"deck", "tests/cases/decks/inverter.sp"},
                      {"label", "inverter at " + std::to_string(points.size())},
                      {"fixed", {{"CORNER", "mos_tt"}, {"SUBCKT", dd::test::subckt_text("sg13g2_inv_1")}, {"VDD", "1.2"}}},
                      {"parameters", {{"TR", 100e-12}, {"CL", load}}},
                      {"request",
                       {{"vdd", 1.2},
                        {"thresholds", dd::cell::thresholds_to_json(dd::cell::load_settings("config", "tt").thresholds)},
                        {"measures",
                         {{{"name", "y.fall"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "rise"},
                           {"occurrence", 1}, {"output", "y"}, {"output_edge", "fall"}}}}}}});
  std::ofstream(folder / "points.json") << points.dump(1) << "\n";
  Outcome outcome = run("sweep " + (folder / "points.json").string() + " -o " + (folder / "results.json").string() +
                        " -j 1 --no-cache --run-root " + (folder / "run").string());
  ASSERT_EQ(outcome.status, 0) << outcome.output;

  auto listed = dd::spice::read_points(folder / "points.json");
  auto results = dd::spice::read_results(folder / "results.json");
  ASSERT_EQ(results.size(), 2u);
  for (size_t k = 0; k < 2; ++k) {
    EXPECT_EQ(results[k].label, listed[k].label);
    EXPECT_EQ(results[k].parameters, listed[k].parameters);
    EXPECT_EQ(results[k].digest, dd::spice::point_digest(listed[k]));
    EXPECT_GT(results[k].values.at("y.fall.delay"), 0);
  }
  EXPECT_LT(results[0].values.at("y.fall.delay"), results[1].values.at("y.fall.delay"));

  auto items = dd::read_json(folder / "results.json");
  std::swap(items[0], items[1]);
  std::ofstream(folder / "results.json") << items.dump(1) << "\n";
  outcome = run("compare " + (folder / "points.json").string() + " " + (folder / "results.json").string() + " " +
                (folder / "logs").string());
  EXPECT_EQ(outcome.status, 2);
  EXPECT_TRUE(contains(outcome.output, (folder / "results.json").string() +
                                           ", entry 0 (inverter at 0): holds the result of 'inverter at 1'"))
      << outcome.output;
  EXPECT_FALSE(contains(outcome.output, "point-0.log")) << outcome.output;
}

TEST(Command, GarbledPointsFileNamesThePoint) {
  fs::path folder = scratch("garbled");
  std::ofstream(folder / "points.json") << "[{\"deck\": \"decks/arc.sp\", \"label\": \"first point\"}]\n";
  Outcome outcome = run("sweep points.json -o results.json --no-cache --run-root run", folder);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "first point")) << outcome.output;
  std::ofstream(folder / "points.json") << "[{\"deck\": ";
  EXPECT_EQ(run("sweep points.json -o results.json --no-cache --run-root run", folder).status, 1);
}

TEST(Command, CornerOfTheCiSampleIsUsed) {
  // a corner that config/corners.toml lacks must be refused, not replaced by tt
  fs::path folder = scratch("corner");
  fs::create_directories(folder / "config");
  fs::create_directories(folder / "decks");
  fs::create_directories(folder / "signoff");
  for (const char* file : {"config/cells.toml", "config/corners.toml", "config/characterisation.toml", "decks/arc.sp",
                           "signoff/pending", "signoff/nldm.limits.toml"})
    fs::copy_file(file, folder / file);
  std::ofstream(folder / "config/ci.toml") << "corner = \"nokit_corner\"\ncells = [\"sg13g2_dlhq_1\"]\n";
  Outcome outcome = run("characterise", folder);
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "nokit_corner")) << outcome.output;
}

TEST(Command, PointsOfClockToQShareTheTransientOfBothOutputs) {
  fs::path file = scratch("points") / "points.json";
  Outcome outcome = run("points --cell sg13g2_dfrbp_1 --related CLK -o " + file.string());
  ASSERT_EQ(outcome.status, 0) << outcome.output;
  auto points = nlohmann::json::parse(dd::read_text(file));
  std::set<std::pair<double, double>> grid;
  for (const auto& point : points) {
    grid.insert({point["parameters"]["TR"].get<double>(), point["parameters"]["CL"].get<double>()});
    std::vector<std::string> names;
    for (const auto& measure : point["request"]["measures"]) names.push_back(measure["name"]);
    EXPECT_EQ(names, (std::vector<std::string>{"Q.rise", "Q.fall", "Q_N.fall", "Q_N.rise"})) << point["label"];
  }
  EXPECT_EQ(points.size(), 49u);
  EXPECT_EQ(grid.size(), 49u);

  outcome = run("points --cell sg13g2_dfrbp_1 --related D -o " + file.string());
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "sg13g2_dfrbp_1 has no arc from D")) << outcome.output;
}

TEST(Command, DevicesRefusesAnUnknownCornerBeforeAnyRun) {
  Outcome outcome = run("devices --corner nokit_corner -j 1");
  EXPECT_EQ(outcome.status, 1);
  EXPECT_TRUE(contains(outcome.output, "corner nokit_corner is not in config/corners.toml")) << outcome.output;
  EXPECT_FALSE(contains(outcome.output, "runs")) << outcome.output;
}

TEST(Command, CompareTellsFiguresApartFromFiguresUnread) {
  std::string folder = "tests/cases/compare/";
  std::string points = folder + "points.json ";
  std::string reference = " " + folder + "reference";

  // the slews of the candidates lie 0.3 % from the reference, the delays within 0.1 %
  Outcome apart = run("compare " + points + folder + "results.json" + reference);
  EXPECT_EQ(apart.status, 1) << apart.output;
  EXPECT_TRUE(contains(apart.output, "first point: Q.rise.slew is 2.006e-11 in the candidate and 2e-11 in the "
                                     "reference, +0.300 % apart"))
      << apart.output;
  for (const char* candidate : {"results.json", "near"}) {
    Outcome within = run("compare " + points + folder + candidate + reference + " --slew-within 0.5");
    EXPECT_EQ(within.status, 0) << within.output;
    EXPECT_TRUE(contains(within.output, "compare: 2 points, 4 figures, 0 unread, 0 beyond their limit")) << within.output;
    EXPECT_TRUE(contains(within.output, "compare: delay gap +0.0900 % largest, 0.1 % allowed, at first point "
                                        "Q.rise.delay"))
        << within.output;
    EXPECT_TRUE(contains(within.output, "compare: slew gap +0.3000 % largest, 0.5 % allowed, at first point "
                                        "Q.rise.slew"))
        << within.output;
  }
  Outcome tight = run("compare " + points + folder + "near" + reference + " --within 0.08 --slew-within 0.5");
  EXPECT_EQ(tight.status, 1) << tight.output;

  // a figure that can't be read outweighs one apart
  for (const char* candidate : {"garbled", "absent", "one_result.json", "garbled_results.json"}) {
    Outcome unread = run("compare " + points + folder + candidate + reference);
    EXPECT_EQ(unread.status, 2) << candidate << ": " << unread.output;
    EXPECT_TRUE(contains(unread.output, candidate)) << unread.output;
  }
  EXPECT_EQ(run("compare " + points + folder + "results.json " + folder + "absent").status, 2);
}
