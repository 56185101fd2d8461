#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>

#include "cell/config.h"
#include "cell/nldm_library.h"
#include "common/files.h"
#include "common/kit.h"
#include "helpers.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using dd::test::contains;
using nlohmann::json;

namespace {

namespace fs = std::filesystem;

// Measured figures of the shape that characterise writes, on a 3x3 grid
json gate_data() {
  json table = json::array({json::array({20e-12, 30e-12, 60e-12}), json::array({25e-12, 36e-12, 70e-12}),
                            json::array({40e-12, 52e-12, 90e-12})});
  json arc = {{"related", "CLK"},
              {"output", "GCLK"},
              {"timing_type", "combinational"},
              {"timing_sense", "positive_unate"},
              {"when", ""},
              {"template", "TIMING_DELAY_7x7ds1"},
              {"side_states", {{"free", json::array()}, {"run", json::array()}}},
              {"index_1", {0.0186, 0.174, 1.885}},
              {"index_2", {0.001, 0.0234, 0.3}},
              {"tables", {{"rise", {{"delay", table}, {"slew", table}}}, {"fall", {{"delay", table}, {"slew", table}}}}}};
  json capacitance = {{"rise", 5e-15}, {"fall", 5e-15}, {"states", json::array({{{"rise", 5e-15}, {"fall", 5e-15}}})}};
  return {{"cell", "sg13g2_slgcp_1"},
          {"corner", "tt"},
          {"area_um2", 30.8448},
          {"units", {{"library_time_unit_s", 1e-9}, {"library_capacitance_unit_f", 1e-12}}},
          {"arcs", json::array({arc})},
          {"capacitance", {{"CLK", capacitance}, {"GATE", capacitance}, {"SCE", capacitance}}}};
}

// The clock gate of config/cells.toml written as `drivedelay lib` writes it, in a folder of its own
fs::path write_gate_library() {
  fs::path folder = fs::absolute("build/test/clock-gate-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  dd::Kit kit = dd::Kit::from_environment();
  auto shipped = dd::liberty::read_shipped(kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C.lib"));
  auto cells = dd::cell::read_cells("config/cells.toml");
  bool whole = true;
  dd::liberty::Cell cell =
      dd::cell::nldm_cell(gate_data(), dd::cell::find_cell(cells, "sg13g2_slgcp_1"), shipped.header, {}, &whole);
  EXPECT_TRUE(whole);
  dd::liberty::WriteOptions options;
  options.library_name = "sg13g2_slgcp_1_nldm_tt";
  dd::liberty::write_library_file(folder / "sg13g2_slgcp_1.lib", shipped.header, cell, options);
  return folder;
}


}  // namespace

TEST(ClockGate, ReadBackByOurReader) {
  fs::path folder = write_gate_library();
  auto library = dd::liberty::read_written(folder / "sg13g2_slgcp_1.lib");
  ASSERT_EQ(library.cells.size(), 1u);
  const auto& cell = library.cells[0];
  EXPECT_EQ(cell.attributes, (std::vector<std::pair<std::string, std::string>>{
                                 {"clock_gating_integrated_cell", "latch_posedge_precontrol"}}));
  std::map<std::string, std::string> roles;
  for (const auto& pin : cell.pins)
    for (const auto& [name, value] : pin.attributes) roles[pin.name] = name + "=" + value;
  EXPECT_EQ(roles.at("CLK"), "clock_gate_clock_pin=true");
  EXPECT_EQ(roles.at("GATE"), "clock_gate_enable_pin=true");
  EXPECT_EQ(roles.at("SCE"), "clock_gate_test_pin=true");
  EXPECT_EQ(roles.at("GCLK"), "clock_gate_out_pin=true");
  ASSERT_EQ(cell.state.size(), 1u);
  EXPECT_EQ(cell.state[0].kind, "latch");
  fs::remove_all(folder);
}

TEST(ClockGate, YosysClockgatePicksIt) {
  fs::path folder = write_gate_library();
  fs::path library = folder / "sg13g2_slgcp_1.lib";
  fs::path netlist = folder / "gated.v";
  int status = 0;
  std::string output = dd::test::run_command(
      "yosys -q -p 'read_liberty -lib " + library.string() +
          "; read_verilog synth/gated_register.v; synth -top gated_register -flatten; clockgate -liberty " +
          library.string() + "; write_verilog -noattr " + netlist.string() + "'",
      &status);
  ASSERT_EQ(status, 0) << output;
  std::string text = dd::read_text(netlist);
  EXPECT_TRUE(contains(text, "sg13g2_slgcp_1 ")) << text;
  EXPECT_TRUE(contains(text, ".SCE(1'h0)")) << text;
  fs::remove_all(folder);
}
