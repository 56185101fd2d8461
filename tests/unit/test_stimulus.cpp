#include <gtest/gtest.h>

#include "cell/config.h"
#include "cell/stimulus.h"
#include "common/error.h"

using namespace dd::cell;

namespace {

const CellConfig& dff() {
  static std::vector<CellConfig> cells = read_cells("config/cells.toml");
  return find_cell(cells, "sg13g2_dfrbp_1");
}

}  // namespace

TEST(Stimulus, StepsParse) {
  Step step = parse_step("CLK=1 >Q=rise >Q_N=fall", "test");
  EXPECT_EQ(step.changes, (Levels{{"CLK", 1}}));
  ASSERT_EQ(step.outputs.size(), 2u);
  EXPECT_EQ(step.outputs[1].first, "Q_N");
  EXPECT_EQ(step.outputs[1].second, dd::measure::Edge::fall);
  EXPECT_TRUE(parse_step("side", "test").side);
}

TEST(Stimulus, GarbledStepsFail) {
  EXPECT_THROW(parse_step("CLK=2", "test"), dd::Error);
  EXPECT_THROW(parse_step("CLK", "test"), dd::Error);
  EXPECT_THROW(parse_step("CLK=1 CLK=0", "test"), dd::Error);
  EXPECT_THROW(parse_step(">Q=up", "test"), dd::Error);
  EXPECT_THROW(parse_step("side D=1", "test"), dd::Error);
}

TEST(Stimulus, ClockToQCountsEdges) {
  Stimulus stimulus = arc_stimulus(dff(), dff().arcs.at(0), "Q", {}, 0.2e-9);
  ASSERT_EQ(stimulus.measures.size(), 2u);
  // the first rising CLK edge makes Q rise, the second makes it fall
  EXPECT_EQ(stimulus.measures[0]["name"], "Q.rise");
  EXPECT_EQ(stimulus.measures[0]["occurrence"], 1);
  EXPECT_EQ(stimulus.measures[1]["name"], "Q.fall");
  EXPECT_EQ(stimulus.measures[1]["input_edge"], "rise");
  EXPECT_EQ(stimulus.measures[1]["occurrence"], 2);
  // the measured CLK edges take the ramp, every other edge is sharp
  EXPECT_NE(stimulus.sources.find("Vclk clk 0 PWL(0 0 {t3} 0 {t3+ramp_rise} {vdd} {t4} {vdd} {t4+sharp} 0 {t6} 0 "
                                  "{t6+ramp_rise} {vdd})"),
            std::string::npos)
      << stimulus.sources;
  EXPECT_NE(stimulus.times.find(".param t4={t3+ramp_rise+settle}"), std::string::npos) << stimulus.times;
  // both outputs carry the load, as on the sign-off bench
  EXPECT_EQ(stimulus.loads, "CLOAD_q q 0 {cl}\nCLOAD_q_n q_n 0 {cl}");
}

TEST(Stimulus, SideStateFillsFreePins) {
  const ArcConfig& clear = dff().arcs.at(1);
  auto states = side_states(clear.free);
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(state_name(states[2]), "CLK=1 D=0");
  Stimulus stimulus = arc_stimulus(dff(), clear, "Q", states[2], 0.2e-9);
  ASSERT_EQ(stimulus.measures.size(), 1u);
  EXPECT_EQ(stimulus.measures[0]["input_edge"], "fall");
  EXPECT_EQ(stimulus.measures[0]["output_edge"], "fall");
  // D drops to 0 in the side step, the third
  EXPECT_NE(stimulus.sources.find("Vd d 0 PWL(0 {vdd} {t3} {vdd} {t3+sharp} 0)"), std::string::npos) << stimulus.sources;
  EXPECT_THROW(arc_stimulus(dff(), clear, "Q", {{"CLK", 1}}, 0.2e-9), dd::Error);
}

TEST(Stimulus, BadArcsFail) {
  CellConfig cell = dff();
  ArcConfig arc = cell.arcs.at(0);
  arc.steps = {"RESET_B=1", "D=1 >Q=rise"};  // CLK does not move in the measured step
  EXPECT_THROW(arc_stimulus(cell, arc, "Q", {}, 0.2e-9), dd::Error);
  arc.steps = {"RESET_B=1", "D=1", "CLK=1 >Q=rise", "CLK=0", "CLK=1 >Q=rise"};
  EXPECT_THROW(arc_stimulus(cell, arc, "Q", {}, 0.2e-9), dd::Error);
  arc.steps = {"RESET_B=1", "SCE=1", "CLK=1 >Q=rise"};
  EXPECT_THROW(arc_stimulus(cell, arc, "Q", {}, 0.2e-9), dd::Error);
  arc.start = "CLK=0 D=0";
  EXPECT_THROW(arc_stimulus(cell, arc, "Q", {}, 0.2e-9), dd::Error);
}

TEST(Stimulus, CapacitanceTogglesOnePin) {
  Stimulus stimulus = capacitance_stimulus(dff(), "D", {{"CLK", 0}, {"RESET_B", 1}}, 0.5e-9, 0.2e-9);
  ASSERT_EQ(stimulus.measures.size(), 2u);
  EXPECT_EQ(stimulus.measures[0]["current"], "vd#branch");
  EXPECT_EQ(stimulus.loads, "");
}

TEST(Stimulus, LegalSideStatesOfTheLowLatchReset) {
  static std::vector<CellConfig> cells = read_cells("config/cells.toml");
  const CellConfig& latch = find_cell(cells, "sg13g2_dllrq_1");
  const ArcConfig& clear = latch.arcs.at(2);
  ASSERT_EQ(clear.timing_type, "clear");
  auto states = legal_side_states(clear, "dllrq_1 clear");
  ASSERT_EQ(states.size(), 3u);
  for (const auto& state : states) EXPECT_FALSE(state.at("GATE_N") == 0 && state.at("D") == 0) << state_name(state);

  ArcConfig other = clear;
  other.legal = "GATE_N + RESET_B";
  EXPECT_THROW(legal_side_states(other, "test"), dd::Error);
  other.legal = "GATE_N * !GATE_N";
  EXPECT_THROW(legal_side_states(other, "test"), dd::Error);
  other.legal = "GATE_N +";
  EXPECT_THROW(legal_side_states(other, "test"), dd::Error);
  EXPECT_EQ(legal_side_states(latch.arcs.at(0), "test").size(), 1u);
}

TEST(Stimulus, SideStepMovesOnePinAtATimeInOrder) {
  // the latch closes before its data falls, so Q stays high for the reset to clear
  static std::vector<CellConfig> cells = read_cells("config/cells.toml");
  const CellConfig& latch = find_cell(cells, "sg13g2_dllrq_1");
  Stimulus stimulus = arc_stimulus(latch, latch.arcs.at(2), "Q", {{"GATE_N", 1}, {"D", 0}}, 0.2e-9);
  EXPECT_NE(stimulus.sources.find("Vgate_n gate_n 0 PWL(0 0 {t2} 0 {t2+sharp} {vdd})"), std::string::npos)
      << stimulus.sources;
  EXPECT_NE(stimulus.sources.find("Vd d 0 PWL(0 {vdd} {t3} {vdd} {t3+sharp} 0)"), std::string::npos) << stimulus.sources;
  EXPECT_NE(stimulus.sources.find("Vreset_b reset_b 0 PWL(0 0 {t1} 0 {t1+sharp} {vdd} {t4} {vdd} {t4+ramp_fall} 0)"),
            std::string::npos)
      << stimulus.sources;

  // a pin already at its side level takes no slot
  Stimulus open = arc_stimulus(latch, latch.arcs.at(2), "Q", {{"GATE_N", 0}, {"D", 1}}, 0.2e-9);
  EXPECT_NE(open.sources.find("Vreset_b reset_b 0 PWL(0 0 {t1} 0 {t1+sharp} {vdd} {t2} {vdd} {t2+ramp_fall} 0)"),
            std::string::npos)
      << open.sources;
}
