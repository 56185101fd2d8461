#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <set>
#include <sys/wait.h>
#include <unistd.h>

#include "common/files.h"
#include "helpers.h"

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
