#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "cell/refine.h"
#include "common/error.h"
#include "model/table.h"

using namespace dd::cell;

namespace {

const std::vector<double> index_1{0, 1, 2, 3};
const std::vector<double> index_2{0, 10, 20, 30};

dd::report::Limits limits() {
  dd::report::Limits l;
  l.pct = 5;
  l.seconds = 2e-12;
  return l;
}

// a table of f on the grid, f in picoseconds
std::vector<std::vector<double>> table(const std::function<double(double, double)>& f) {
  std::vector<std::vector<double>> values;
  for (double x : index_1) {
    values.emplace_back();
    for (double y : index_2) values.back().push_back(f(x, y) * 1e-12);
  }
  return values;
}

double curved_in_1(double x, double y) { return 100 * x * x + 10 * y; }
double curved_in_2(double x, double y) { return 10 * x + y * y; }

// each axis steps h and then 2 h from its first line
const std::vector<double> uneven_1{0, 1, 3, 13};
const std::vector<double> uneven_2{0, 10, 30, 40};

std::vector<std::vector<double>> in_seconds(std::vector<std::vector<double>> picoseconds) {
  for (auto& row : picoseconds)
    for (double& value : row) value *= 1e-12;
  return picoseconds;
}

// h * h / 8 times the curvature of the parabola through values at 0, h and 3 h, for any h
double bow(double first, double second, double third) { return std::fabs(2 * first - 3 * second + third) / 24; }

}  // namespace

TEST(Refine, CurvatureOnTransitionSplitsTransition) {
  // at (0.5, 5) the table gives 50 + 50 = 100 ps where f is 25 + 50 = 75 ps
  Tables tables{{"Q.rise.delay", table(curved_in_1)}};
  auto split = cell_split(index_1, index_2, tables, {0.5, 5}, {{"Q.rise.delay", 75e-12}}, limits(), 0.8);
  EXPECT_EQ(split, std::make_pair(0.5, 0.0));
}

TEST(Refine, CurvatureOnLoadSplitsLoad) {
  // at (0.5, 5): 5 + 50 = 55 ps from the table, 5 + 25 = 30 ps in f
  Tables tables{{"Q.rise.delay", table(curved_in_2)}};
  auto split = cell_split(index_1, index_2, tables, {0.5, 5}, {{"Q.rise.delay", 30e-12}}, limits(), 0.8);
  EXPECT_EQ(split, std::make_pair(0.0, 5.0));
}

TEST(Refine, WorstFigureDecidesInEitherOrder) {
  // delay curved in transition misses by 25 ps, slew curved in load by 2.5 ps
  Tables tables{{"Q.rise.delay", table(curved_in_1)},
                {"Q.rise.slew", table([](double x, double y) { return 10 * x + 0.1 * y * y + 100; })}};
  std::map<std::string, double> simulated{{"Q.rise.delay", 75e-12}, {"Q.rise.slew", 102.5e-12}};
  EXPECT_EQ(cell_split(index_1, index_2, tables, {0.5, 5}, simulated, limits(), 0.8), std::make_pair(0.5, 0.0));
  // now the slew, curved in load, misses by 50 ps and the delay by 25 ps: 55 ps from the table, 5 ps simulated
  tables["Q.rise.slew"] = table(curved_in_2);
  simulated["Q.rise.slew"] = 5e-12;
  EXPECT_EQ(cell_split(index_1, index_2, tables, {0.5, 5}, simulated, limits(), 0.8), std::make_pair(0.0, 5.0));
}

TEST(Refine, JustPastTheShareOfTheBound) {
  // a plane, so the table gives exactly 110 ps at (0.5, 5); the bound there is 5 % of the simulated value
  Tables tables{{"Q.fall.delay", table([](double x, double y) { return 100 + 10 * x + y; })}};
  double past = 110e-12 / (1 - 0.05 * 0.81);   // missing by 0.81 of its bound
  double short_of = 110e-12 / (1 - 0.05 * 0.79);
  EXPECT_NE(cell_split(index_1, index_2, tables, {0.5, 5}, {{"Q.fall.delay", past}}, limits(), 0.8),
            std::make_pair(0.0, 0.0));
  EXPECT_EQ(cell_split(index_1, index_2, tables, {0.5, 5}, {{"Q.fall.delay", short_of}}, limits(), 0.8),
            std::make_pair(0.0, 0.0));
}

TEST(Refine, MidpointsRoundToFourDigits) {
  EXPECT_DOUBLE_EQ(rounded_midpoint(0.001, 0.0234), 0.0122);
  EXPECT_DOUBLE_EQ(rounded_midpoint(0.0186, 0.0966), 0.0576);
  EXPECT_EQ(rounded_midpoint(1.0, 1.00001), 0.0);
}

TEST(Refine, GarbledInputFails) {
  Tables tables{{"Q.rise.delay", table(curved_in_1)}};
  EXPECT_THROW(cell_split(index_1, index_2, tables, {3.5, 5}, {{"Q.rise.delay", 75e-12}}, limits(), 0.8), dd::Error);
  EXPECT_THROW(cell_split(index_1, index_2, tables, {0.5, 5}, {{"Q.fall.delay", 75e-12}}, limits(), 0.8), dd::Error);
  EXPECT_THROW(cell_split({0, 1}, index_2, tables, {0.5, 5}, {{"Q.rise.delay", 75e-12}}, limits(), 0.8), dd::Error);
}

TEST(Refine, AddedPointKeepsShippedPointsExact) {
  // the shipped load axis with 0.0122 added, and values whose corners all differ: v = 1000 * t * c + 3 t + 50 c + 7
  std::vector<double> transitions{0.0186, 0.0966, 0.174};
  std::vector<double> loads{0.001, 0.0122, 0.0234, 0.039};
  std::vector<std::vector<double>> values;
  for (double t : transitions) {
    values.emplace_back();
    for (double c : loads) values.back().push_back(1000 * t * c + 3 * t + 50 * c + 7);
  }
  values[2][3] += 1;  // one corner off the surface
  for (size_t i = 0; i < transitions.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j)
      EXPECT_DOUBLE_EQ(dd::model::bilinear(transitions, loads, values, transitions[i], loads[j]), values[i][j]);
  // away from the lifted corner the surface is bilinear, so interpolation gives it exactly:
  //   1000 * 0.05 * 0.02 + 3 * 0.05 + 50 * 0.02 + 7 = 1 + 0.15 + 1 + 7 = 9.15
  EXPECT_NEAR(dd::model::bilinear(transitions, loads, values, 0.05, 0.02), 9.15, 1e-9);
  // in the last interval of both axes the lifted corner adds its weight to the surface:
  //   surface 1000 * 0.15 * 0.03 + 3 * 0.15 + 50 * 0.03 + 7 = 4.5 + 0.45 + 1.5 + 7 = 13.45
  //   weight (0.15 - 0.0966) / (0.174 - 0.0966) * (0.03 - 0.0234) / (0.039 - 0.0234) = 0.689922 * 0.423077 = 0.291890
  EXPECT_NEAR(dd::model::bilinear(transitions, loads, values, 0.15, 0.03), 13.741890, 1e-6);
}

// UNEVEN GRIDS

TEST(Refine, UnevenGridSplitsTransitionBentThreeTimesAsMuch) {
  const std::vector<std::vector<double>> t{{100, 105, 139, 120},
                                           {120, 125, 147, 140},
                                           {232, 213, 175, 180},
                                           {360, 365, 375, 380}};
  ASSERT_EQ(bow(t[0][0], t[1][0], t[2][0]), 3.0);
  ASSERT_EQ(bow(t[0][1], t[1][1], t[2][1]), 2.0);
  ASSERT_EQ(bow(t[0][0], t[0][1], t[0][2]), 1.0);
  ASSERT_EQ(bow(t[1][0], t[1][1], t[1][2]), 0.5);

  Tables tables{{"Q.rise.delay", in_seconds(t)}};
  auto split = cell_split(uneven_1, uneven_2, tables, {0.5, 5}, {{"Q.rise.delay", 100e-12}}, limits(), 0.8);
  EXPECT_EQ(split, std::make_pair(0.5, 0.0));
}

TEST(Refine, UnevenGridReadsTheCellsOwnLoadLines) {
  const std::vector<std::vector<double>> t{{80, 88, 128, 112},
                                           {95, 103, 125, 127},
                                           {197, 139, 122, 157},
                                           {275, 283, 299, 307}};
  // the load lines of the cell bend 3 and 0.25 along the transition, the next pair only 0.25 and 0.125
  ASSERT_EQ(bow(t[0][0], t[1][0], t[2][0]), 3.0);
  ASSERT_EQ(bow(t[0][1], t[1][1], t[2][1]), 0.25);
  ASSERT_EQ(bow(t[0][2], t[1][2], t[2][2]), 0.125);
  ASSERT_EQ(bow(t[0][0], t[0][1], t[0][2]), 1.0);
  ASSERT_EQ(bow(t[1][0], t[1][1], t[1][2]), 0.25);

  Tables tables{{"Q.fall.slew", in_seconds(t)}};
  auto split = cell_split(uneven_1, uneven_2, tables, {0.5, 5}, {{"Q.fall.slew", 70e-12}}, limits(), 0.8);
  EXPECT_EQ(split, std::make_pair(0.5, 0.0));
}

TEST(Refine, UnevenGridSplitsBothWhenNeitherBendDoubles) {
  const std::vector<std::vector<double>> t{{60, 64, 84, 76},
                                           {85, 86, 118, 101},
                                           {141, 148, 186, 151},
                                           {385, 389, 397, 401}};
  // the larger bend of each axis is on the cell's far side: 0.75 against 1.25
  ASSERT_EQ(bow(t[0][0], t[1][0], t[2][0]), 0.25);
  ASSERT_EQ(bow(t[0][1], t[1][1], t[2][1]), 0.75);
  ASSERT_EQ(bow(t[0][0], t[0][1], t[0][2]), 0.5);
  ASSERT_EQ(bow(t[1][0], t[1][1], t[1][2]), 1.25);

  Tables tables{{"Q.rise.delay", in_seconds(t)}};
  auto split = cell_split(uneven_1, uneven_2, tables, {0.5, 5}, {{"Q.rise.delay", 60e-12}}, limits(), 0.8);
  EXPECT_EQ(split, std::make_pair(0.5, 5.0));
}

// PREDICTED WORST POINT

namespace {

// Curved in load only, with corners that all differ: the first load interval's centre passes at 0.62
// of the bound, while the error over the bound peaks near its small end, where the figure is small
double bent_in_load(double x, double y) { return 40 + 30 * x + 81.6 * y - 0.56 * y * y + 2 * x * y; }
// Curved in both axes
double bent_in_both(double x, double y) { return 40 + 300 * x - 20 * x * x + 81.6 * y - 0.56 * y * y + 2 * x * y; }

// The largest error over the bound of the table against f at the prediction's lattice of a cell
std::pair<TablePoint, double> worst_by_search(const std::function<double(double, double)>& f, size_t i, size_t j,
                                              int steps) {
  auto values = table(f);
  std::pair<TablePoint, double> worst{{}, 0};
  for (int p = 1; p < steps; ++p)
    for (int q = 1; q < steps; ++q) {
      if (2 * p == steps && 2 * q == steps) continue;
      TablePoint point{rounded_inside(index_1[i], index_1[i + 1], double(p) / steps),
                       rounded_inside(index_2[j], index_2[j + 1], double(q) / steps)};
      double simulated = f(point.transition, point.load) * 1e-12;
      double ratio = std::fabs(dd::model::bilinear(index_1, index_2, values, point.transition, point.load) - simulated) /
                     std::max(0.05 * simulated, 2e-12);
      if (ratio > worst.second) worst = {point, ratio};
    }
  return worst;
}

}  // namespace

TEST(Refine, PredictionFindsTheWorstPointOfACellWhoseCentrePasses) {
  Tables tables{{"Q.rise.slew", table(bent_in_load)}};
  std::map<std::string, double> centre{{"Q.rise.slew", bent_in_load(0.5, 5) * 1e-12}};
  ASSERT_EQ(cell_split(index_1, index_2, tables, {0.5, 5}, centre, limits(), 0.8), std::make_pair(0.0, 0.0));

  CellPrediction prediction = predicted_worst(index_1, index_2, tables, {0.5, 5}, centre, limits(), 16);
  auto searched = worst_by_search(bent_in_load, 0, 0, 16);
  std::printf("predicted %.4f of the bound at %.4g, %.4g; searched %.4f at %.4g, %.4g\n", prediction.ratio,
              prediction.point.transition, prediction.point.load, searched.second, searched.first.transition,
              searched.first.load);
  EXPECT_EQ(prediction.figure, "Q.rise.slew");
  EXPECT_NEAR(prediction.ratio, searched.second, 1e-9);
  EXPECT_DOUBLE_EQ(prediction.point.transition, searched.first.transition);
  EXPECT_DOUBLE_EQ(prediction.point.load, searched.first.load);
  EXPECT_GT(prediction.ratio, 0.8);
  EXPECT_LT(prediction.point.load, 5);

  // the simulated worst point then splits the load interval
  std::map<std::string, double> at_probe{{"Q.rise.slew", bent_in_load(prediction.point.transition, prediction.point.load) * 1e-12}};
  EXPECT_EQ(cell_split(index_1, index_2, tables, prediction.point, at_probe, limits(), 0.8), std::make_pair(0.0, 5.0));
}

TEST(Refine, PredictionInTheLastIntervalOfBothAxes) {
  Tables tables{{"Q.fall.delay", table(bent_in_both)}};
  TablePoint centre{2.5, 25};
  std::map<std::string, double> simulated{{"Q.fall.delay", bent_in_both(2.5, 25) * 1e-12}};
  CellPrediction prediction = predicted_worst(index_1, index_2, tables, centre, simulated, limits(), 8);
  auto searched = worst_by_search(bent_in_both, 2, 2, 8);
  EXPECT_NEAR(prediction.ratio, searched.second, 1e-9);
  EXPECT_DOUBLE_EQ(prediction.point.transition, searched.first.transition);
  EXPECT_DOUBLE_EQ(prediction.point.load, searched.first.load);
  EXPECT_GT(prediction.point.transition, 2);
  EXPECT_GT(prediction.point.load, 20);
}

TEST(Refine, PredictionTakesTheWorseFigureInEitherOrder) {
  auto flat = table([](double x, double y) { return 400 + 10 * x + 3 * y; });
  for (auto [bent, plain] : {std::pair{"Q.rise.slew", "Q.rise.delay"}, {"Q.fall.delay", "Q.fall.slew"}}) {
    Tables tables{{bent, table(bent_in_load)}, {plain, flat}};
    std::map<std::string, double> centre{{bent, bent_in_load(0.5, 5) * 1e-12}, {plain, 420e-12}};
    CellPrediction prediction = predicted_worst(index_1, index_2, tables, {0.5, 5}, centre, limits(), 16);
    EXPECT_EQ(prediction.figure, bent);
    EXPECT_NEAR(prediction.ratio, worst_by_search(bent_in_load, 0, 0, 16).second, 1e-9);
  }
}

TEST(Refine, PredictionRefusesGarbledInput) {
  Tables tables{{"Q.rise.slew", table(bent_in_load)}};
  std::map<std::string, double> centre{{"Q.rise.slew", 450e-12}};
  EXPECT_THROW(predicted_worst(index_1, index_2, tables, {0.5, 5}, centre, limits(), 1), dd::Error);
  EXPECT_NO_THROW(predicted_worst(index_1, index_2, tables, {0.5, 5}, centre, limits(), 2));
  EXPECT_THROW(predicted_worst(index_1, index_2, tables, {0.4, 5}, centre, limits(), 16), dd::Error);
  EXPECT_THROW(predicted_worst(index_1, index_2, tables, {3.5, 5}, centre, limits(), 16), dd::Error);
  EXPECT_THROW(predicted_worst(index_1, index_2, tables, {0.5, 5}, {{"Q.fall.slew", 450e-12}}, limits(), 16), dd::Error);
}

// Under the 2 ps floor the bow peaks at the centre, whose figure is known, so the next point is given
TEST(Refine, PredictionLeavesOutTheCentre) {
  auto small = [](double x, double y) { return 5 + 2 * x + 0.3 * y + 0.02 * y * y + 0.1 * x * y; };
  Tables tables{{"Q.fall.slew", table(small)}};
  std::map<std::string, double> centre{{"Q.fall.slew", small(0.5, 5) * 1e-12}};
  CellPrediction prediction = predicted_worst(index_1, index_2, tables, {0.5, 5}, centre, limits(), 4);
  // the table is straight along the transition, so the bow of 0.5 ps lies on the whole middle load line;
  // the first point of it that is not the centre is taken
  EXPECT_NEAR(prediction.ratio, 0.5 / 2, 1e-9);
  EXPECT_DOUBLE_EQ(prediction.point.transition, 0.25);
  EXPECT_DOUBLE_EQ(prediction.point.load, 5);
}
