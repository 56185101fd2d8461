#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>

#include "helpers.h"
#include "common/error.h"
#include "liberty/reader.h"
#include "paths/design.h"
#include "paths/paths.h"

using dd::test::contains;
using dd::test::error_of;

namespace {

namespace fs = std::filesystem;
using dd::measure::Edge;
using namespace dd::paths;

const fs::path source_dir = DD_SOURCE_DIR;
const fs::path sdf_cases = source_dir / "tests/cases/sdf";
const fs::path path_cases = source_dir / "tests/cases/paths";

std::string read_file(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("dd_paths_" + std::to_string(getpid()) + "_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// Exit status of a shell command, its output in `log`; -1 when the shell could not run it
int run(const std::string& command, const fs::path& log) {
  int status = std::system((command + " >" + log.string() + " 2>&1").c_str());
  if (status == -1 || !WIFEXITED(status)) return -1;
  return WEXITSTATUS(status);
}

const char* const sta_table =
    "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns\n"
    "clk,clk,rise,0.000000,q,fall,0.221440,0.221440\n"
    "g2,_0_/D,rise,1.000000,_1_/D,rise,1.205167,0.205167\n";

// SDF AGAINST THE TABLE

TEST(PathsSdf, IopathMatchesBilinearLookupOfTheTable) {
  fs::path out = scratch("sdf");
  std::string command = "cd " + source_dir.string() + " && DD_CONSTRAINTS_DIR=" + sdf_cases.string() +
                        " sta/run.sh sdf_top " + sdf_cases.string() + " " + sdf_cases.string() + " " + out.string();
  ASSERT_EQ(run(command, out / "run.log"), 0) << read_file(out / "run.log");

  std::string sdf = read_file(out / "sdf_top.sdf");
  std::smatch match;
  static const std::regex iopath(
      R"(\(IOPATH A Y \(([-0-9.]+):[-0-9.]*:([-0-9.]+)\) \(([-0-9.]+):[-0-9.]*:([-0-9.]+)\)\))");
  ASSERT_TRUE(std::regex_search(sdf, match, iopath)) << sdf;
  double rise = std::stod(match[1]);
  double fall = std::stod(match[3]);
  EXPECT_EQ(match[1], match[2]);
  EXPECT_EQ(match[3], match[4]);

  // Transition 0.07 ns lies between index_1 0.02 and 0.10, load 0.013 pF between index_2 0.005 and 0.020:
  //   tx = (0.07 - 0.02) / (0.10 - 0.02) = 0.625
  //   ty = (0.013 - 0.005) / (0.020 - 0.005) = 0.533333
  // cell_rise corners 0.050 0.080 / 0.070 0.110:
  //   0.050 * 0.375 * 0.466667 + 0.080 * 0.375 * 0.533333 + 0.070 * 0.625 * 0.466667 + 0.110 * 0.625 * 0.533333
  //   = 0.008750 + 0.016000 + 0.020417 + 0.036667 = 0.081833 ns
  // cell_fall corners 0.040 0.065 / 0.060 0.095:
  //   0.040 * 0.375 * 0.466667 + 0.065 * 0.375 * 0.533333 + 0.060 * 0.625 * 0.466667 + 0.095 * 0.625 * 0.533333
  //   = 0.007000 + 0.013000 + 0.017500 + 0.031667 = 0.069167 ns
  EXPECT_NEAR(rise, 0.0818333, 1e-6);
  EXPECT_NEAR(fall, 0.0691667, 1e-6);

  // the path table carries the same arrivals
  auto paths = read_sta_paths(out / "sdf_top.paths.csv");
  ASSERT_EQ(paths.size(), 2u);
  for (const auto& path : paths)
    EXPECT_NEAR(path.arrival, path.end_edge == Edge::rise ? 0.0818333e-9 : 0.0691667e-9, 1e-15);
  fs::remove_all(out);
}

// STA TABLE

TEST(PathsReport, ReadsTheStaTable) {
  auto paths = read_sta_paths_text(sta_table, "table");
  ASSERT_EQ(paths.size(), 2u);
  EXPECT_EQ(paths[0].start_pin, "clk");
  EXPECT_EQ(paths[0].end_edge, Edge::fall);
  EXPECT_NEAR(paths[0].arrival, 0.22144e-9, 1e-18);
  EXPECT_EQ(paths[1].group, "g2");
  EXPECT_EQ(paths[1].start_pin, "_0_/D");
  EXPECT_NEAR(paths[1].start_time, 1e-9, 1e-18);
  EXPECT_EQ(paths[1].name(), "_0_/D rise -> _1_/D rise");
}

TEST(PathsReport, GarbledTableFails) {
  const std::string header = "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns\n";
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text("", "t"); }), "empty"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header, "t"); }), "no rows"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text("startpoint,endpoint\nclk,q\n", "t"); }), "header"));
  EXPECT_TRUE(
      contains(error_of([&] { read_sta_paths_text(header + "clk,clk,rise,0,q,fall,0.2\n", "t"); }), "t:2: 7 fields"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header + "clk,clk,up,0,q,fall,0.2,0.2\n", "t"); }),
                       "start_edge 'up'"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header + "clk,clk,rise,0,q,fall,0.2x,0.2\n", "t"); }),
                       "end_time_ns '0.2x' is not a number"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header + "clk,clk,rise,0,q,fall,nan,nan\n", "t"); }),
                       "is not a number"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header + "clk,clk,rise,0,,fall,0.2,0.2\n", "t"); }),
                       "field 5 is empty"));
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths_text(header + "clk,clk,rise,0,q,fall,0.2,0.3\n", "t"); }),
                       "not end_time_ns less start_time_ns"));
}

TEST(PathsReport, MissingTablesFail) {
  fs::path nowhere = fs::temp_directory_path() / "dd_paths_no_such_folder";
  EXPECT_TRUE(contains(error_of([&] { read_sta_paths(nowhere / "x.paths.csv"); }), "cannot read"));
  EXPECT_TRUE(contains(error_of([&] { read_conditions(nowhere / "x.conditions.csv"); }), "cannot read"));
  EXPECT_TRUE(contains(error_of([&] { read_clocks(nowhere / "x.clocks.csv"); }), "cannot read"));
}

TEST(PathsReport, ConditionsAndClocks) {
  auto conditions =
      read_conditions_text("port,direction,transition_ns,load_pf\nclk,input,0.075,0\nq,output,0,0.0105\n", "c");
  ASSERT_EQ(conditions.size(), 2u);
  EXPECT_NEAR(conditions[0].transition, 75e-12, 1e-21);
  EXPECT_NEAR(conditions[1].load, 10.5e-15, 1e-24);
  EXPECT_TRUE(contains(
      error_of([&] { read_conditions_text("port,direction,transition_ns,load_pf\nclk,inout,0.075,0\n", "c"); }),
      "neither input nor output"));
  EXPECT_TRUE(
      contains(error_of([&] { read_conditions_text("port,direction,transition_ns,load_pf\nclk,input,0,0\n", "c"); }),
               "no transition"));

  // a virtual clock leaves the clock table empty, and that is no error
  EXPECT_TRUE(read_clocks_text("clock,port,period_ns,rise_ns,fall_ns\n", "k").empty());
  auto clocks = read_clocks_text(
      "clock,port,period_ns,rise_ns,fall_ns\ng1,g1,10,0,4\ng2,g2,10,5,9\nclk,clk,10,2,7\nlate,late,10,8,2\n", "k");
  ASSERT_EQ(clocks.size(), 4u);
  EXPECT_TRUE(never_high_together(clocks[0], clocks[1]));
  EXPECT_FALSE(never_high_together(clocks[0], clocks[2]));
  EXPECT_FALSE(never_high_together(clocks[1], clocks[2]));
  EXPECT_FALSE(never_high_together(clocks[0], clocks[3]));  // high from 8 ns through the period end to 2 ns
  EXPECT_FALSE(never_high_together(clocks[1], clocks[3]));
}

// TEN PERCENT BOUND

TEST(PathsCompare, TenPercentBoundInBothDirections) {
  const double spice = 250e-12;
  EXPECT_FALSE(within_tolerance(spice * 1.1001, spice, 0.10));  // STA 10.01 % above
  EXPECT_TRUE(within_tolerance(spice * 1.0999, spice, 0.10));   // 9.99 % above
  EXPECT_FALSE(within_tolerance(spice * 0.8999, spice, 0.10));  // 10.01 % below
  EXPECT_TRUE(within_tolerance(spice * 0.9001, spice, 0.10));   // 9.99 % below
  EXPECT_TRUE(within_tolerance(0, 0, 0.10));
  EXPECT_FALSE(within_tolerance(1e-15, 0, 0.10));
  EXPECT_FALSE(within_tolerance(std::nan(""), spice, 0.10));
}

// SYNTHESIS CHECK

TEST(PathsSynth, RegisterMapsToTheLibraryFlipFlop) {
  fs::path out = scratch("synth_map");
  std::string command = "cd " + source_dir.string() + " && synth/map.sh dfrbp_register " +
                        (path_cases / "lib").string() + " " + out.string();
  ASSERT_EQ(run(command, out / "run.log"), 0) << read_file(out / "run.log");
  std::string netlist = read_file(out / "dfrbp_register.v");
  EXPECT_TRUE(contains(netlist, "paths_dffr")) << netlist;
  EXPECT_FALSE(contains(netlist, "\\$")) << netlist;
  fs::remove_all(out);
}

TEST(PathsSynth, LeftoverInternalCellFailsTheMap) {
  fs::path out = scratch("synth_left");
  std::string command = "cd " + source_dir.string() + " && synth/map.sh " +
                        (path_cases / "inverted_register.v").string() + " " + (path_cases / "lib").string() + " " +
                        out.string();
  EXPECT_EQ(run(command, out / "run.log"), 1);
  std::string log = read_file(out / "run.log");
  EXPECT_TRUE(contains(log, "Yosys internal cells are left")) << log;
  EXPECT_TRUE(contains(log, "$_NOT_")) << log;
  fs::remove_all(out);
}

// NETLIST AND STIMULUS

const char* const register_netlist = R"(
module dfrbp_register(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  input d;
  output q;
  wire stage;
  wire alias;
  wire _0_;
  wire _1_;
  paths_dffr _2_ (
    .CLK(clk),
    .D(alias),
    .Q(q),
    .Q_N(_1_),
    .RESET_B(rst_n)
  );
  paths_dffr _3_ (
    .CLK(clk),
    .D(d),
    .Q(stage),
    .Q_N(_0_),
    .RESET_B(rst_n)
  );
  assign alias = stage;
endmodule
)";

std::map<std::string, CellModel> path_models() {
  std::map<std::string, CellModel> models;
  for (const auto& cell : dd::liberty::read_written(path_cases / "lib/paths_dffr.lib").cells)
    models[cell.name] = cell_model(cell);
  return models;
}

TEST(PathsNetlist, ReadsInstancesAssignsAndPins) {
  Netlist netlist = read_netlist_text(register_netlist, "register");
  EXPECT_EQ(netlist.module, "dfrbp_register");
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"clk", "rst_n", "d"}));
  EXPECT_EQ(netlist.outputs, (std::vector<std::string>{"q"}));
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_EQ(netlist.net("alias"), netlist.net("stage"));
  EXPECT_EQ(netlist.pin_net("_2_/D"), netlist.pin_net("_3_/Q"));
  EXPECT_EQ(netlist.pin_net("q"), netlist.pin_net("_2_/Q"));
  EXPECT_TRUE(contains(error_of([&] { netlist.pin_net("_9_/D"); }), "no instance _9_"));
  EXPECT_TRUE(
      contains(error_of([&] { read_netlist_text("module m(a);\n  input a;\n  buf u (.A(b));\nendmodule\n", "m"); }),
               "m:3: net b is not declared"));
}

// PATH ENDS THROUGH NO CELL

const char* const register_paths =
    "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns\n"
    "clk,clk,rise,0.000000,q,rise,0.251000,0.251000\n"
    "clk,d,rise,0.000000,_3_/D,rise,0.000000,0.000000\n"
    "clk,clk,rise,0.000000,_2_/D,fall,0.198000,0.198000\n"
    "clk,rst_n,rise,0.000000,_2_/RESET_B,rise,0.000000,0.000000\n";

TEST(PathsSelect, WireOnlyPathEndsAreLeftOut) {
  Netlist netlist = read_netlist_text(register_netlist, "register");
  PathSelection selection = select_paths(netlist, read_sta_paths_text(register_paths, "paths"), "dfrbp_register");
  EXPECT_EQ(selection.through_cell, (std::vector<size_t>{0, 2}));
  EXPECT_EQ(selection.wire_only, (std::vector<size_t>{1, 3}));
}

TEST(PathsSelect, DesignOfWiresOnlyFails) {
  const char* text = R"(
module wired(clk, rst_n, d, q);
  input clk;
  input rst_n;
  input d;
  output q;
  wire x;
  paths_dffr r (
    .CLK(clk),
    .D(x),
    .Q(q),
    .RESET_B(rst_n)
  );
  assign x = d;
endmodule
)";
  Netlist netlist = read_netlist_text(text, "wired");
  auto paths = read_sta_paths_text(
      "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns\n"
      "clk,d,rise,0.000000,r/D,rise,0.000000,0.000000\n"
      "clk,d,fall,0.000000,r/D,fall,0.000000,0.000000\n"
      "clk,rst_n,rise,0.000000,r/RESET_B,rise,0.000000,0.000000\n",
      "paths");
  EXPECT_TRUE(contains(error_of([&] { select_paths(netlist, paths, "wired"); }),
                       "wired: none of its 3 path ends passes through a cell"));

  // one path end through the register is enough to compare
  paths.push_back(read_sta_paths_text(register_paths, "paths")[0]);
  PathSelection selection = select_paths(netlist, paths, "wired");
  EXPECT_EQ(selection.through_cell, (std::vector<size_t>{3}));
  EXPECT_EQ(selection.wire_only, (std::vector<size_t>{0, 1, 2}));
}

TEST(PathsStimulus, ClockToOutputNeedsTwoEdges) {
  Netlist netlist = read_netlist_text(register_netlist, "register");
  auto models = path_models();
  SearchLimits limits;
  Stimulus stimulus = find_stimulus(netlist, models, 0, Edge::rise, netlist.net("q"), Edge::rise, limits, "clk -> q");

  // q rises only once stage holds a one, which takes an earlier rising clock edge
  ASSERT_FALSE(stimulus.toggles.empty());
  EXPECT_EQ(stimulus.toggles.back().port, 0);
  EXPECT_EQ(stimulus.toggles.back().edge, Edge::rise);
  EXPECT_GE(stimulus.occurrence, 2);

  // the same seed finds the same walk
  Stimulus again = find_stimulus(netlist, models, 0, Edge::rise, netlist.net("q"), Edge::rise, limits, "clk -> q");
  ASSERT_EQ(again.toggles.size(), stimulus.toggles.size());
  EXPECT_EQ(again.occurrence, stimulus.occurrence);
}

TEST(PathsStimulus, ImpossiblePathFails) {
  Netlist netlist = read_netlist_text(register_netlist, "register");
  auto models = path_models();
  SearchLimits limits;
  limits.attempts = 50;
  // releasing the reset never moves q
  EXPECT_TRUE(contains(error_of([&] {
                         find_stimulus(netlist, models, 1, Edge::rise, netlist.net("q"), Edge::fall, limits,
                                       "rst_n -> q");
                       }),
                       "rst_n -> q: no stimulus within 50 walks"));
}

TEST(PathsStimulus, LatchPassesDataOnlyWhileOpen) {
  const char* text = R"(
module chain(g1, d, q);
  input g1;
  input d;
  output q;
  paths_latch u1 (.D(d), .GATE(g1), .Q(q));
endmodule
)";
  Netlist netlist = read_netlist_text(text, "chain");
  auto models = path_models();
  Stimulus stimulus =
      find_stimulus(netlist, models, 1, Edge::fall, netlist.net("q"), Edge::fall, SearchLimits{}, "d -> q");
  ASSERT_FALSE(stimulus.toggles.empty());

  // g1 is high when d makes its last edge
  int g1 = stimulus.initial[0] == Logic::one ? 1 : 0;
  for (size_t step = 0; step + 1 < stimulus.toggles.size(); ++step)
    if (stimulus.toggles[step].port == 0) g1 = stimulus.toggles[step].edge == Edge::rise ? 1 : 0;
  EXPECT_EQ(g1, 1);
}

}  // namespace
