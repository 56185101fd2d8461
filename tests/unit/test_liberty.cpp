#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace {

namespace fs = std::filesystem;
using namespace dd::liberty;

const char* const shipped_typical = "sg13g2_stdcell_typ_1p20V_25C.lib";

fs::path shipped_path() { return dd::Kit::from_environment().stdcell_liberty(shipped_typical); }

const ShippedLibrary& shipped() {
  static const ShippedLibrary library = read_shipped(shipped_path());
  return library;
}

std::vector<const ArcGrid*> tables_of(const std::string& cell, const std::string& pin, const std::string& related) {
  std::vector<const ArcGrid*> found;
  for (const ArcGrid& grid : shipped().cells.at(cell).tables)
    if (grid.pin == pin && grid.related_pin == related) found.push_back(&grid);
  return found;
}

// SMALL HEADER

std::vector<std::string> tiny_lines() {
  return {
      "library (tiny) {",
      "  delay_model : table_lookup;",
      "  time_unit : \"1ns\";",
      "  capacitive_load_unit (1,pf);",
      "  voltage_unit : \"1V\";",
      "  current_unit : \"1uA\";",
      "  leakage_power_unit : \"1pW\";",
      "  pulling_resistance_unit : \"1kohm\";",
      "  input_threshold_pct_rise : 50;",
      "  input_threshold_pct_fall : 50;",
      "  output_threshold_pct_rise : 50;",
      "  output_threshold_pct_fall : 50;",
      "  slew_lower_threshold_pct_rise : 20;",
      "  slew_upper_threshold_pct_rise : 80;",
      "  slew_lower_threshold_pct_fall : 20;",
      "  slew_upper_threshold_pct_fall : 80;",
      "  slew_derate_from_library : 1;",
      "  nom_process : 1;",
      "  nom_temperature : 25;",
      "  nom_voltage : 1.2;",
      "  operating_conditions (typical) {",
      "    process : 1;",
      "    temperature : 25;",
      "    voltage : 1.2;",
      "  }",
      "  default_operating_conditions : typical;",
      "  /* delay grid */",
      "  lu_table_template (DELAY_2x3) {",
      "    variable_1 : input_net_transition;",
      "    variable_2 : total_output_net_capacitance;",
      "    index_1 (\"0.02, 0.5\");",
      "    index_2 (\"0.001, 0.01, 0.1\");",
      "  }",
      "  lu_table_template (CONSTRAINT_2x2) {",
      "    variable_1 : constrained_pin_transition;",
      "    variable_2 : related_pin_transition;",
      "    index_1 (\"0.02, 0.5\");",
      "    index_2 (\"0.02, 0.5\");",
      "  }",
      "  lu_table_template (WIDTH_2) {",
      "    variable_1 : constrained_pin_transition;",
      "    index_1 (\"0.02, 0.5\");",
      "  }",
      "  cell (tiny_inv) {",
      "    area : 5.4432;",
      "    pin (A) {",
      "      direction : input;",
      "      capacitance : 0.002;",
      "    }",
      "    pin (Y) {",
      "      direction : output;",
      "      function : \"!A\";",
      "      timing () {",
      "        related_pin : \"A\";",
      "        timing_sense : negative_unate;",
      "        cell_rise (DELAY_2x3) {",
      "          index_1 (\"0.03, 0.6\");",
      "          values ( \\",
      "            \"0.1, 0.2, 0.3\", \\",
      "            \"0.4, 0.5, 0.6\" \\",
      "          );",
      "        }",
      "        cell_fall (DELAY_2x3) {",
      "          values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\");",
      "        }",
      "      }",
      "    }",
      "  }",
      "}",
  };
}

std::string join(const std::vector<std::string>& lines) {
  std::string text;
  for (const std::string& line : lines) text += line + "\n";
  return text;
}

// 1-based number of the first line that holds the fragment
int line_of(const std::vector<std::string>& lines, const std::string& fragment) {
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find(fragment) != std::string::npos) return static_cast<int>(i) + 1;
  ADD_FAILURE() << "no line holds " << fragment;
  return 0;
}

std::vector<std::string> replaced(std::vector<std::string> lines, const std::string& fragment,
                                  const std::string& line) {
  lines[line_of(lines, fragment) - 1] = line;
  return lines;
}

std::vector<std::string> removed(std::vector<std::string> lines, const std::string& fragment) {
  lines.erase(lines.begin() + line_of(lines, fragment) - 1);
  return lines;
}

// Message of the dd::Error that reading the text throws, empty when it reads
std::string failure(const std::vector<std::string>& lines) {
  try {
    read_shipped_text(join(lines), "tiny.lib");
  } catch (const dd::Error& error) {
    return error.what();
  }
  return "";
}

std::string at_line(int line) { return "tiny.lib:" + std::to_string(line) + ":"; }

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// SHIPPED LIBRARY

TEST(LibertyShipped, KitIsPresent) { ASSERT_TRUE(fs::is_regular_file(shipped_path())) << shipped_path(); }

TEST(LibertyShipped, ReadsTypicalHeader) {
  const Header& header = shipped().header;
  EXPECT_EQ(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");
  EXPECT_EQ(header.delay_model, "table_lookup");
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(header.input_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_rise, 50);
  EXPECT_DOUBLE_EQ(header.output_threshold_pct_fall, 50);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_rise, 20);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_rise, 80);
  EXPECT_DOUBLE_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_DOUBLE_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_DOUBLE_EQ(header.slew_derate_from_library, 1);
  EXPECT_DOUBLE_EQ(header.nom_process, 1);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
  EXPECT_EQ(header.operating_conditions, "sg13g2_stdcell_typ_1p20V_25C");
}

TEST(LibertyShipped, ReadsUnits) {
  const Header& header = shipped().header;
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.voltage_unit, 1);
  EXPECT_DOUBLE_EQ(header.current_unit, 1e-6);
  EXPECT_DOUBLE_EQ(header.leakage_power_unit, 1e-12);
  EXPECT_DOUBLE_EQ(header.pulling_resistance_unit, 1e3);
  EXPECT_EQ(header.time_unit_text, "1ns");
  EXPECT_EQ(header.capacitive_load_unit_text, "1,pf");
  EXPECT_EQ(header.pulling_resistance_unit_text, "1kohm");
}

TEST(LibertyShipped, ReadsDelayTemplate) {
  const auto& templates = shipped().header.templates;
  ASSERT_EQ(templates.count("TIMING_DELAY_7x7ds1"), 1u);
  const Template& delay = templates.at("TIMING_DELAY_7x7ds1");
  EXPECT_EQ(delay.variable_1, "input_net_transition");
  EXPECT_EQ(delay.variable_2, "total_output_net_capacitance");
  EXPECT_EQ(delay.index_1, (std::vector<double>{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}));
  EXPECT_EQ(delay.index_2, (std::vector<double>{0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3}));
  EXPECT_EQ(templates.count("CONSTRAINT_4x4"), 1u);
  EXPECT_EQ(templates.count("POWER_7x7ds1"), 0u) << "power templates are not lu_table_template groups";
}

TEST(LibertyShipped, FlipFlopHasClockAndClearTables) {
  std::vector<std::string> clock_tables;
  for (const ArcGrid* grid : tables_of("sg13g2_dfrbp_1", "Q", "CLK")) {
    EXPECT_EQ(grid->timing_type, "rising_edge");
    EXPECT_EQ(grid->template_name, "TIMING_DELAY_7x7ds1");
    EXPECT_EQ(grid->index_1.size(), 7u);
    EXPECT_EQ(grid->index_2.size(), 7u);
    clock_tables.push_back(grid->table);
  }
  EXPECT_EQ(clock_tables, (std::vector<std::string>{"cell_rise", "rise_transition", "cell_fall", "fall_transition"}));

  auto clear = tables_of("sg13g2_dfrbp_1", "Q", "RESET_B");
  ASSERT_FALSE(clear.empty());
  for (const ArcGrid* grid : clear) {
    EXPECT_EQ(grid->timing_type, "clear");
    EXPECT_EQ(grid->timing_sense, "positive_unate");
    EXPECT_EQ(grid->index_1, shipped().header.templates.at("TIMING_DELAY_7x7ds1").index_1);
    EXPECT_EQ(grid->index_2, shipped().header.templates.at("TIMING_DELAY_7x7ds1").index_2);
  }
}

TEST(LibertyShipped, FlipFlopHasConstraintTables) {
  bool setup = false;
  for (const ArcGrid* grid : tables_of("sg13g2_dfrbp_1", "D", "CLK"))
    if (grid->timing_type == "setup_rising" && grid->table == "rise_constraint") {
      setup = true;
      EXPECT_EQ(grid->template_name, "CONSTRAINT_4x4");
      EXPECT_EQ(grid->index_1.size(), 4u);
    }
  EXPECT_TRUE(setup);
}

TEST(LibertyShipped, LatchHasDataAndGateTables) {
  auto data = tables_of("sg13g2_dlhq_1", "Q", "D");
  auto gate = tables_of("sg13g2_dlhq_1", "Q", "GATE");
  ASSERT_FALSE(data.empty());
  ASSERT_FALSE(gate.empty());
  for (const ArcGrid* grid : data) EXPECT_EQ(grid->timing_type, "combinational");
  for (const ArcGrid* grid : gate) EXPECT_EQ(grid->timing_type, "rising_edge");
}

TEST(LibertyShipped, ReadsEveryCell) {
  ShippedLibrary library = read_shipped(shipped_path());
  EXPECT_EQ(library.cells.size(), 84u);
}

TEST(LibertyShipped, MissingFileFails) {
  EXPECT_THROW(read_shipped("/nonexistent/nokit/stdcell.lib"), dd::Error);
}

// SMALL HEADER

TEST(LibertyHeader, ReadsTinyLibrary) {
  ShippedLibrary library = read_shipped_text(join(tiny_lines()), "tiny.lib");
  EXPECT_EQ(library.header.library_name, "tiny");
  EXPECT_EQ(library.header.templates.size(), 3u);
  ASSERT_EQ(library.cells.count("tiny_inv"), 1u);
  const auto& tables = library.cells.at("tiny_inv").tables;
  ASSERT_EQ(tables.size(), 2u);
  EXPECT_EQ(tables[0].table, "cell_rise");
  EXPECT_EQ(tables[0].timing_type, "combinational");
  EXPECT_EQ(tables[0].index_1, (std::vector<double>{0.03, 0.6})) << "own index_1 overrides the template";
  EXPECT_EQ(tables[0].index_2, (std::vector<double>{0.001, 0.01, 0.1}));
  EXPECT_EQ(tables[1].index_1, (std::vector<double>{0.02, 0.5}));
}

TEST(LibertyHeader, DerateOfOneHalf) {
  auto lines = replaced(tiny_lines(), "slew_derate_from_library", "  slew_derate_from_library : 0.5;");
  EXPECT_DOUBLE_EQ(read_shipped_text(join(lines), "tiny.lib").header.slew_derate_from_library, 0.5);
}

TEST(LibertyHeader, DerateOfZeroFails) {
  auto lines = replaced(tiny_lines(), "slew_derate_from_library", "  slew_derate_from_library : 0;");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "slew_derate")))) << failure(lines);
}

TEST(LibertyHeader, MissingThresholdFails) {
  for (const char* name :
       {"input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"}) {
    std::string message = failure(removed(tiny_lines(), name));
    EXPECT_TRUE(holds(message, at_line(1))) << name << ": " << message;
    EXPECT_TRUE(holds(message, name)) << message;
  }
}

TEST(LibertyHeader, MissingNominalVoltageFails) {
  std::string message = failure(removed(tiny_lines(), "nom_voltage"));
  EXPECT_TRUE(holds(message, at_line(1)) && holds(message, "nom_voltage")) << message;
}

TEST(LibertyHeader, ThresholdOfHundredIsRead) {
  auto lines = replaced(tiny_lines(), "slew_upper_threshold_pct_rise", "  slew_upper_threshold_pct_rise : 100;");
  EXPECT_DOUBLE_EQ(read_shipped_text(join(lines), "tiny.lib").header.slew_upper_threshold_pct_rise, 100);
}

TEST(LibertyHeader, ThresholdPastHundredFails) {
  auto lines = replaced(tiny_lines(), "slew_upper_threshold_pct_rise", "  slew_upper_threshold_pct_rise : 100.5;");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "slew_upper_threshold_pct_rise")))) << failure(lines);
}

TEST(LibertyHeader, SlewLowerEqualToUpperFails) {
  auto lines = replaced(tiny_lines(), "slew_lower_threshold_pct_fall", "  slew_lower_threshold_pct_fall : 80;");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "slew_lower_threshold_pct_fall")))) << failure(lines);
}

TEST(LibertyHeader, GarbledThresholdFails) {
  auto lines = replaced(tiny_lines(), "input_threshold_pct_fall", "  input_threshold_pct_fall : fifty;");
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(10)) && holds(message, "fifty")) << message;
}

TEST(LibertyHeader, UnknownTimeUnitFails) {
  auto lines = replaced(tiny_lines(), "time_unit", "  time_unit : \"1furlong\";");
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(3)) && holds(message, "1furlong")) << message;
}

TEST(LibertyHeader, UnknownCapacitanceUnitFails) {
  auto lines = replaced(tiny_lines(), "capacitive_load_unit", "  capacitive_load_unit (1,furlong);");
  EXPECT_TRUE(holds(failure(lines), at_line(4))) << failure(lines);
}

TEST(LibertyHeader, UnknownPrefixFails) {
  auto lines = replaced(tiny_lines(), "current_unit", "  current_unit : \"1xA\";");
  EXPECT_TRUE(holds(failure(lines), at_line(6))) << failure(lines);
}

TEST(LibertyHeader, MissingCapacitanceUnitFails) {
  std::string message = failure(removed(tiny_lines(), "capacitive_load_unit"));
  EXPECT_TRUE(holds(message, at_line(1)) && holds(message, "capacitive_load_unit")) << message;
}

TEST(LibertyHeader, CurrentPowerAndResistanceUnitsMayBeAbsent) {
  auto lines = removed(removed(removed(tiny_lines(), "current_unit"), "leakage_power_unit"), "pulling_resistance");
  Header header = read_shipped_text(join(lines), "tiny.lib").header;
  EXPECT_EQ(header.current_unit, 0);
  EXPECT_EQ(header.current_unit_text, "");
}

TEST(LibertyHeader, OtherUnitsScale) {
  auto lines = replaced(tiny_lines(), "time_unit", "  time_unit : \"10ps\";");
  lines = replaced(lines, "capacitive_load_unit", "  capacitive_load_unit (1,ff);");
  lines = replaced(lines, "voltage_unit", "  voltage_unit : \"100mV\";");
  Header header = read_shipped_text(join(lines), "tiny.lib").header;
  EXPECT_DOUBLE_EQ(header.time_unit, 1e-11);
  EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
  EXPECT_DOUBLE_EQ(header.voltage_unit, 0.1);
}

TEST(LibertyHeader, MissingTimeUnitFails) {
  std::string message = failure(removed(tiny_lines(), "time_unit"));
  EXPECT_TRUE(holds(message, at_line(1)) && holds(message, "time_unit")) << message;
}

TEST(LibertyHeader, TableValuesAreNotRead) {
  auto lines = replaced(tiny_lines(), "values (\"0.1", "          values (\"not, numbers\");");
  EXPECT_EQ(failure(lines), "");
}

// SYNTAX

TEST(LibertySyntax, MissingLibraryBraceNamesOpeningLine) {
  auto lines = tiny_lines();
  lines.pop_back();
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(1)) && holds(message, "never closed")) << message;
}

TEST(LibertySyntax, MissingCellBraceNamesCellLine) {
  auto lines = tiny_lines();
  lines.pop_back();
  lines.pop_back();
  lines.push_back("  cell (tiny_buf) {");
  lines.push_back("  }");
  lines.push_back("}");
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(line_of(lines, "cell (tiny_inv)")))) << message;
}

TEST(LibertySyntax, MissingTableBraceNamesTableLine) {
  auto lines = removed(tiny_lines(), "        }");
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(line_of(lines, "cell_rise")))) << message;
}

TEST(LibertySyntax, MissingTimingBraceNamesTimingLine) {
  auto lines = tiny_lines();
  lines.erase(std::find(lines.begin(), lines.end(), "      }"));
  std::string message = failure(lines);
  EXPECT_TRUE(holds(message, at_line(line_of(lines, "timing ()")))) << message;
}

TEST(LibertySyntax, OutdentedBraceAloneIsAccepted) {
  auto lines = tiny_lines();
  std::replace(lines.begin(), lines.end(), std::string("  }"), std::string("}"));
  EXPECT_EQ(failure(lines), "");
}

TEST(LibertySyntax, StrayClosingBraceFails) {
  auto lines = tiny_lines();
  lines.push_back("}");
  EXPECT_TRUE(holds(failure(lines), at_line(static_cast<int>(lines.size())))) << failure(lines);
}

TEST(LibertySyntax, UnparsableLineFails) {
  auto lines = replaced(tiny_lines(), "voltage_unit", "  voltage_unit \"1V\";");
  EXPECT_TRUE(holds(failure(lines), at_line(5))) << failure(lines);
}

TEST(LibertySyntax, MissingSemicolonFails) {
  auto lines = replaced(tiny_lines(), "nom_process", "  nom_process : 1");
  EXPECT_TRUE(holds(failure(lines), at_line(18))) << failure(lines);
}

TEST(LibertySyntax, UnclosedListFails) {
  auto lines = replaced(tiny_lines(), "index_2 (\"0.001", "    index_2 (\"0.001, 0.01, 0.1\";");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "index_2 (\"0.001")))) << failure(lines);
}

TEST(LibertySyntax, UnclosedValuesFail) {
  auto lines = replaced(tiny_lines(), "values (\"0.1", "          values (\"0.1, 0.2, 0.3\", \"0.4\"");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "values (\"0.1")))) << failure(lines);
}

TEST(LibertySyntax, UnclosedCommentFails) {
  auto lines = replaced(tiny_lines(), "delay grid", "  /* delay grid");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "delay grid")))) << failure(lines);
}

TEST(LibertySyntax, UnclosedStringFails) {
  auto lines = replaced(tiny_lines(), "function", "      function : \"!A;");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "function")))) << failure(lines);
}

TEST(LibertySyntax, StrayBackslashFails) {
  auto lines = replaced(tiny_lines(), "nom_temperature", "  nom_temperature : 25; \\ x");
  EXPECT_TRUE(holds(failure(lines), at_line(19))) << failure(lines);
}

TEST(LibertySyntax, CommentsAndContinuationsKeepLineCount) {
  auto lines = tiny_lines();
  lines.insert(lines.begin() + 1, "  /* two");
  lines.insert(lines.begin() + 2, "     lines */");
  lines.insert(lines.begin() + 3, "  comment : \"split \\");
  lines.insert(lines.begin() + 4, "             string\";");
  lines = replaced(lines, "voltage_unit", "  voltage_unit : \"1furlong\";");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "voltage_unit")))) << failure(lines);
}

TEST(LibertySyntax, AttributeOutsideLibraryFails) {
  auto lines = tiny_lines();
  lines.insert(lines.begin(), "revision : 1;");
  EXPECT_TRUE(holds(failure(lines), at_line(1))) << failure(lines);
}

TEST(LibertySyntax, EmptyTextFails) { EXPECT_TRUE(holds(failure({}), "no library")) << failure({}); }

TEST(LibertySyntax, SecondLibraryFails) {
  auto lines = tiny_lines();
  lines.push_back("library (again) {");
  lines.push_back("}");
  EXPECT_TRUE(holds(failure(lines), at_line(static_cast<int>(lines.size()) - 1))) << failure(lines);
}

// GRIDS

TEST(LibertyGrids, UnknownTemplateFails) {
  auto lines = replaced(tiny_lines(), "cell_fall (DELAY_2x3)", "        cell_fall (DELAY_9x9) {");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "DELAY_9x9")))) << failure(lines);
}

TEST(LibertyGrids, GarbledIndexFails) {
  auto lines = replaced(tiny_lines(), "index_1 (\"0.03", "          index_1 (\"0.03, 0.6x\");");
  EXPECT_TRUE(holds(failure(lines), at_line(line_of(lines, "0.6x")))) << failure(lines);
}

TEST(LibertyGrids, DuplicateCellFails) {
  auto lines = tiny_lines();
  lines.insert(lines.end() - 1, "  cell (tiny_inv) {");
  lines.insert(lines.end() - 1, "  }");
  EXPECT_TRUE(holds(failure(lines), at_line(static_cast<int>(lines.size()) - 2))) << failure(lines);
}

// WRITER

Table grid_table(const Template& shape, double base) {
  Table table;
  table.template_name = shape.name;
  table.index_1 = shape.index_1;
  table.index_2 = shape.index_2;
  for (double x1 : shape.index_1) {
    table.values.emplace_back();
    for (double x2 : shape.index_2) table.values.back().push_back(base + 0.3 * x1 + 4.1 * x2 + 1e-7 * x1 * x2);
  }
  return table;
}

struct Written {
  Header header;
  Cell cell;
  WriteOptions options;
};

Written tiny_flop() {
  Written made;
  made.header = read_shipped_text(join(tiny_lines()), "tiny.lib").header;
  const Template& delay = made.header.templates.at("DELAY_2x3");
  const Template& constraint = made.header.templates.at("CONSTRAINT_2x2");

  Cell& cell = made.cell;
  cell.name = "tiny_dfrtp";
  cell.area = 48.9888;
  cell.comments = {"characterised at 25 C"};
  cell.attributes = {{"cell_footprint", "dfrtp"}};

  Pin clock{"CLK", "input", "", true, "", 0.0028, 0.00297, 0.00254, 0.5, 0, {}};
  TimingGroup width{"CLK", "min_pulse_width", "", "", {}};
  width.tables["rise_constraint"] = Table{"WIDTH_2", {0.02, 0.5}, {}, {{0.061}, {0.0845}}};
  clock.timing.push_back(width);
  Pin data{"D", "input", "", false, "data", 0.00155, 0.00142, 0.00168, 0.5, 0, {}};
  TimingGroup setup{"CLK", "setup_rising", "", "", {}};
  setup.tables["rise_constraint"] = grid_table(constraint, 0.05);
  setup.tables["fall_constraint"] = grid_table(constraint, 0.07);
  data.timing.push_back(setup);
  Pin reset{"RESET_B", "input", "", false, "", 0.0021, 0.0022, 0.002, 0.5, 0, {}};

  Pin output{"Q", "output", "IQ", false, "", 0, 0, 0, 0, 0.1, {}};
  TimingGroup launch{"CLK", "rising_edge", "non_unate", "", {}};
  launch.tables["cell_rise"] = grid_table(delay, 0.12);
  launch.tables["rise_transition"] = grid_table(delay, 0.02);
  launch.tables["cell_fall"] = grid_table(delay, 0.14);
  launch.tables["fall_transition"] = grid_table(delay, 0.03);
  launch.tables["cell_rise"].values[0][0] = 1.0000049;  // six digits would lose 4.9e-6 of it
  TimingGroup clear{"RESET_B", "clear", "positive_unate", "", {}};
  clear.tables["cell_fall"] = grid_table(delay, 0.2);
  clear.tables["fall_transition"] = grid_table(delay, 0.04);
  output.timing = {launch, clear};

  cell.pins = {clock, data, reset, output};
  cell.state.push_back({"ff", "IQ", "IQN", {{"clocked_on", "CLK"}, {"next_state", "D"}, {"clear", "!RESET_B"}}});

  made.options.library_name = "tiny_dfrtp_typ";
  made.options.generated_by = {"drivedelay characterise tiny_dfrtp", "config tiny.toml"};
  made.options.vdd = 1.2;
  return made;
}

fs::path scratch(const std::string& name) {
  std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
  fs::path folder = fs::temp_directory_path() / ("dd_liberty_" + std::to_string(::getpid()) + "_" + test);
  fs::create_directories(folder);
  return folder / name;
}

bool within_millionth(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

TEST(LibertyWriter, RoundTripKeepsValues) {
  Written made = tiny_flop();
  fs::path path = scratch("tiny_dfrtp.lib");
  write_library_file(path, made.header, made.cell, made.options);
  WrittenLibrary back = read_written(path);

  EXPECT_EQ(back.header.library_name, "tiny_dfrtp_typ");
  EXPECT_DOUBLE_EQ(back.header.time_unit, 1e-9);
  EXPECT_DOUBLE_EQ(back.header.slew_upper_threshold_pct_fall, 80);
  ASSERT_EQ(back.cells.size(), 1u);
  const Cell& cell = back.cells.front();
  EXPECT_EQ(cell.name, "tiny_dfrtp");
  EXPECT_DOUBLE_EQ(cell.area, 48.9888);
  ASSERT_EQ(cell.pins.size(), made.cell.pins.size());

  for (size_t p = 0; p < cell.pins.size(); ++p) {
    const Pin& want = made.cell.pins[p];
    const Pin& got = cell.pins[p];
    EXPECT_EQ(got.name, want.name);
    EXPECT_EQ(got.direction, want.direction);
    EXPECT_EQ(got.function, want.function);
    EXPECT_EQ(got.clock, want.clock);
    EXPECT_EQ(got.nextstate_type, want.nextstate_type);
    EXPECT_TRUE(within_millionth(got.capacitance, want.capacitance)) << got.name;
    EXPECT_TRUE(within_millionth(got.rise_capacitance, want.rise_capacitance)) << got.name;
    EXPECT_TRUE(within_millionth(got.fall_capacitance, want.fall_capacitance)) << got.name;
    EXPECT_DOUBLE_EQ(got.max_transition, want.max_transition);
    EXPECT_DOUBLE_EQ(got.max_capacitance, want.max_capacitance);
    ASSERT_EQ(got.timing.size(), want.timing.size()) << got.name;

    for (size_t t = 0; t < got.timing.size(); ++t) {
      const TimingGroup& arc = got.timing[t];
      EXPECT_EQ(arc.related_pin, want.timing[t].related_pin);
      EXPECT_EQ(arc.timing_type, want.timing[t].timing_type);
      EXPECT_EQ(arc.timing_sense, want.timing[t].timing_sense);
      ASSERT_EQ(arc.tables.size(), want.timing[t].tables.size());
      for (const auto& [name, table] : want.timing[t].tables) {
        const Table& read = arc.tables.at(name);
        EXPECT_EQ(read.template_name, table.template_name);
        EXPECT_EQ(read.index_1, table.index_1);
        EXPECT_EQ(read.index_2, table.index_2);
        ASSERT_EQ(read.values.size(), table.values.size());
        for (size_t i = 0; i < table.values.size(); ++i)
          for (size_t j = 0; j < table.values[i].size(); ++j)
            EXPECT_TRUE(within_millionth(read.values[i][j], table.values[i][j]))
                << got.name << " " << name << " [" << i << "][" << j << "] " << read.values[i][j] << " vs "
                << table.values[i][j];
      }
    }
  }

  ASSERT_EQ(cell.state.size(), 1u);
  EXPECT_EQ(cell.state[0].kind, "ff");
  EXPECT_EQ(cell.state[0].variable_1, "IQ");
  EXPECT_EQ(cell.state[0].variable_2, "IQN");
  EXPECT_EQ(cell.state[0].attributes, made.cell.state[0].attributes);
  fs::remove_all(path.parent_path());
}

TEST(LibertyWriter, TextHasPowerPinsTimingAndState) {
  Written made = tiny_flop();
  std::string text = write_library(made.header, made.cell, made.options);
  for (const char* part :
       {"/* drivedelay characterise tiny_dfrtp */", "library (tiny_dfrtp_typ) {", "delay_model : table_lookup;",
        "time_unit : \"1ns\";", "capacitive_load_unit (1,pf);", "slew_derate_from_library : 1;",
        "operating_conditions (typical) {", "default_operating_conditions : typical;", "voltage_map (VDD, 1.2);",
        "voltage_map (VSS, 0);", "lu_table_template (DELAY_2x3) {", "pg_pin (VDD) {", "pg_type : primary_power;",
        "pg_pin (VSS) {", "pg_type : primary_ground;", "related_power_pin : VDD;", "related_ground_pin : VSS;",
        "/* characterised at 25 C */", "cell_footprint : dfrtp;", "clock : true;", "function : \"IQ\";",
        "related_pin : \"CLK\";", "timing_type : rising_edge;", "timing_sense : non_unate;",
        "timing_type : clear;", "values (\"0.061, 0.0845\");", "ff (IQ,IQN) {", "clocked_on : \"CLK\";", "next_state : \"D\";",
        "clear : \"!RESET_B\";", "cell_rise (DELAY_2x3) {", "values ( \\\n"})
    EXPECT_TRUE(holds(text, part)) << part;
  EXPECT_LT(text.find("cell_rise (DELAY_2x3)"), text.find("cell_fall (DELAY_2x3)"));
}

TEST(LibertyWriter, CapacitanceRangesOnlyWhereGiven) {
  Written made = tiny_flop();
  std::string plain = write_library(made.header, made.cell, made.options);
  EXPECT_FALSE(holds(plain, "capacitance_range")) << plain;
  for (auto& pin : made.cell.pins)
    if (pin.name == "D") {
      pin.rise_capacitance_range = {0.000966, 0.00172};
      pin.fall_capacitance_range = {0.001037, 0.001721};
    }
  std::string text = write_library(made.header, made.cell, made.options);
  EXPECT_TRUE(holds(text, "rise_capacitance_range (0.000966, 0.00172);")) << text;
  EXPECT_TRUE(holds(text, "fall_capacitance_range (0.001037, 0.001721);")) << text;
}

TEST(LibertyWriter, FileReplacesOldOneAndLeavesNoTemporary) {
  Written made = tiny_flop();
  fs::path path = scratch("tiny_dfrtp.lib");
  std::ofstream(path) << "stale";
  write_library_file(path, made.header, made.cell, made.options);
  EXPECT_EQ(read_written(path).cells.size(), 1u);
  size_t files = 0;
  for (const auto& entry : fs::directory_iterator(path.parent_path())) files += entry.is_regular_file();
  EXPECT_EQ(files, 1u);
  fs::remove_all(path.parent_path());
}

TEST(LibertyWriter, MissingFolderFails) {
  Written made = tiny_flop();
  EXPECT_THROW(write_library_file("/nonexistent/nokit/out.lib", made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWriter, FolderInTheWayFailsAndLeavesNoTemporary) {
  Written made = tiny_flop();
  fs::path path = scratch("tiny_dfrtp.lib");
  fs::create_directories(path / "occupied");
  EXPECT_THROW(write_library_file(path, made.header, made.cell, made.options), dd::Error);
  size_t entries = std::distance(fs::directory_iterator(path.parent_path()), fs::directory_iterator());
  EXPECT_EQ(entries, 1u);
  fs::remove_all(path.parent_path());
}

TEST(LibertyWriter, EmptyLibraryNameFails) {
  Written made = tiny_flop();
  made.options.library_name.clear();
  EXPECT_THROW(write_library(made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWriter, EmptyCellNameFails) {
  Written made = tiny_flop();
  made.cell.name.clear();
  EXPECT_THROW(write_library(made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWriter, UnknownTemplateFails) {
  Written made = tiny_flop();
  made.cell.pins[3].timing[0].tables["cell_rise"].template_name = "DELAY_9x9";
  EXPECT_THROW(write_library(made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWriter, MissingRowFails) {
  Written made = tiny_flop();
  made.cell.pins[3].timing[0].tables["cell_rise"].values.pop_back();
  EXPECT_THROW(write_library(made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWriter, ShortRowFails) {
  Written made = tiny_flop();
  made.cell.pins[3].timing[0].tables["cell_rise"].values[1].pop_back();
  EXPECT_THROW(write_library(made.header, made.cell, made.options), dd::Error);
}

TEST(LibertyWritten, MismatchedValuesFail) {
  Written made = tiny_flop();
  std::string text = write_library(made.header, made.cell, made.options);
  size_t row = text.find("values ( \\\n");
  size_t end = text.find('\n', text.find('\n', row) + 1);
  text.erase(text.find('\n', row) + 1, end - text.find('\n', row));  // drop the first row
  fs::path path = scratch("short.lib");
  std::ofstream(path) << text;
  try {
    read_written(path);
    ADD_FAILURE() << "a table with a missing row was read";
  } catch (const dd::Error& error) {
    EXPECT_TRUE(holds(error.what(), path.string() + ":")) << error.what();
  }
  fs::remove_all(path.parent_path());
}

}  // namespace
