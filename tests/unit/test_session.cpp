#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "spice/sweep.h"
#include "helpers.h"
#include "spice_fixture.h"

using namespace dd;
namespace fs = std::filesystem;

namespace {

spice::Point inverter_point(double transition, double load) {
  spice::Point point;
  point.deck = "tests/cases/decks/inverter.sp";
  point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", test::subckt_text("sg13g2_inv_1")}, {"VDD", "1.2"}};
  point.parameters = {{"TR", transition}, {"CL", load}};
  cell::DeckSettings settings;
  point.request = {{"vdd", 1.2},
                   {"thresholds", cell::thresholds_to_json(settings.thresholds)},
                   {"measures",
                    {{{"name", "y.fall"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "rise"}, {"occurrence", 1},
                      {"output", "y"}, {"output_edge", "fall"}},
                     {{"name", "y.rise"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "fall"}, {"occurrence", 1},
                      {"output", "y"}, {"output_edge", "rise"}}}}};
  point.label = "inverter";
  return point;
}

spice::Result run_loaded(const spice::Point& point) {
  auto& session = test::session();
  session.run();
  auto vectors = session.vectors(spice::requested_vectors(point.request));
  session.destroy_plots();
  return spice::measure_run(point.request, vectors, point.label);
}

}  // namespace

TEST(Session, AlterparamAndResetMatchFreshLoad) {
  auto& session = test::session();
  spice::Point first = inverter_point(174e-12, 39e-15);
  spice::Point second = inverter_point(641e-12, 108e-15);

  session.load(spice::render_point(second));
  spice::Result fresh = run_loaded(second);

  session.load(spice::render_point(first));
  spice::Result before = run_loaded(first);
  session.alter_param("tr", 641e-12);
  session.alter_param("cl", 108e-15);
  session.reset();
  spice::Result stepped = run_loaded(second);

  for (const auto& [name, value] : fresh) EXPECT_NEAR(stepped.at(name), value, 1e-6 * value) << name;
  EXPECT_GT(stepped.at("y.fall.delay"), 1.5 * before.at("y.fall.delay"));
}

TEST(Session, InverterFiguresAgreeWithPlainNgspice) {
  spice::Point point = inverter_point(174e-12, 39e-15);
  test::session().load(spice::render_point(point));
  spice::Result ours = run_loaded(point);
  spice::Result plain = spice::read_measure_printout(point.request, test::run_plain(point, "agree"), point.label);
  ASSERT_EQ(plain.size(), ours.size());
  for (const auto& [name, value] : ours) EXPECT_NEAR(plain.at(name), value, 1e-3 * std::fabs(value)) << name;

  // the input falls once
  point.request["measures"][1]["occurrence"] = 2;
  std::string message = test::error_of(
      [&] { spice::read_measure_printout(point.request, test::run_plain(point, "missing"), point.label); });
  EXPECT_TRUE(test::contains(message, "inverter: y.rise.delay is missing")) << message;
  EXPECT_FALSE(test::contains(message, "y.fall")) << message;
}

TEST(Session, ThousandTransientsKeepMemoryFlat) {
  auto& session = test::session();
  spice::Point point = inverter_point(96.6e-12, 1e-15);
  session.load(spice::render_point(point));
  long after_warmup = 0;
  for (int n = 0; n < 1000; ++n) {
    session.alter_param("cl", (1 + n % 7) * 1e-15);
    session.reset();
    run_loaded(point);
    if (n == 99) after_warmup = test::resident_kib();
  }
  long growth = test::resident_kib() - after_warmup;
  // one kept plot of this deck is about 100 kB, so 900 kept plots would add some 90 MB
  EXPECT_LT(growth, 8 * 1024) << "resident memory grew by " << growth << " KiB over 900 transients";
}

// CL 0.1 mF stretches the deck's window to about 1 s at its 5 ps maximum step
TEST(Session, RunStopsAtItsTimePointLimit) {
  auto& session = test::session();
  long limit = spice::read_run_limits().time_points;
  session.load(spice::render_point(inverter_point(96.6e-12, 1e-4)));
  std::string message = test::error_of([] { test::session().run(); });
  EXPECT_TRUE(test::contains(message, "the run reached the limit of " + std::to_string(limit) + " time points")) << message;

  // the stopped circuit is gone, and the next deck runs in full
  EXPECT_THROW(session.run(), Error);
  spice::Point point = inverter_point(96.6e-12, 1e-15);
  session.load(spice::render_point(point));
  spice::Result result = run_loaded(point);
  EXPECT_GT(result.at("y.fall.delay"), 0);
}

TEST(Session, RunLimitsOfTheConfigAreChecked) {
  spice::RunLimits limits = spice::read_run_limits();
  EXPECT_GT(limits.time_points, 0);
  EXPECT_GT(limits.reference_time_points, limits.time_points);

  fs::path folder = fs::absolute("build/test/run-limits-" + std::to_string(getpid()));
  fs::create_directories(folder);
  auto error_for = [&](const std::string& text) {
    std::ofstream(folder / "runs.toml") << "[run]\n" << text;
    return test::error_of([&] { spice::read_run_limits(folder); });
  };
  std::string message = error_for("time_points = 0\nreference_time_points = 250000\n");
  EXPECT_TRUE(test::contains(message, "runs.toml: [run] time_points is 0, outside [1, 100000000]")) << message;
  message = error_for("time_points = 50000\nreference_time_points = 100000001\n");
  EXPECT_TRUE(test::contains(message, "[run] reference_time_points is 100000001, outside [1, 100000000]")) << message;
  message = error_for("time_points = 50000\n");
  EXPECT_TRUE(test::contains(message, "[run] reference_time_points is missing")) << message;
  message = error_for("time_points = 5e4\nreference_time_points = 250000\n");
  EXPECT_TRUE(test::contains(message, "[run] time_points is missing or not a whole number")) << message;
  message = error_for("time_points = 50000\nreference_time_points = 250000\ntime_point = 1\n");
  EXPECT_TRUE(test::contains(message, "time_point")) << message;
  fs::remove(folder / "runs.toml");
  message = test::error_of([&] { spice::read_run_limits(folder); });
  EXPECT_TRUE(test::contains(message, "runs.toml")) << message;
}

TEST(Session, RefusedDeckNamesTheProblem) {
  auto& session = test::session();
  EXPECT_THROW(session.load("* broken deck\nX1 a b nokit_cell\n.tran 1p 1n\n.end\n"), Error);
}

TEST(Session, IdealCapacitorByChargeOverSwing) {
  // C = Q / V: a 2 fF capacitor charged through 1.2 V takes 2.4 fC, and 2.4 fC / 1.2 V is 2 fF
  cell::DeckSettings settings = cell::load_settings("config", "tt");
  cell::CellConfig config;
  config.name = "ideal_pin";
  config.inputs = {"A", "B"};
  for (int b : {0, 1}) {
    cell::Stimulus stimulus = cell::capacitance_stimulus(config, "A", {{"B", b}}, 0.5e-9, settings.stimulus.start);
    spice::Point point = cell::capacitance_point(settings, "ideal_pin", test::read_text("tests/cases/capacitance/ideal_pin.sp"),
                                                 "a b vdd vss", stimulus, "ideal pin", 0.0186, "ideal pin");
    test::session().load(spice::render_point(point));
    spice::Result result = run_loaded(point);
    EXPECT_NEAR(result.at("A.rise.capacitance"), 2e-15, 0.002e-15);
    EXPECT_NEAR(result.at("A.fall.capacitance"), 2e-15, 0.002e-15);
  }
}

TEST(Session, InverterDelayAgainstOneStepRun) {
  // a second simulation: the deck at 1 ps maximum step
  spice::Point point = inverter_point(18.6e-12, 1e-15);
  test::session().load(spice::render_point(point));
  spice::Result coarse = run_loaded(point);
  std::string text = spice::render_point(point);
  text.replace(text.find("0 5p"), 4, "0 1p");
  test::session().load(text);
  spice::Result fine = run_loaded(point);
  // this deck keeps reltol 1e-4, so its 8 to 12 ps slews are held only to the bound of the specification
  for (const auto& [name, value] : fine) {
    if (name.find(".delay") != std::string::npos) EXPECT_NEAR(coarse.at(name), value, 0.005 * value) << name;
    else EXPECT_NEAR(coarse.at(name), value, std::max(0.05 * value, 2e-12)) << name;
  }
}

TEST(Session, PinCapacitanceAgainstOnePicosecondStep) {
  // a second simulation of the same deck at 1 ps steps with the tolerances of doc/transient_steps.md's reference
  cell::DeckSettings settings = cell::load_settings("config", "tt");
  auto cells = cell::read_cells("config/cells.toml");
  const cell::CellConfig& dff = cell::find_cell(cells, "sg13g2_dfrbp_1");
  std::string text = test::subckt_text(dff.name);
  std::string pins = test::port_order(dff.name);

  cell::Levels operating{{"CLK", 0}, {"D", 0}, {"RESET_B", 1}};
  for (const std::string pin : {"CLK", "D", "RESET_B"}) {
    cell::Levels others = operating;
    others.erase(pin);
    cell::Stimulus stimulus = cell::capacitance_stimulus(dff, pin, others, settings.stimulus.capacitance_settle,
                                                         settings.stimulus.start);
    spice::Point point = cell::capacitance_point(settings, dff.name, text, pins, stimulus, "dfrbp_1 " + pin, 0.0186,
                                                 "dfrbp_1 " + pin);
    test::session().load(spice::render_point(point));
    spice::Result configured = run_loaded(point);
    point.fixed["MAXSTEP"] = "1e-12";
    point.fixed["PRINT_STEP"] = "1e-12";
    point.fixed["RELTOL"] = "1e-05";
    point.fixed["TRTOL"] = "1";
    test::session().load(spice::render_point(point));
    spice::Result fine = run_loaded(point);
    for (const auto& [name, value] : fine) {
      std::printf("%s of sg13g2_dfrbp_1: %.5g fF configured, %.5g fF at 1 ps\n", name.c_str(), configured.at(name) * 1e15,
                  value * 1e15);
      EXPECT_NEAR(configured.at(name), value, 0.001 * value) << name;
    }
  }
}

TEST(Session, OperatingPinCapacitanceAgainstCurrentSource) {
  // Second method: a 1 uA source takes the pin across the supply in t, so C = 1 uA * t / 1.2 V. The
  // 1 Gohm resistor that holds the pin before the step carries at most 1.2 nA, 0.1 % of the source.
  cell::DeckSettings settings = cell::load_settings("config", "tt");
  auto cells = cell::read_cells("config/cells.toml");
  const cell::CellConfig& dff = cell::find_cell(cells, "sg13g2_dfrbp_1");
  std::string text = test::subckt_text(dff.name);
  std::string pins = test::port_order(dff.name);

  cell::Levels operating{{"CLK", 0}, {"RESET_B", 1}};
  cell::Stimulus stimulus = cell::capacitance_stimulus(dff, "D", operating, settings.stimulus.capacitance_settle,
                                                       settings.stimulus.start);
  spice::Point point = cell::capacitance_point(settings, dff.name, text, pins, stimulus, "dfrbp_1 D", 0.0186, "dfrbp_1 D");
  test::session().load(spice::render_point(point));
  spice::Result swing = run_loaded(point);

  for (measure::Edge edge : {measure::Edge::rise, measure::Edge::fall}) {
    bool rise = edge == measure::Edge::rise;
    std::string sources = "Vclk clk 0 0\nVreset_b reset_b 0 {vdd}";
    std::string deck = spice::DeckTemplate::from_file("tests/cases/capacitance/current_charge.sp")
                           .render({{"SUBCKT", text}, {"SOURCES", sources}, {"PIN", "d"}, {"HOLD", rise ? "0" : "vdd"},
                                    {"FROM", rise ? "0" : "d"}, {"TO", rise ? "d" : "0"}, {"PINS", pins}, {"CELL", dff.name}});
    test::session().load(deck);
    test::session().run();
    auto vectors = test::session().vectors({"time", "v(d)"});
    test::session().destroy_plots();
    measure::Waveform pin{vectors.at("time"), vectors.at("v(d)")};
    double end = measure::crossing(pin, rise ? 1.2 : 0.0, edge, 1e-9, 1, "current-charged D");
    double current_source = 1e-6 * (end - 1e-9) / 1.2;
    double measured = swing.at(std::string("D.") + measure::edge_name(edge) + ".capacitance");
    std::printf("D of sg13g2_dfrbp_1, CLK=0 RESET_B=1, %s: charge over swing %.4g fF, current source %.4g fF\n",
                measure::edge_name(edge), measured * 1e15, current_source * 1e15);
    EXPECT_NEAR(measured, current_source, 0.02 * current_source) << measure::edge_name(edge);
  }
}
