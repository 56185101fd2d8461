#include <gtest/gtest.h>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "netlist/netlist.h"
#include "spice/sweep.h"
#include "spice_fixture.h"

using namespace dd;

namespace {

spice::SweepOptions options_with(int workers, const std::string& name) {
  spice::SweepOptions options;
  options.workers = workers;
  options.cache_dir.clear();
  options.run_root = "build/test/sweep-" + name + "-" + std::to_string(getpid());
  options.executable = DD_BINARY;
  options.progress = false;
  options.phase = "test " + name;
  return options;
}

cell::DeckSettings settings() { return cell::load_settings("config", "tt"); }

// CLK to Q of sg13g2_dfrbp_1 at one grid point
spice::Point clock_to_q(const cell::DeckSettings& deck, double transition, double load, const std::string& max_step) {
  auto cells = cell::read_cells("config/cells.toml");
  const cell::CellConfig& dff = cell::find_cell(cells, "sg13g2_dfrbp_1");
  Kit kit = Kit::from_environment();
  auto subckt = netlist::read_spice_subckt(kit.stdcell_spice(), dff.name);
  std::string text, pins;
  for (const auto& line : subckt.lines) text += line + "\n";
  for (const auto& port : subckt.ports) pins += (pins.empty() ? "" : " ") + cell::node(port);
  auto stimulus = cell::arc_stimulus(dff, dff.arcs.at(0), "Q", {}, deck.stimulus.start);
  spice::Point point = cell::deck_point(deck, dff.name, text, pins, stimulus, "dfrbp_1 CLK to Q " + max_step, transition,
                                        load, "dfrbp_1 CLK to Q");
  point.fixed["MAXSTEP"] = max_step;
  return point;
}

}  // namespace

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
  auto one = spice::run_sweep(points, options_with(1, "one"));
  auto three = spice::run_sweep(points, options_with(3, "three"));
  ASSERT_EQ(one.size(), points.size());
  for (size_t k = 0; k < points.size(); ++k) EXPECT_EQ(one[k], three[k]) << "point " << k;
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
    spice::run_sweep({point}, options_with(1, "fail"));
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
  cell::DeckSettings deck = settings();
  std::vector<spice::Point> points;
  for (auto [transition, load] : {std::pair{0.0186, 0.001}, std::pair{2.5074, 0.3}}) {
    points.push_back(clock_to_q(deck, transition, load, "5e-12"));
    points.push_back(clock_to_q(deck, transition, load, "1e-12"));
  }
  auto results = spice::run_sweep(points, options_with(2, "step"));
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
