#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>
#include <string>

#include "cell/nldm_library.h"
#include "common/error.h"
#include "common/files.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "report/gate.h"

using namespace dd::report;

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

const std::string cell = "gate_fixture_cell";
const fs::path fixture = "tests/cases/gate";

// The fixture's library as `drivedelay lib` writes it, under the typical header of the kit
void write_library(const fs::path& folder) {
  dd::Kit kit = dd::Kit::from_environment();
  dd::liberty::ShippedLibrary shipped = dd::liberty::read_shipped(kit.stdcell_liberty("sg13g2_stdcell_typ_1p20V_25C.lib"));
  json data = json::parse(dd::read_text(fixture / "data/tt" / (cell + ".json")));
  dd::cell::CellConfig config;
  config.name = cell;
  config.inputs = {"CLK", "D"};
  config.clocks = {"CLK"};
  config.outputs = {{"Q", "IQ"}};
  config.nextstate_type = {{"D", "data"}};
  config.state = {"ff", "IQ", "IQN", {{"clocked_on", "CLK"}, {"next_state", "D"}}};
  dd::cell::check_units(data, shipped.header, cell);
  bool whole = true;
  dd::liberty::Cell written = dd::cell::nldm_cell(data, config, shipped.header, {}, &whole);
  dd::liberty::WriteOptions options;
  options.library_name = cell + "_nldm_tt";
  fs::create_directories(folder);
  dd::liberty::write_library_file(folder / (cell + ".lib"), shipped.header, written, options);
}

// The gate's folders under build/test, with the fixture's data and, when asked, its library, which the
// signoff configuration then lists
struct GateFolder {
  fs::path root;
  GateOptions options;

  explicit GateFolder(bool with_library) {
    std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    root = fs::path("build") / "test" / ("gate_" + std::to_string(::getpid()) + "_" + test);
    fs::remove_all(root);
    fs::create_directories(root / "data/tt");
    fs::create_directories(root / "signoff");
    fs::copy_file(fixture / "data/tt" / (cell + ".json"), root / "data/tt" / (cell + ".json"));
    if (with_library) write_library(root / "lib/tt");
    std::ofstream(root / "signoff/nldm.limits.toml") << "[limits]\narc_error_pct = 5\narc_error_ps = 2\n";
    std::ofstream(root / "signoff/nldm.toml") << "[library]\ncells = [" << (with_library ? "\"" + cell + "\"" : "")
                                              << "]\n";
    std::ofstream(root / "pending") << "";

    options.cells = {cell};
    options.pending = root / "pending";
    options.data_dir = root / "data";
    options.lib_dir = root / "lib";
    options.signoff_dir = root / "signoff";
    options.report = root / "report";
  }
  ~GateFolder() { fs::remove_all(root); }

  json report() const {
    std::ifstream in(root / "report/nldm-tt.json");
    return json::parse(in);
  }
};

// two edges, delay and slew, each at 16 grid points, 3 drawn points, 2 centres and 1 probe
constexpr int samples_per_arc = 2 * 2 * (16 + 3 + 2 + 1);

// The fixture's data with one change, written into the gate's folder
void edit_data(const GateFolder& folder, const std::function<void(json&)>& change) {
  fs::path file = folder.root / "data/tt" / (cell + ".json");
  json data = json::parse(dd::read_text(file));
  change(data.at("arcs")[0]);
  std::ofstream(file) << data.dump(1) << "\n";
}

}  // namespace

TEST(GateRun, WrittenLibraryPasses) {
  GateFolder folder(true);
  EXPECT_EQ(run_gate(folder.options), 0);
  json report = folder.report();
  ASSERT_EQ(report.at("arcs").size(), 1u);
  const json& arc = report.at("arcs")[0];
  EXPECT_EQ(arc.at("key"), "left-out:nldm/tt/gate_fixture_cell/CLK-Q/rising_edge");
  EXPECT_TRUE(arc.at("written").get<bool>());
  EXPECT_FALSE(arc.at("miss").get<bool>());
  EXPECT_EQ(arc.at("samples"), samples_per_arc);
  EXPECT_TRUE(report.at("failures").empty()) << report.at("failures").dump(1);
}

TEST(GateRun, LibraryValuePastTheBoundIsOneUnlistedMiss) {
  GateFolder folder(true);
  fs::path lib = folder.root / "lib/tt" / (cell + ".lib");
  dd::liberty::WrittenLibrary library = dd::liberty::read_written(lib);
  ASSERT_EQ(library.cells.size(), 1u);
  dd::liberty::Cell moved = library.cells[0];
  ASSERT_EQ(moved.pins.back().name, "Q");
  auto& cell_fall = moved.pins.back().timing.at(0).tables.at("cell_fall");
  ASSERT_DOUBLE_EQ(cell_fall.values[2][1], 0.14133);
  cell_fall.values[2][1] *= 1.2;
  dd::liberty::WriteOptions write;
  write.library_name = library.header.library_name;
  dd::liberty::write_library_file(lib, library.header, moved, write);

  EXPECT_EQ(run_gate(folder.options), 1);
  json report = folder.report();
  ASSERT_EQ(report.at("failures").size(), 1u);
  std::string failure = report.at("failures")[0];
  EXPECT_EQ(failure.rfind("unlisted miss: left-out:nldm/tt/gate_fixture_cell/CLK-Q/rising_edge worst 20.0 %", 0), 0u) << failure;
  EXPECT_NE(failure.find("delay fall at 0.25 ns, 0.008 pF (grid: model 169.60 ps, ngspice 141.33 ps)"),
            std::string::npos)
      << failure;
  EXPECT_EQ(report.at("arcs")[0].at("misses"), 1);
}

TEST(GateRun, WithoutLibraryDataTablesPass) {
  GateFolder folder(false);
  EXPECT_EQ(run_gate(folder.options), 0);
  json report = folder.report();
  ASSERT_EQ(report.at("arcs").size(), 1u);
  EXPECT_FALSE(report.at("arcs")[0].at("written").get<bool>());
  EXPECT_FALSE(report.at("arcs")[0].at("miss").get<bool>());
  EXPECT_EQ(report.at("arcs")[0].at("samples"), samples_per_arc);
  EXPECT_TRUE(report.at("failures").empty()) << report.at("failures").dump(1);
}

TEST(GateRun, MissingDataFileFails) {
  GateFolder folder(true);
  fs::remove(folder.root / "data/tt" / (cell + ".json"));
  EXPECT_THROW(run_gate(folder.options), dd::Error);
}

TEST(GateRun, EmptyCellListFails) {
  GateFolder folder(true);
  folder.options.cells.clear();
  EXPECT_THROW(run_gate(folder.options), dd::Error);
}

TEST(GateRun, RowPointThatWasNotSimulatedFails) {
  GateFolder folder(false);
  std::ofstream(folder.root / "pending") << "left-out:nldm/tt/gate_fixture_cell/CLK-Q/rising_edge  worst 20.0 % at 0.3 ns, 0.05 pF\n";
  EXPECT_GE(run_gate(folder.options), 1);
  bool named = false;
  json report = folder.report();
  for (const auto& failure : report.at("failures"))
    named = named || failure.get<std::string>().find("0.3 ns, 0.05 pF of pending line 1 has not been simulated") !=
                         std::string::npos;
  EXPECT_TRUE(named) << report.at("failures").dump(1);
}

// A probe point off the centre of its cell is judged like any other point off the grid.
TEST(GateRun, ProbePointPastTheBoundIsAMiss) {
  GateFolder folder(false);
  edit_data(folder, [](json& arc) { arc.at("probes")[0].at("rise").at("slew") = 0.9 * 8.2197e-11; });
  EXPECT_EQ(run_gate(folder.options), 1);
  json report = folder.report();
  ASSERT_EQ(report.at("failures").size(), 1u);
  std::string failure = report.at("failures")[0];
  EXPECT_NE(failure.find("slew rise at 0.1 ns, 0.012 pF (probe:"), std::string::npos) << failure;
}

TEST(GateRun, DataWithoutItsProbeListFails) {
  GateFolder folder(false);
  edit_data(folder, [](json& arc) { arc.erase("probes"); });
  EXPECT_THROW(run_gate(folder.options), dd::Error);
}

// A named case is judged with the arc and printed on a line of its own
TEST(GateRun, NamedCaseIsPrintedOnItsOwn) {
  GateFolder folder(false);
  edit_data(folder, [](json& arc) {
    json point = arc.at("probes")[0];
    point["source"] = "case first-load-interval";
    point.at("fall").at("delay") = 1.2 * 1.4335e-10;
    arc.at("validation").push_back(point);
  });
  ::testing::internal::CaptureStdout();
  int failures = run_gate(folder.options);
  std::string printed = ::testing::internal::GetCapturedStdout();
  EXPECT_EQ(failures, 1);
  size_t line = printed.find("  case first-load-interval");
  ASSERT_NE(line, std::string::npos) << printed;
  EXPECT_EQ(printed.substr(line, printed.find('\n', line) - line).find("MISS"), 45u) << printed;
  EXPECT_EQ(folder.report().at("arcs")[0].at("samples"), samples_per_arc + 4);
}
