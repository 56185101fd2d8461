#include <gtest/gtest.h>

#include "cell/config.h"

#include <cmath>

#include "common/error.h"
#include "report/gate.h"
#include "report/pending.h"

using namespace dd::report;

namespace {

Limits limits() {
  Limits l;
  l.pct = 5;
  l.seconds = 2e-12;
  l.band_pct = 0.1;
  return l;
}

Sample sample(double model_ps, double simulated_ps) {
  return {"delay fall", 0.2, 0.05, model_ps * 1e-12, simulated_ps * 1e-12, "drawn"};
}

const std::string key = "left-out:nldm/tt/sg13g2_dfrbp_1/CLK-Q/rising_edge";

LeftOutArc row(double worst_pct) {
  LeftOutArc arc{"nldm", "tt", "sg13g2_dfrbp_1", "CLK", "Q", "rising_edge", "", worst_pct, {}, 3};
  return arc;
}

}  // namespace

TEST(Gate, FivePercentOnHundredPicoseconds) {
  EXPECT_FALSE(within(105.01e-12, 100e-12, limits()));
  EXPECT_TRUE(within(104.99e-12, 100e-12, limits()));
  EXPECT_FALSE(within(94.99e-12, 100e-12, limits()));
  EXPECT_TRUE(within(95.01e-12, 100e-12, limits()));
}

TEST(Gate, TwoPicosecondsOnTwentyPicoseconds) {
  EXPECT_FALSE(within(22.01e-12, 20e-12, limits()));
  EXPECT_TRUE(within(21.99e-12, 20e-12, limits()));
  EXPECT_FALSE(within(17.99e-12, 20e-12, limits()));
  EXPECT_TRUE(within(18.01e-12, 20e-12, limits()));
}

TEST(Gate, LimitsComeFromTheLockedFile) {
  Limits l = read_limits("signoff/nldm.limits.toml");
  EXPECT_EQ(l.pct, 5);
  EXPECT_DOUBLE_EQ(l.seconds, 2e-12);
  EXPECT_THROW(read_limits("tests/cases/nokit.limits.toml"), dd::Error);
}

TEST(Gate, WorstSampleAndItsFigure) {
  // 6 ps over 100 ps is 1.2 times its 5 ps bound; 2.2 ps over 20 ps is 1.1 times its 2 ps bound
  Verdict verdict = judge_arc(key, {sample(120, 20) /* 100 ps off */, sample(22.2, 20), sample(106, 100)}, limits());
  EXPECT_TRUE(verdict.miss);
  EXPECT_EQ(verdict.misses, 3);
  EXPECT_NEAR(verdict.worst_pct, 500.0, 1e-9);
  Verdict other_order = judge_arc(key, {sample(106, 100), sample(22.2, 20)}, limits());
  EXPECT_NEAR(other_order.worst_pct, 6.0, 1e-9);
  EXPECT_NEAR(other_order.worst_ps, 6.0, 1e-9);
  Verdict reversed = judge_arc(key, {sample(22.2, 20), sample(106, 100)}, limits());
  EXPECT_NEAR(reversed.worst_pct, 6.0, 1e-9);
}

TEST(Gate, EmptyOrGarbledSamplesFail) {
  EXPECT_THROW(judge_arc(key, {}, limits()), dd::Error);
  EXPECT_THROW(judge_arc(key, {sample(NAN, 100)}, limits()), dd::Error);
}

TEST(Gate, UnlistedMissFails) {
  Verdict miss = judge_arc(key, {sample(106, 100)}, limits());
  auto failures = compare_with_pending({miss}, {}, "nldm", "tt", limits());
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("unlisted miss"), std::string::npos);
}

TEST(Gate, ListedMissWithItsFigurePasses) {
  Verdict miss = judge_arc(key, {sample(106, 100)}, limits());
  EXPECT_TRUE(compare_with_pending({miss}, {row(6.0)}, "nldm", "tt", limits()).empty());
  EXPECT_TRUE(compare_with_pending({miss}, {row(6.09)}, "nldm", "tt", limits()).empty());
}

TEST(Gate, ListedMissThatGrewFails) {
  // the row says 6.0 %, the arc now misses by 20 %
  Verdict worse = judge_arc(key, {sample(120, 100)}, limits());
  auto failures = compare_with_pending({worse}, {row(6.0)}, "nldm", "tt", limits());
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("changed miss"), std::string::npos);
  // and just past the 0.1 band
  Verdict near = judge_arc(key, {sample(106.11, 100)}, limits());
  EXPECT_EQ(compare_with_pending({near}, {row(6.0)}, "nldm", "tt", limits()).size(), 1u);
}

TEST(Gate, StaleRowFails) {
  Verdict pass = judge_arc(key, {sample(104, 100)}, limits());
  auto failures = compare_with_pending({pass}, {row(6.0)}, "nldm", "tt", limits());
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("stale row"), std::string::npos);
}

TEST(Gate, RowOfUnmodelledArcIsStale) {
  auto failures = compare_with_pending({}, {row(6.0)}, "nldm", "tt", limits());
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("names no modelled arc"), std::string::npos);
  EXPECT_TRUE(compare_with_pending({}, {row(6.0)}, "gposy", "tt", limits()).empty());
}

TEST(Gate, CellListsMustBeEqual) {
  EXPECT_TRUE(compare_cell_lists({"a", "b"}, {"b", "a"}).empty());
  EXPECT_EQ(compare_cell_lists({"a", "b"}, {"a"}).size(), 1u);
  EXPECT_EQ(compare_cell_lists({"a"}, {"a", "b"}).size(), 1u);
  EXPECT_EQ(compare_cell_lists({"a", "a"}, {"a"}).size(), 1u);
  EXPECT_EQ(signoff_cells("signoff/nldm.toml"), dd::cell::read_ci_sample("config/ci.toml").cells);
  EXPECT_THROW(signoff_cells("tests/cases/nokit.toml"), dd::Error);
}

TEST(Pending, RowsAndLeftOutArcs) {
  auto rows = parse_pending(
      "plan:report  not built yet\n\n"
      "left-out:nldm/tt/sg13g2_dfrbp_1/CLK-Q/rising_edge  worst 6.2 % at 16 points; signoff found at 0.2517 ns, 0.0312 pF\n",
      "pending");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].line, 3);
  auto arcs = left_out_arcs(rows, "pending");
  ASSERT_EQ(arcs.size(), 1u);
  EXPECT_EQ(arcs[0].cell, "sg13g2_dfrbp_1");
  EXPECT_EQ(arcs[0].related, "CLK");
  EXPECT_EQ(arcs[0].output, "Q");
  EXPECT_DOUBLE_EQ(arcs[0].worst_pct, 6.2);
  ASSERT_EQ(arcs[0].points.size(), 1u);
  EXPECT_DOUBLE_EQ(arcs[0].points[0].transition, 0.2517);
  EXPECT_DOUBLE_EQ(arcs[0].points[0].load, 0.0312);
}

TEST(Pending, GarbledRowsFail) {
  EXPECT_THROW(parse_pending("plan:report\n", "pending"), dd::Error);
  EXPECT_THROW(left_out_arcs(parse_pending("left-out:nldm/tt/CLK-Q  worst 6 %\n", "p"), "p"), dd::Error);
  EXPECT_THROW(left_out_arcs(parse_pending("left-out:nldm/tt/c/CLK-Q  misses\n", "p"), "p"), dd::Error);
  EXPECT_THROW(read_pending("tests/cases/nokit_pending"), dd::Error);
}

TEST(Pending, RowsNamingAccuracyChecksAreFound) {
  auto rows = parse_pending(
      "nldm:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/fall  reason\n"
      "nldm:reference  reason\n"
      "plan:gate  reason\n"
      "plan:paths  reason\n"
      "plan:fault:alpha_wrong_sign_accuracy  reason\n"
      "nldm:liberty:sg13g2_dfrbp_1/tt/present  reason\n",
      "p");
  auto found = rows_naming_accuracy_checks(rows);
  ASSERT_EQ(found.size(), 4u);
  EXPECT_EQ(found[3].key, "plan:paths");
}

TEST(Pending, ProjectListNamesNoAccuracyCheck) {
  auto rows = read_pending("signoff/pending");
  EXPECT_FALSE(rows.empty());
  for (const auto& row : rows_naming_accuracy_checks(rows)) ADD_FAILURE() << "signoff/pending:" << row.line << " " << row.key;
}
