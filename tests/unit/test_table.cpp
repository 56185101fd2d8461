#include <gtest/gtest.h>

#include <vector>

#include "common/error.h"
#include "model/table.h"

namespace {

using dd::model::bilinear;

// v = x1*x2 + 3*x1 + 7*x2 on the grid, plus 50 at the far corner (4, 40) so that no plane fits
const std::vector<double> index_1 = {1, 2, 4};
const std::vector<double> index_2 = {10, 20, 40};
const std::vector<std::vector<double>> values = {
    {83, 163, 323},   // x1 = 1: 10+3+70, 20+3+140, 40+3+280
    {96, 186, 366},   // x1 = 2: 20+6+70, 40+6+140, 80+6+280
    {122, 232, 502},  // x1 = 4: 40+12+70, 80+12+140, 160+12+280+50
};

// LOOKUP

TEST(Table, ExactAtEveryGridPoint) {
  for (size_t i = 0; i < index_1.size(); ++i)
    for (size_t j = 0; j < index_2.size(); ++j)
      EXPECT_DOUBLE_EQ(bilinear(index_1, index_2, values, index_1[i], index_2[j]), values[i][j])
          << "at " << index_1[i] << ", " << index_2[j];
}

TEST(Table, InsideFirstInterval) {
  // t1 = (1.25-1)/1 = 0.25, t2 = (12.5-10)/10 = 0.25
  // 0.5625*83 + 0.1875*96 + 0.1875*163 + 0.0625*186 = 46.6875 + 18 + 30.5625 + 11.625 = 106.875
  EXPECT_DOUBLE_EQ(bilinear(index_1, index_2, values, 1.25, 12.5), 106.875);
}

TEST(Table, InsideLastInterval) {
  // t1 = (3-2)/2 = 0.5, t2 = (25-20)/20 = 0.25
  // 0.375*186 + 0.375*232 + 0.125*366 + 0.125*502 = 69.75 + 87 + 45.75 + 62.75 = 265.25
  EXPECT_DOUBLE_EQ(bilinear(index_1, index_2, values, 3, 25), 265.25);
}

TEST(Table, ExtrapolatesBeyondLastIndex) {
  // last intervals: t1 = (5-2)/2 = 1.5, t2 = (50-20)/20 = 1.5
  // weights (-0.5)(-0.5) = 0.25, 1.5*(-0.5) = -0.75, (-0.5)*1.5 = -0.75, 1.5*1.5 = 2.25
  // 0.25*186 - 0.75*232 - 0.75*366 + 2.25*502 = 46.5 - 174 - 274.5 + 1129.5 = 727.5
  EXPECT_DOUBLE_EQ(bilinear(index_1, index_2, values, 5, 50), 727.5);
}

TEST(Table, ExtrapolatesBelowFirstIndex) {
  // first interval of index_1: t1 = (0.5-1)/1 = -0.5; last of index_2: t2 = (30-20)/20 = 0.5
  // 0.75*163 - 0.25*186 + 0.75*323 - 0.25*366 = 122.25 - 46.5 + 242.25 - 91.5 = 226.5
  EXPECT_DOUBLE_EQ(bilinear(index_1, index_2, values, 0.5, 30), 226.5);
}

TEST(Table, TwoPointsPerAxisAreEnough) {
  // midpoint of a 2x2 table is the mean of its corners: (1 + 2 + 3 + 6) / 4 = 3
  EXPECT_DOUBLE_EQ(bilinear({0, 1}, {0, 1}, {{1, 2}, {3, 6}}, 0.5, 0.5), 3);
}

// MALFORMED TABLES

TEST(Table, EmptyTableThrows) { EXPECT_THROW(bilinear({}, {}, {}, 0, 0), dd::Error); }

TEST(Table, OnePointOnAnAxisThrows) {
  EXPECT_THROW(bilinear({1}, {10, 20}, {{1, 2}}, 1, 15), dd::Error);
  EXPECT_THROW(bilinear({1, 2}, {10}, {{1}, {2}}, 1.5, 10), dd::Error);
}

TEST(Table, MissingRowThrows) {
  EXPECT_THROW(bilinear(index_1, index_2, {values[0], values[1]}, 1.5, 15), dd::Error);
}

TEST(Table, ShortRowThrows) {
  auto short_row = values;
  short_row[2].pop_back();
  EXPECT_THROW(bilinear(index_1, index_2, short_row, 1.5, 15), dd::Error);
}

TEST(Table, RepeatedIndexThrows) {
  EXPECT_THROW(bilinear({1, 2, 2}, index_2, values, 1.5, 15), dd::Error);
  EXPECT_THROW(bilinear(index_1, {10, 10, 40}, values, 1.5, 15), dd::Error);
}

TEST(Table, DecreasingIndexThrows) { EXPECT_THROW(bilinear({1, 4, 2}, index_2, values, 1.5, 15), dd::Error); }

TEST(Table, BarelyIncreasingIndexIsAccepted) {
  EXPECT_NO_THROW(bilinear({1, 2, 2.000001}, index_2, values, 1.5, 15));
}

}  // namespace
