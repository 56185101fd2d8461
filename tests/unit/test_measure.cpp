#include <gtest/gtest.h>

#include "common/error.h"
#include "measure/waveform.h"

using namespace dd::measure;

namespace {

// input rises 0 to 1.2 V from 100 ps to 200 ps; output falls 1.2 V to `floor` from 150 ps to 350 ps
Waveform input_ramp() { return {{0, 100e-12, 200e-12, 1e-9}, {0, 0, 1.2, 1.2}}; }

Waveform output_fall(double floor) {
  return {{0, 150e-12, 350e-12, 1e-9}, {1.2, 1.2, floor, floor}};
}

dd::liberty::Header header_with_derate(double derate) {
  dd::liberty::Header header;
  header.input_threshold_pct_rise = header.input_threshold_pct_fall = 50;
  header.output_threshold_pct_rise = header.output_threshold_pct_fall = 50;
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 20;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 80;
  header.slew_derate_from_library = derate;
  return header;
}

}  // namespace

TEST(Measure, CrossingInterpolatesBetweenPoints) {
  // 0.3 V on a line from (100 ps, 0) to (200 ps, 1.2 V): 100 + 0.3 / 1.2 * 100 = 125 ps
  EXPECT_NEAR(crossing(input_ramp(), 0.3, Edge::rise, 0, 1, "ramp"), 125e-12, 1e-18);
}

TEST(Measure, DelayAndSlewOfPiecewiseLinearEdges) {
  Thresholds thresholds = Thresholds::from_header(header_with_derate(1.0));
  ArcTiming timing = arc_timing(input_ramp(), Edge::rise, 1, output_fall(0.0), Edge::fall, 1.2, thresholds, "pwl");
  // input at 0.6 V: 150 ps. output at 0.6 V: 150 + 0.5 * 200 = 250 ps. delay 100 ps
  EXPECT_NEAR(timing.delay, 100e-12, 1e-18);
  // output at 0.96 V: 150 + 0.2 * 200 = 190 ps; at 0.24 V: 150 + 0.8 * 200 = 310 ps. slew 120 ps
  EXPECT_NEAR(timing.slew, 120e-12, 1e-18);
  EXPECT_NEAR(timing.input_start, 101e-12, 1e-18);  // 1 % of the swing
}

TEST(Measure, DerateHalfDoublesSlew) {
  Thresholds thresholds = Thresholds::from_header(header_with_derate(0.5));
  ArcTiming timing = arc_timing(input_ramp(), Edge::rise, 1, output_fall(0.0), Edge::fall, 1.2, thresholds, "pwl");
  // 120 ps between thresholds divided by 0.5
  EXPECT_NEAR(timing.slew, 240e-12, 1e-18);
  EXPECT_NEAR(timing.delay, 100e-12, 1e-18);
  // a 100 ps table transition drives 50 ps between 20 % and 80 %, so 50 / 0.6 = 83.33 ps rail to rail
  EXPECT_NEAR(thresholds.full_ramp(100e-12, Edge::rise), 83.3333333e-12, 1e-19);
}

TEST(Measure, OutputThatNeverReachesThresholdFails) {
  Thresholds thresholds = Thresholds::from_header(header_with_derate(1.0));
  EXPECT_THROW(arc_timing(input_ramp(), Edge::rise, 1, output_fall(0.7), Edge::fall, 1.2, thresholds, "stuck"),
               dd::Error);
}

TEST(Measure, OutputStoppingJustShortOfSlewThresholdFails) {
  Thresholds thresholds = Thresholds::from_header(header_with_derate(1.0));
  // the lower slew threshold is 0.24 V; the output settles at 0.2401 V
  EXPECT_THROW(arc_timing(input_ramp(), Edge::rise, 1, output_fall(0.2401), Edge::fall, 1.2, thresholds, "short"),
               dd::Error);
  // and one just past it passes
  EXPECT_NO_THROW(arc_timing(input_ramp(), Edge::rise, 1, output_fall(0.2399), Edge::fall, 1.2, thresholds, "past"));
}

TEST(Measure, MissingOccurrenceFailsWithName) {
  try {
    crossing(input_ramp(), 0.6, Edge::rise, 0, 2, "CLK of sg13g2_dfrbp_1");
    FAIL() << "a second rising edge was found";
  } catch (const dd::Error& error) {
    EXPECT_NE(std::string(error.what()).find("CLK of sg13g2_dfrbp_1"), std::string::npos);
  }
}

TEST(Measure, ChargeOverSwing) {
  // 2 uA for 1 ns is 2 fC; over 1.2 V that is 1.6667 fF
  Waveform current{{0, 1e-9, 2e-9, 3e-9}, {2e-6, 2e-6, 0, 0}};
  // trapezoids: 2 fC in the first ns, 1 fC falling to zero in the second
  EXPECT_NEAR(charge_capacitance(current, 0, 3e-9, 1.2), 3e-15 / 1.2, 1e-21);
  EXPECT_THROW(charge_capacitance(current, 0, 4e-9, 1.2), dd::Error);
  EXPECT_THROW(charge_capacitance(current, 1e-9, 1e-9, 1.2), dd::Error);
}

TEST(Measure, GarbledDerateFails) {
  EXPECT_THROW(Thresholds::from_header(header_with_derate(0.0)), dd::Error);
  dd::liberty::Header swapped = header_with_derate(1.0);
  swapped.slew_lower_threshold_pct_rise = 80;
  swapped.slew_upper_threshold_pct_rise = 20;
  EXPECT_THROW(Thresholds::from_header(swapped), dd::Error);
}
