#include <gtest/gtest.h>

#include "common/error.h"
#include "spice/deck.h"

using dd::spice::DeckTemplate;

TEST(Deck, FillsPlaceholdersAndKeepsExpressions) {
  auto deck = DeckTemplate::from_text("* title {CELL}\n.param tr={TR} ramp={tr/0.6}\nV1 a 0 PWL(0 0 {t1+ramp} {VDD})\n", "t");
  EXPECT_EQ(deck.placeholders(), (std::set<std::string>{"CELL", "TR", "VDD"}));
  EXPECT_EQ(deck.parameters(), (std::set<std::string>{"TR"}));
  std::string text = deck.render({{"CELL", "inv"}, {"TR", "1e-10"}, {"VDD", "1.2"}});
  EXPECT_EQ(text, "* title inv\n.param tr=1e-10 ramp={tr/0.6}\nV1 a 0 PWL(0 0 {t1+ramp} 1.2)\n");
}

TEST(Deck, NestedPlaceholderInsideExpression) {
  auto deck = DeckTemplate::from_text("* t\n.param ramp={tr*{FACTOR}}\n", "t");
  EXPECT_EQ(deck.render({{"FACTOR", "1.5"}}), "* t\n.param ramp={tr*1.5}\n");
}

TEST(Deck, UnfilledPlaceholderFails) {
  auto deck = DeckTemplate::from_text("* t\nR1 a b {RES}\nC1 a 0 {CAP}\n", "t");
  EXPECT_THROW(deck.render({{"RES", "1k"}}), dd::Error);
}

TEST(Deck, UnknownPlaceholderFails) {
  auto deck = DeckTemplate::from_text("* t\nR1 a b {RES}\n", "t");
  EXPECT_THROW(deck.render({{"RES", "1k"}, {"CAP", "1f"}}), dd::Error);
}

TEST(Deck, MissingTitleLineFails) {
  EXPECT_THROW(DeckTemplate::from_text(".lib cornerMOSlv.lib mos_tt\n", "t"), dd::Error);
  EXPECT_THROW(DeckTemplate::from_text("", "t"), dd::Error);
  EXPECT_THROW(DeckTemplate::from_file("tests/cases/decks/nokit_missing.sp"), dd::Error);
}

TEST(Deck, ArcTemplateHasTitleCornerAndStep) {
  auto deck = DeckTemplate::from_file("decks/arc.sp");
  EXPECT_TRUE(deck.parameters().count("TR"));
  EXPECT_TRUE(deck.parameters().count("CL"));
  EXPECT_NE(deck.text().find(".lib cornerMOSlv.lib {CORNER}"), std::string::npos);
  EXPECT_NE(deck.text().find(".tran {PRINT_STEP} {tstop} 0 {MAXSTEP}"), std::string::npos);
}
