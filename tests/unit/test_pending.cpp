#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "cell/nldm_library.h"
#include "common/error.h"
#include "report/pending.h"

using namespace dd;
using namespace dd::report;

TEST(Pending, ToolRowMayHoldACapacitanceItemOpen) {
  auto rows = parse_pending(
      "nldm:arcs:sg13g2_dfrbp_1/tt/capacitance/D  tool: signoff's bench holds RESET_B low\n"
      "nldm:arcs:sg13g2_dfrbp_1/tt/capacitance/D  signoff's bench holds RESET_B low\n"
      "nldm:arcs:sg13g2_dfrbp_1/tt/delay/CLK-Q/fall  tool: the bench is wrong\n"
      "nldm:arcs:sg13g2_dfrbp_1/tt/capacitance/*  tool: every pin\n"
      "nldm:arcs:*  tool: everything\n"
      "nldm:reference  tool: the kit is wrong\n",
      "p");
  EXPECT_TRUE(tool_capacitance_row(rows[0]));
  auto found = rows_naming_accuracy_checks(rows);
  ASSERT_EQ(found.size(), 5u);
  EXPECT_EQ(found[0].line, 2);
  EXPECT_EQ(found[1].line, 3);
  EXPECT_EQ(found[2].line, 4);
  EXPECT_EQ(found[3].line, 5);
  EXPECT_EQ(found[4].line, 6);
}

TEST(Pending, SignoffRowsMustBeToolRows) {
  auto rows = parse_pending(
      "nldm:arcs:sg13g2_dfrbp_1/tt/capacitance/D  tool: signoff's bench holds RESET_B low\n"
      "nldm:liberty:sg13g2_dfrbp_1/tt/present  left out\n"
      "nld*:logic  not yet\n"
      "gposy:logic  not yet\n"
      "plan:report  not built yet\n"
      "left-out:nldm/tt/c/CLK-Q/rising_edge  worst 6.0 %\n",
      "p");
  auto found = signoff_rows_not_tool(rows, "nldm");
  ASSERT_EQ(found.size(), 2u);
  EXPECT_EQ(found[0].line, 2);
  EXPECT_EQ(found[1].line, 3);
  EXPECT_TRUE(signoff_rows_not_tool(rows, "g0").empty());
}

TEST(Pending, ProjectListHoldsOnlyToolRowsForSignoff) {
  auto rows = read_pending("signoff/pending");
  for (const char* method : {"nldm", "gposy", "g0", "elmore"})
    for (const auto& row : signoff_rows_not_tool(rows, method))
      ADD_FAILURE() << "signoff/pending:" << row.line << " " << row.key;
}

TEST(LibraryUnits, DataMustBeInTheHeadersUnits) {
  liberty::Header header;
  header.time_unit = 1e-9;
  header.capacitance_unit = 1e-12;
  nlohmann::json data = {{"units", {{"library_time_unit_s", 1e-9}, {"library_capacitance_unit_f", 1e-12}}}};
  EXPECT_NO_THROW(cell::check_units(data, header, "data"));

  nlohmann::json picoseconds = data;
  picoseconds["units"]["library_time_unit_s"] = 1e-12;
  EXPECT_THROW(cell::check_units(picoseconds, header, "data"), Error);
  nlohmann::json femtofarads = data;
  femtofarads["units"]["library_capacitance_unit_f"] = 1e-15;
  EXPECT_THROW(cell::check_units(femtofarads, header, "data"), Error);
  nlohmann::json unrecorded = data;
  unrecorded["units"].erase("library_time_unit_s");
  EXPECT_THROW(cell::check_units(unrecorded, header, "data"), Error);
  nlohmann::json garbled = data;
  garbled["units"]["library_capacitance_unit_f"] = "1pF";
  EXPECT_THROW(cell::check_units(garbled, header, "data"), Error);
  EXPECT_THROW(cell::check_units(nlohmann::json::object(), header, "data"), Error);
}

TEST(Pending, ConditionalArcKeys) {
  auto rows = parse_pending(
      "left-out:nldm/tt/sg13g2_sdfbbp_1/CLK-Q/rising_edge/SCE  worst 6.0 %\n"
      "left-out:nldm/tt/sg13g2_dllrq_1/RESET_B-Q/preset  worst 5.5 %\n",
      "p");
  auto arcs = left_out_arcs(rows, "p");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].when, "SCE");
  EXPECT_EQ(arcs[0].timing_type, "rising_edge");
  EXPECT_EQ(arc_key(arcs[0]), rows[0].key);
  EXPECT_EQ(arcs[1].when, "");
  EXPECT_EQ(arcs[1].timing_type, "preset");
  EXPECT_EQ(arc_key(arcs[1]), rows[1].key);
  EXPECT_NE(arc_key("nldm", "tt", "c", "RESET_B", "Q", "clear", ""), arc_key("nldm", "tt", "c", "RESET_B", "Q", "preset", ""));
  EXPECT_EQ(arc_key("nldm", "tt", "c", "D", "Q", "", ""), "left-out:nldm/tt/c/D-Q/combinational");
  EXPECT_THROW(left_out_arcs(parse_pending("left-out:nldm/tt/c/CLK-Q  worst 6.0 %\n", "p"), "p"), Error);
  EXPECT_THROW(left_out_arcs(parse_pending("left-out:nldm/tt/c/CLK-Q/rising_edge/S;CE  worst 6.0 %\n", "p"), "p"),
               Error);
}
