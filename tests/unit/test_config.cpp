#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "cell/config.h"
#include "common/files.h"
#include "helpers.h"

using namespace dd;
using namespace dd::cell;
using dd::test::contains;
using dd::test::error_of;

namespace {

namespace fs = std::filesystem;

// The project's own file with one piece of text replaced, written to a folder of this process
fs::path variant(const std::string& file, const std::string& from, const std::string& to) {
  std::string text = read_text("config/" + file);
  size_t at = text.find(from);
  EXPECT_NE(at, std::string::npos) << from << " is not in config/" << file;
  if (at != std::string::npos) text.replace(at, from.size(), to);
  fs::path folder = fs::absolute("build/test/config-" + std::to_string(getpid()));
  fs::create_directories(folder);
  fs::path path = folder / file;
  std::ofstream(path) << text;
  return path;
}

std::string stimulus_error(const std::string& from, const std::string& to) {
  fs::path path = variant("characterisation.toml", from, to);
  return error_of([&] { read_stimulus(path); });
}

}  // namespace

TEST(Config, ProjectFilesRead) {
  EXPECT_GE(read_cells("config/cells.toml").size(), 2u);
  EXPECT_EQ(read_stimulus("config/characterisation.toml").refine_rounds, 3);
  EXPECT_EQ(read_corners("config/corners.toml").count("tt"), 1u);
  EXPECT_EQ(read_ci_sample("config/ci.toml").corner, "tt");
}

TEST(Config, UnknownKeyNamesFileAndKey) {
  std::string message = error_of([] { read_cells(variant("cells.toml", "clocks = [\"CLK\"]", "clock = [\"CLK\"]")); });
  EXPECT_TRUE(contains(message, "cells.toml")) << message;
  EXPECT_TRUE(contains(message, "unknown key 'clock'")) << message;

  message = stimulus_error("rounds = 3", "round = 3");
  EXPECT_TRUE(contains(message, "characterisation.toml")) << message;
  EXPECT_TRUE(contains(message, "'round'")) << message;

  message = error_of([] { read_corners(variant("corners.toml", "vdd = 1.2", "vdd = 1.2\nvoltage = 1.2")); });
  EXPECT_TRUE(contains(message, "'voltage'")) << message;

  message = error_of([] { read_ci_sample(variant("ci.toml", "corner = \"tt\"", "corner = \"tt\"\ncorners = [\"tt\"]")); });
  EXPECT_TRUE(contains(message, "ci.toml")) << message;
  EXPECT_TRUE(contains(message, "'corners'")) << message;

  message = error_of([] { read_cells(variant("cells.toml", "timing_sense = \"non_unate\"", "timing_sense = \"non_unate\"\nsense = 1")); });
  EXPECT_TRUE(contains(message, "'sense'")) << message;

  message = error_of([] { read_stimulus(variant("characterisation.toml", "[refinement]", "[refinements]")); });
  EXPECT_TRUE(contains(message, "'refinements'")) << message;
}

TEST(Config, ValuesJustPastTheirRange) {
  EXPECT_TRUE(contains(stimulus_error("rounds = 3", "rounds = -1"), "refinement.rounds is -1"));
  EXPECT_TRUE(contains(stimulus_error("rounds = 3", "rounds = 11"), "refinement.rounds"));
  EXPECT_EQ(read_stimulus(variant("characterisation.toml", "rounds = 3", "rounds = 0")).refine_rounds, 0);
  EXPECT_TRUE(contains(stimulus_error("fraction = 0.8", "fraction = 1.01"), "refinement.fraction"));
  EXPECT_TRUE(contains(stimulus_error("fraction = 0.8", "fraction = 0"), "refinement.fraction"));
  EXPECT_TRUE(contains(stimulus_error("max_step_ps = 1000", "max_step_ps = 0"), "max_step_ps"));
  EXPECT_TRUE(contains(stimulus_error("reltol = 1.5e-6", "reltol = -1.5e-6"), "reltol"));
  EXPECT_TRUE(contains(stimulus_error("points_per_arc = 16", "points_per_arc = 0"), "points_per_arc"));
  EXPECT_TRUE(contains(stimulus_error("last_interval_points = 4", "last_interval_points = 17"), "last_interval_points"));
  EXPECT_EQ(read_stimulus(variant("characterisation.toml", "last_interval_points = 4", "last_interval_points = 16"))
                .last_interval_points,
            16);
  EXPECT_TRUE(contains(stimulus_error("interval_margin = 0.15", "interval_margin = 0.5"), "interval_margin"));
  EXPECT_TRUE(contains(stimulus_error("band = 0.001", "band = -0.001"), "side_states.band"));
  EXPECT_TRUE(contains(stimulus_error("settle_ns = 0.5", "settle_ns = 0.6"), "capacitance.settle_ns"));
  EXPECT_TRUE(contains(stimulus_error("transition_index = 0", "transition_index = -1"), "transition_index"));
  EXPECT_TRUE(contains(stimulus_error("seed = 20261220", "seed = -4"), "validation.seed"));
  EXPECT_TRUE(contains(stimulus_error("rounds = 3", "rounds = 3.5"), "whole number"));
  EXPECT_TRUE(contains(stimulus_error("reltol = 1.5e-6", "reltol = \"1.5e-6\""), "reltol"));

  std::string message = error_of([] { read_corners(variant("corners.toml", "vdd = 1.2", "vdd = 0")); });
  EXPECT_TRUE(contains(message, "vdd")) << message;
}

TEST(Config, StepKeysJustPastTheirRange) {
  EXPECT_TRUE(contains(stimulus_error("print_step_ps = 1000", "print_step_ps = 0"), "stimulus.print_step_ps is 0"));
  EXPECT_TRUE(contains(stimulus_error("print_step_ps = 1000", "print_step_ps = 1000.5"), "stimulus.print_step_ps is 1000.5"));
  EXPECT_TRUE(contains(stimulus_error("max_step_ps = 1000", "max_step_ps = 1000.5"), "stimulus.max_step_ps is 1000.5"));
  EXPECT_DOUBLE_EQ(read_stimulus(variant("characterisation.toml", "print_step_ps = 1000", "print_step_ps = 0.5")).print_step,
                   0.5e-12);
  EXPECT_TRUE(contains(stimulus_error("print_step_ps = 1000", "print_steps_ps = 1000"), "unknown key 'print_steps_ps'"));
  EXPECT_TRUE(contains(stimulus_error("max_step_ps = 5 ", "max_step_ps = 0 "), "capacitance.max_step_ps is 0"));
  EXPECT_TRUE(contains(stimulus_error("max_step_ps = 5 ", "max_step_ps = 1000.5 "), "capacitance.max_step_ps is 1000.5"));
  EXPECT_DOUBLE_EQ(read_stimulus("config/characterisation.toml").capacitance_max_step, 5e-12);
  EXPECT_TRUE(contains(stimulus_error("max_step_ps = 5 ", "max_steps_ps = 5 "), "[capacitance]: unknown key 'max_steps_ps'"));
  EXPECT_TRUE(contains(stimulus_error("print_step_ps = 1000", "print_step_ps = \"1000\""), "print_step_ps"));
}

TEST(Config, StepOverridesAreCheckedLikeTheFile) {
  StimulusConfig configured = read_stimulus("config/characterisation.toml");
  StimulusConfig reference = read_stimulus("config/characterisation.toml", {{"max_step_ps", 1}, {"reltol", 1e-5}});
  EXPECT_DOUBLE_EQ(reference.max_step, 1e-12);
  EXPECT_DOUBLE_EQ(reference.reltol, 1e-5);
  EXPECT_DOUBLE_EQ(reference.print_step, configured.print_step);
  EXPECT_TRUE(contains(error_of([] { read_stimulus("config/characterisation.toml", {{"max_step_ps", 0}}); }),
                       "stimulus.max_step_ps is 0"));
  EXPECT_TRUE(contains(error_of([] { read_stimulus("config/characterisation.toml", {{"maxstep_ps", 1}}); }),
                       "unknown key 'maxstep_ps'"));
}

TEST(Config, SettingIsKeysAndNumbers) {
  EXPECT_EQ(parse_setting("max_step_ps=20,trtol=0.5"), (std::map<std::string, double>{{"max_step_ps", 20}, {"trtol", 0.5}}));
  EXPECT_EQ(parse_setting("reltol=1.5e-6"), (std::map<std::string, double>{{"reltol", 1.5e-6}}));
  EXPECT_TRUE(parse_setting("").empty());
  for (const char* text : {"max_step_ps", "max_step_ps=", "=20", "max_step_ps=fast", "max_step_ps=20,", "reltol=nan",
                           "max_step_ps=20;trtol=1"})
    EXPECT_TRUE(contains(error_of([&] { parse_setting(text); }), "is not KEY=NUMBER")) << text;
  EXPECT_TRUE(contains(error_of([] { parse_setting("trtol=1,trtol=2"); }), "gives trtol twice"));
}

TEST(Config, CellEntriesAreChecked) {
  auto cells_error = [](const std::string& from, const std::string& to) {
    fs::path path = variant("cells.toml", from, to);
    return error_of([&] { read_cells(path); });
  };
  EXPECT_TRUE(contains(cells_error("timing_sense = \"non_unate\"", "timing_sense = \"sideways\""), "timing_sense"));
  EXPECT_TRUE(contains(cells_error("timing_type = \"rising_edge\"", "timing_type = \"rising\""), "timing_type"));
  EXPECT_TRUE(contains(cells_error("related = \"CLK\"", "related = \"CK\""), "CK is not an input"));
  EXPECT_TRUE(contains(cells_error("free = [\"CLK\", \"D\"]", "free = [\"CLK\", \"CLK\"]"), "twice"));
  EXPECT_TRUE(contains(cells_error("outputs = [\"Q\", \"Q_N\"]", "outputs = [\"Q\", \"QN\"]"), "QN is not an output"));
  EXPECT_TRUE(contains(cells_error("clocks = [\"CLK\"]", "clocks = [\"CK\"]"), "clock CK"));
  EXPECT_TRUE(contains(cells_error("group = \"ff\"", "group = \"flop\""), "not ff or latch"));
  EXPECT_TRUE(contains(cells_error("nextstate_type = { D = \"data\" }", "nextstate_type = { D = \"date\" }"),
                       "nextstate_type"));
  EXPECT_TRUE(contains(cells_error("name = \"sg13g2_dlhq_1\"", "name = \"sg13g2_dfrbp_1\""), "given twice"));
}

TEST(Config, MissingOrGarbledFileFails) {
  EXPECT_TRUE(contains(error_of([] { read_ci_sample("config/nokit.toml"); }), "nokit.toml"));
  fs::path path = variant("ci.toml", "cells = [", "cells = ");
  EXPECT_TRUE(contains(error_of([&] { read_ci_sample(path); }), "ci.toml"));
}

TEST(Config, CellListRefusesEmptyAndRepeatedNames) {
  EXPECT_EQ(parse_cell_list("sg13g2_dfrbp_1"), std::vector<std::string>{"sg13g2_dfrbp_1"});
  EXPECT_EQ(parse_cell_list("a,b"), (std::vector<std::string>{"a", "b"}));
  EXPECT_TRUE(contains(error_of([] { parse_cell_list("a,a"); }), "names a twice"));
  EXPECT_TRUE(contains(error_of([] { parse_cell_list("a,,a"); }), "empty cell name"));
  EXPECT_TRUE(contains(error_of([] { parse_cell_list("a,"); }), "empty cell name"));
  EXPECT_TRUE(contains(error_of([] { parse_cell_list(""); }), "empty cell name"));
}

TEST(Config, DeassertedControlsComeFromClearAndPreset) {
  auto cells = read_cells("config/cells.toml");
  EXPECT_EQ(deasserted_controls(find_cell(cells, "sg13g2_dfrbp_1")), (std::map<std::string, int>{{"RESET_B", 1}}));
  EXPECT_TRUE(deasserted_controls(find_cell(cells, "sg13g2_dlhq_1")).empty());

  CellConfig cell = find_cell(cells, "sg13g2_dfrbp_1");
  cell.state.attributes = {{"clear", "RESET_B"}, {"preset", "!D"}};
  EXPECT_EQ(deasserted_controls(cell), (std::map<std::string, int>{{"D", 1}, {"RESET_B", 0}}));
  cell.state.attributes = {{"clear", "!(RESET_B)"}};
  EXPECT_THROW(deasserted_controls(cell), Error);
}

TEST(Config, ProbeKeysJustPastTheirRange) {
  EXPECT_TRUE(contains(stimulus_error("probe_fraction = 0.5", "probe_fraction = 0.81"), "must not exceed refinement.fraction"));
  EXPECT_DOUBLE_EQ(read_stimulus(variant("characterisation.toml", "probe_fraction = 0.5", "probe_fraction = 0.8")).probe_fraction,
                   0.8);
  EXPECT_TRUE(contains(stimulus_error("probe_fraction = 0.5", "probe_fraction = 0"), "refinement.probe_fraction"));
  EXPECT_TRUE(contains(stimulus_error("probe_steps = 16", "probe_steps = 1"), "refinement.probe_steps"));
  EXPECT_EQ(read_stimulus(variant("characterisation.toml", "probe_steps = 16", "probe_steps = 2")).probe_steps, 2);
  EXPECT_TRUE(contains(stimulus_error("probe_steps = 16", "# probe_steps = 16"), "refinement.probe_steps is missing"));
}

TEST(Config, ValidationCasesAreChecked) {
  auto cases = read_stimulus("config/characterisation.toml").cases;
  ASSERT_GE(cases.size(), 1u);
  EXPECT_EQ(cases[0].name, "sdfbbp-clk-q-first-load-interval");
  EXPECT_EQ(cases[0].when, "");
  EXPECT_DOUBLE_EQ(cases[0].transition, 0.7604e-9);
  EXPECT_DOUBLE_EQ(cases[0].load, 7.635e-15);

  EXPECT_TRUE(contains(stimulus_error("load_ff = 7.635", "load_ff = 0"), "validation.case 1 load_ff"));
  EXPECT_TRUE(contains(stimulus_error("transition_ns = 0.7604", "transition_ns = \"0.7604\""), "validation.case 1 transition_ns"));
  EXPECT_TRUE(contains(stimulus_error("cell = \"sg13g2_sdfbbp_1\"", "cells = \"sg13g2_sdfbbp_1\""), "'cells'"));
  EXPECT_TRUE(contains(stimulus_error("name = \"sdfbbp-clk-q-scan-first-load-interval\"", "name = \"sdfbbp-clk-q-first-load-interval\""),
                       "used twice"));
  std::string message = stimulus_error("reason = \"rise_transition", "because = \"rise_transition");
  EXPECT_TRUE(contains(message, "validation.case 1")) << message;
}
