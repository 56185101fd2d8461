#include <gtest/gtest.h>

#include "cell/side_state.h"
#include "common/error.h"

using namespace dd::cell;

namespace {

// one state's figures at five probes, delays given, slews equal everywhere
std::vector<Figures> state(std::vector<double> delays_ps, double slew_ps = 50) {
  std::vector<Figures> probes;
  for (double delay : delays_ps) probes.push_back({{"Q.fall.delay", delay * 1e-12}, {"Q.fall.slew", slew_ps * 1e-12}});
  return probes;
}

const double band = 0.001;
const double floor_seconds = 0.2e-12;

}  // namespace

TEST(SideState, PicksSlowestInEitherOrder) {
  auto fast = state({100, 200, 300, 400, 250});
  auto slow = state({110, 220, 330, 440, 275});
  SideChoice first = pick_side_states({fast, slow}, band, floor_seconds);
  ASSERT_TRUE(first.single);
  EXPECT_EQ(first.run, std::vector<size_t>{1});
  SideChoice second = pick_side_states({slow, fast}, band, floor_seconds);
  ASSERT_TRUE(second.single);
  EXPECT_EQ(second.run, std::vector<size_t>{0});
}

TEST(SideState, SlowestDiffersBetweenProbesKeepsBoth) {
  auto a = state({100, 200, 330, 400, 250});
  auto b = state({110, 190, 300, 410, 240});
  SideChoice choice = pick_side_states({a, b}, band, floor_seconds);
  EXPECT_FALSE(choice.single);
  EXPECT_EQ(choice.run, (std::vector<size_t>{0, 1}));
  SideChoice swapped = pick_side_states({b, a}, band, floor_seconds);
  EXPECT_FALSE(swapped.single);
  EXPECT_EQ(swapped.run, (std::vector<size_t>{0, 1}));
}

TEST(SideState, LargestSlewAlsoKeepsAState) {
  auto a = state({110, 210, 310, 410, 260}, 50);
  auto b = state({100, 200, 300, 400, 250}, 60);
  SideChoice choice = pick_side_states({a, b}, band, floor_seconds);
  EXPECT_EQ(choice.run, (std::vector<size_t>{0, 1}));
}

TEST(SideState, StatesWithinBandFormOneGroup) {
  // 0.05 % apart at every probe: one group, its first state runs
  auto a = state({100, 200, 300, 400, 250});
  auto b = state({100.05, 200.1, 300.15, 400.2, 250.125});
  SideChoice choice = pick_side_states({a, b}, band, floor_seconds);
  ASSERT_EQ(choice.groups.size(), 1u);
  EXPECT_TRUE(choice.single);
  EXPECT_EQ(choice.run, std::vector<size_t>{0});
}

TEST(SideState, JustPastBandSplitsGroups) {
  // 0.11 % at one probe, above the 0.2 ps floor there
  auto a = state({100, 200, 300, 400, 250});
  auto b = state({100, 200, 300.33, 400, 250});
  SideChoice choice = pick_side_states({a, b}, band, floor_seconds);
  EXPECT_EQ(choice.groups.size(), 2u);
}

TEST(SideState, FloorGroupsFastSlews) {
  // 0.15 ps apart on a 20 ps slew is 0.75 %, but under the 0.2 ps floor
  auto a = state({100, 200, 300, 400, 250}, 20);
  auto b = state({100, 200, 300, 400, 250}, 20.15);
  EXPECT_EQ(pick_side_states({a, b}, band, floor_seconds).groups.size(), 1u);
  auto c = state({100, 200, 300, 400, 250}, 20.25);
  EXPECT_EQ(pick_side_states({a, c}, band, floor_seconds).groups.size(), 2u);
}

TEST(SideState, MissingProbeFails) {
  auto a = state({100, 200, 300, 400, 250});
  auto b = state({100, 200, 300, 400});
  EXPECT_THROW(pick_side_states({a, b}, band, floor_seconds), dd::Error);
  EXPECT_THROW(pick_side_states({}, band, floor_seconds), dd::Error);
}

TEST(SideState, SlowestAtAPointInEitherOrder) {
  Figures a{{"Q.fall.delay", 100e-12}, {"Q.fall.slew", 60e-12}};
  Figures b{{"Q.fall.delay", 120e-12}, {"Q.fall.slew", 40e-12}};
  std::map<std::string, size_t> which;
  Figures ab = slowest({a, b}, &which);
  EXPECT_EQ(ab.at("Q.fall.delay"), 120e-12);
  EXPECT_EQ(ab.at("Q.fall.slew"), 60e-12);
  EXPECT_EQ(which.at("Q.fall.delay"), 1u);
  EXPECT_EQ(which.at("Q.fall.slew"), 0u);
  Figures ba = slowest({b, a}, &which);
  EXPECT_EQ(ba, ab);
  EXPECT_EQ(which.at("Q.fall.delay"), 0u);
  EXPECT_THROW(slowest({a, Figures{{"Q.fall.delay", 1e-12}}}), dd::Error);
}
