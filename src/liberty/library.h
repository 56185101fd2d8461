#pragma once

#include <map>
#include <string>
#include <vector>

namespace dd::liberty {

// LU table template of the shipped library (index values in library units)
struct Template {
  std::string name;
  std::string variable_1;
  std::string variable_2;
  std::vector<double> index_1;
  std::vector<double> index_2;
};

// What we take from a shipped library: header, units, thresholds and index grids, never a table value
struct Header {
  std::string library_name;
  std::string delay_model;
  double time_unit = 0;         // seconds per library time unit
  double capacitance_unit = 0;  // farads per library capacitance unit
  double voltage_unit = 0;      // volts
  double current_unit = 0;      // amperes
  double leakage_power_unit = 0;     // watts
  double pulling_resistance_unit = 0;  // ohms
  std::string time_unit_text;   // as written, for the writer
  std::string capacitive_load_unit_text;
  std::string voltage_unit_text;
  std::string current_unit_text;
  std::string leakage_power_unit_text;
  std::string pulling_resistance_unit_text;

  // percentages, as in the library
  double input_threshold_pct_rise = 0;
  double input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0;
  double output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0;
  double slew_upper_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;

  double nom_process = 0;
  double nom_temperature = 0;
  double nom_voltage = 0;
  std::string operating_conditions;  // name of the default operating_conditions group

  std::map<std::string, Template> templates;  // lu_table_template groups only
};

// One timing table of a shipped cell: where it sits and its grid
struct ArcGrid {
  std::string pin;          // output pin
  std::string related_pin;
  std::string timing_type;  // combinational if absent
  std::string timing_sense;
  std::string when;
  std::string table;        // cell_rise, rise_transition, ...
  std::string template_name;
  std::vector<double> index_1;
  std::vector<double> index_2;
};

struct CellGrids {
  std::string name;
  std::vector<ArcGrid> tables;
};

struct ShippedLibrary {
  Header header;
  std::map<std::string, CellGrids> cells;
};

// A table that we write: values[i][j] at index_1[i], index_2[j], in library units
struct Table {
  std::string template_name;
  std::vector<double> index_1;
  std::vector<double> index_2;
  std::vector<std::vector<double>> values;  // a 1-D table keeps one value per row
};

struct TimingGroup {
  std::string related_pin;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::map<std::string, Table> tables;  // keyed by cell_rise, rise_transition, cell_fall, fall_transition
};

struct Pin {
  std::string name;
  std::string direction;  // input, output
  std::string function;   // outputs only
  bool clock = false;
  std::string nextstate_type;
  double capacitance = 0;  // library units, inputs only
  double rise_capacitance = 0;
  double fall_capacitance = 0;
  double max_transition = 0;  // inputs, library units; 0 leaves it out
  double max_capacitance = 0;  // outputs, library units; 0 leaves it out
  std::vector<TimingGroup> timing;
  std::pair<double, double> rise_capacitance_range{0, 0};  // least and most over states; zero leaves it out
  std::pair<double, double> fall_capacitance_range{0, 0};
  std::vector<std::pair<std::string, std::string>> attributes;  // further simple attributes, such as clock_gate_clock_pin
};

// ff or latch group, with its attributes in the order given
struct StateGroup {
  std::string kind;  // ff, latch
  std::string variable_1;
  std::string variable_2;
  std::vector<std::pair<std::string, std::string>> attributes;
};

struct Cell {
  std::string name;
  double area = 0;  // square micrometres
  std::vector<std::string> comments;  // written above the cell group
  std::vector<std::pair<std::string, std::string>> attributes;  // extra simple attributes, such as clock_gating_integrated_cell
  std::vector<Pin> pins;
  std::vector<StateGroup> state;
};

}  // namespace dd::liberty
