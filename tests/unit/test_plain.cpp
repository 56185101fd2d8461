#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "common/error.h"
#include "helpers.h"
#include "spice/plain.h"
#include "spice/sweep_files.h"

using dd::test::contains;
namespace spice = dd::spice;

namespace {

const char* cases = "tests/cases/compare";

spice::Point arc_point(const std::string& label) {
  spice::Point point;
  point.label = label;
  point.request = {{"measures", {{{"name", "Q.rise"}, {"kind", "arc"}}}}};
  return point;
}

// One source of figures that gives the k-th result of a list
spice::FigureSource listed(const std::vector<spice::Result>& results) {
  return [results](size_t k) { return results.at(k); };
}

spice::Result figures(double delay, double slew) { return {{"Q.rise.delay", delay}, {"Q.rise.slew", slew}}; }

std::vector<spice::Point> case_points() {
  return {arc_point("first point"), arc_point("second point")};
}

}  // namespace

// LIMITS

TEST(Compare, FigureJustPastItsLimitIsApart) {
  std::vector<spice::Point> points = {arc_point("only")};
  auto reference = listed({figures(100e-12, 20e-12)});
  spice::Agreement agreement{0.005, 0.001};

  for (double delay : {100.0999e-12, 99.9001e-12}) {
    auto within = spice::compare_figures(points, listed({figures(delay, 20e-12)}), reference, agreement);
    EXPECT_TRUE(within.apart.empty()) << delay;
  }
  for (double delay : {100.1001e-12, 99.8999e-12}) {
    auto apart = spice::compare_figures(points, listed({figures(delay, 20e-12)}), reference, agreement);
    ASSERT_EQ(apart.apart.size(), 1u) << delay;
    EXPECT_TRUE(contains(apart.apart[0], "only: Q.rise.delay")) << apart.apart[0];
  }

  // slews have their own limit
  for (double slew : {20.0999e-12, 19.9001e-12}) {
    auto within = spice::compare_figures(points, listed({figures(100e-12, slew)}), reference, agreement);
    EXPECT_TRUE(within.apart.empty()) << slew;
  }
  for (double slew : {20.1001e-12, 19.8999e-12}) {
    auto apart = spice::compare_figures(points, listed({figures(100e-12, slew)}), reference, agreement);
    ASSERT_EQ(apart.apart.size(), 1u) << slew;
    EXPECT_TRUE(contains(apart.apart[0], "only: Q.rise.slew")) << apart.apart[0];
  }
}

TEST(Compare, GapIsRelativeToTheReference) {
  std::vector<spice::Point> points = {arc_point("only")};
  auto comparison = spice::compare_figures(points, listed({figures(101e-12, 19e-12)}),
                                           listed({figures(100e-12, 20e-12)}), {});
  EXPECT_NEAR(comparison.delay.relative, 0.01, 1e-12);
  EXPECT_NEAR(comparison.slew.relative, -0.05, 1e-12);
  EXPECT_EQ(comparison.figures, 2);
}

TEST(Compare, ZeroReferenceIsApart) {
  std::vector<spice::Point> points = {arc_point("only")};
  auto comparison =
      spice::compare_figures(points, listed({figures(1e-12, 20e-12)}), listed({figures(0, 20e-12)}), {});
  EXPECT_EQ(comparison.apart.size(), 1u);
}

// LARGEST GAP

TEST(Compare, LargestGapIsTakenInEitherOrder) {
  std::vector<spice::Point> points = case_points();
  std::vector<spice::Result> reference = {figures(100e-12, 20e-12), figures(100e-12, 20e-12)};
  std::vector<spice::Result> small_first = {figures(100.03e-12, 19.9e-12), figures(99.95e-12, 20.06e-12)};
  std::vector<spice::Result> large_first = {small_first[1], small_first[0]};

  auto one = spice::compare_figures(points, listed(small_first), listed(reference), {});
  EXPECT_NEAR(one.delay.relative, -0.0005, 1e-12);
  EXPECT_EQ(one.delay.where, "second point Q.rise.delay");
  EXPECT_NEAR(one.slew.relative, -0.005, 1e-12);
  EXPECT_EQ(one.slew.where, "first point Q.rise.slew");

  auto other = spice::compare_figures(points, listed(large_first), listed(reference), {});
  EXPECT_NEAR(other.delay.relative, -0.0005, 1e-12);
  EXPECT_EQ(other.delay.where, "first point Q.rise.delay");
  EXPECT_NEAR(other.slew.relative, -0.005, 1e-12);
  EXPECT_EQ(other.slew.where, "second point Q.rise.slew");
}

// UNREAD FIGURES

TEST(Compare, MissingFigureIsUnreadOnEitherSide) {
  std::vector<spice::Point> points = {arc_point("only")};
  spice::Result no_slew = {{"Q.rise.delay", 100e-12}};
  auto candidate = spice::compare_figures(points, listed({no_slew}), listed({figures(100e-12, 20e-12)}), {});
  ASSERT_EQ(candidate.unread.size(), 1u);
  EXPECT_TRUE(contains(candidate.unread[0], "only: Q.rise.slew is missing from the candidate")) << candidate.unread[0];
  EXPECT_EQ(candidate.figures, 1);

  auto reference = spice::compare_figures(points, listed({figures(100e-12, 20e-12)}), listed({no_slew}), {});
  ASSERT_EQ(reference.unread.size(), 1u);
  EXPECT_TRUE(contains(reference.unread[0], "missing from the reference")) << reference.unread[0];
}

TEST(Compare, PrintoutsOfAFolderAreReadAndGarbledOnesNamed) {
  std::vector<spice::Point> points = case_points();
  auto near = spice::measure_printouts(std::string(cases) + "/near", points);
  EXPECT_DOUBLE_EQ(near(0).at("Q.rise.delay"), 1.0009e-10);
  EXPECT_DOUBLE_EQ(near(1).at("Q.rise.slew"), 3.992e-11);

  auto comparison = spice::compare_figures(points, spice::measure_printouts(std::string(cases) + "/garbled", points),
                                           spice::measure_printouts(std::string(cases) + "/reference", points), {});
  ASSERT_EQ(comparison.unread.size(), 1u);
  EXPECT_TRUE(contains(comparison.unread[0], "second point (tests/cases/compare/garbled/point-1.log)"))
      << comparison.unread[0];
  EXPECT_TRUE(contains(comparison.unread[0], "Q.rise.delay failed")) << comparison.unread[0];
  EXPECT_TRUE(contains(comparison.unread[0], "Q.rise.slew is missing")) << comparison.unread[0];

  auto absent = spice::measure_printouts(std::string(cases) + "/absent", points);
  std::string message = dd::test::error_of([&] { absent(0); });
  EXPECT_TRUE(contains(message, "first point (tests/cases/compare/absent/point-0.log)")) << message;
}

// The results files hold the figures in the format that `drivedelay sweep` writes, with the digests of
// the two points of points.json
TEST(Compare, ResultsFileNeedsOneResultAPoint) {
  std::string points_file = std::string(cases) + "/points.json";
  std::vector<spice::Point> points = spice::read_points(points_file);
  auto results = spice::sweep_results(std::string(cases) + "/results.json", points, points_file);
  EXPECT_DOUBLE_EQ(results(1).at("Q.rise.delay"), 1.9996e-10);

  std::string message =
      dd::test::error_of([&] { spice::sweep_results(std::string(cases) + "/one_result.json", points, points_file); });
  EXPECT_TRUE(contains(message, "one_result.json holds 1 results for the 2 points of tests/cases/compare/points.json"))
      << message;
  message = dd::test::error_of([&] { spice::sweep_results(std::string(cases) + "/cut_short.json", points, points_file); });
  EXPECT_TRUE(contains(message, "cut_short.json")) << message;
  message =
      dd::test::error_of([&] { spice::sweep_results(std::string(cases) + "/garbled_results.json", points, points_file); });
  EXPECT_TRUE(contains(message, "tests/cases/compare/garbled_results.json, entry 1 (second point)")) << message;

  // results of the two points in the other order belong to neither
  std::vector<spice::Point> swapped{points[1], points[0]};
  message = dd::test::error_of([&] { spice::sweep_results(std::string(cases) + "/results.json", swapped, points_file); });
  EXPECT_TRUE(contains(message, "entry 0 (second point)")) << message;
}
