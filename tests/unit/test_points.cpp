#include <gtest/gtest.h>

#include <algorithm>

#include "cell/points.h"
#include "common/error.h"

using namespace dd::cell;

namespace {

const std::vector<double> transitions{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
const std::vector<double> loads{0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};

bool on_grid(double value, const std::vector<double>& index) {
  return std::find(index.begin(), index.end(), value) != index.end();
}

}  // namespace

TEST(Points, UnitDrawUsesTopBits) {
  EXPECT_EQ(unit_draw(0), 0.0);
  EXPECT_EQ(unit_draw(uint64_t{1} << 63), 0.5);
  EXPECT_LT(unit_draw(~uint64_t{0}), 1.0);
}

TEST(Points, ValidationPointsLieOffTheGridInsideIntervals) {
  auto points = validation_points(transitions, loads, 16, 20261220, "sg13g2_dfrbp_1/tt/CLK-Q", 0.15, 4);
  ASSERT_EQ(points.size(), 16u);
  for (const auto& point : points) {
    EXPECT_FALSE(on_grid(point.transition, transitions));
    EXPECT_FALSE(on_grid(point.load, loads));
    EXPECT_GT(point.transition, transitions.front());
    EXPECT_LT(point.transition, transitions.back());
    EXPECT_GT(point.load, loads.front());
    EXPECT_LT(point.load, loads.back());
  }
}

TEST(Points, FirstPointsFillTheLastIntervals) {
  auto points = validation_points(transitions, loads, 16, 7, "arc", 0.15, 4);
  // both axes, transition only, load only, both
  EXPECT_GT(points[0].transition, 1.263);
  EXPECT_GT(points[0].load, 0.18);
  EXPECT_GT(points[1].transition, 1.263);
  EXPECT_GT(points[2].load, 0.18);
  EXPECT_GT(points[3].transition, 1.263);
  EXPECT_GT(points[3].load, 0.18);
}

TEST(Points, SameSeedSamePointsOtherStreamOtherPoints) {
  auto a = validation_points(transitions, loads, 16, 11, "arc", 0.15, 4);
  auto b = validation_points(transitions, loads, 16, 11, "arc", 0.15, 4);
  auto c = validation_points(transitions, loads, 16, 11, "other arc", 0.15, 4);
  auto d = validation_points(transitions, loads, 16, 12, "arc", 0.15, 4);
  for (size_t n = 0; n < a.size(); ++n) {
    EXPECT_EQ(a[n].transition, b[n].transition);
    EXPECT_EQ(a[n].load, b[n].load);
  }
  EXPECT_NE(a[5].transition, c[5].transition);
  EXPECT_NE(a[5].transition, d[5].transition);
}

TEST(Points, MarginKeepsPointsAwayFromGridLines) {
  auto points = validation_points({0, 1}, {0, 10}, 200, 3, "margin", 0.15, 0);
  for (const auto& point : points) {
    EXPECT_GE(point.transition, 0.15);
    EXPECT_LE(point.transition, 0.85);
    EXPECT_GE(point.load, 1.5);
    EXPECT_LE(point.load, 8.5);
  }
}

TEST(Points, GarbledGridOrMarginFails) {
  EXPECT_THROW(validation_points({0.1}, loads, 4, 1, "arc", 0.15, 0), dd::Error);
  EXPECT_THROW(validation_points(transitions, loads, 4, 1, "arc", 0.5, 0), dd::Error);
  EXPECT_THROW(validation_points(transitions, loads, 4, 1, "arc", 0.0, 0), dd::Error);
}

TEST(Points, StreamSeedIsFnv1aOfTheName) {
  EXPECT_EQ(stream_seed(0, "a"), 0xaf63dc4c8601ec8cULL);
  EXPECT_EQ(stream_seed(0, ""), 0xcbf29ce484222325ULL);
  EXPECT_EQ(stream_seed(0xaf63dc4c8601ec8cULL, "a"), 0u);
}

TEST(Points, DrawnValueStaysPut) {
  auto points = validation_points(transitions, loads, 16, 20261220, "sg13g2_dfrbp_1/tt/CLK-Q", 0.15, 4);
  ASSERT_EQ(points.size(), 16u);
  EXPECT_NEAR(points[5].transition, 0.81134949397960221, 1e-15 * 0.81134949397960221);
  EXPECT_NEAR(points[5].load, 0.059657009065317679, 1e-15 * 0.059657009065317679);
}
