#include <gtest/gtest.h>

#include <cmath>

#include "cell/deck_point.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "spice/deck.h"
#include "spice/sweep.h"
#include "spice_fixture.h"

using namespace dd;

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
    spice::Point point = cell::deck_point(settings, "ideal_pin", test::read_text("tests/cases/capacitance/ideal_pin.sp"),
                                          "a b vdd vss", stimulus, "ideal pin", 0.0186, 0.0, "ideal pin");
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
