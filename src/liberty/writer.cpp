#include "liberty/writer.h"

#include <unistd.h>

#include <cctype>
#include <charconv>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <system_error>

#include "common/error.h"

namespace dd::liberty {

namespace {

// NUMBERS AND TEXT

// Shortest text that reads back to the same double
std::string exact(double value) {
  char buffer[64];
  auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
  return std::string(buffer, result.ptr);
}

// Seven significant digits keep every table value within 1e-6 relative; six would not near 1.0
std::string table_number(double value) {
  char buffer[64];
  std::snprintf(buffer, sizeof buffer, "%.7g", value);
  return buffer;
}

std::string in_quotes(const std::string& text) { return "\"" + text + "\""; }

std::string comment(std::string text) {
  for (size_t pos = text.find("*/"); pos != std::string::npos; pos = text.find("*/", pos)) text.replace(pos, 2, "* /");
  for (char& c : text)
    if (c == '\n' || c == '\r') c = ' ';
  return "/* " + text + " */";
}

// Words and numbers go bare, anything else in quotes
std::string attribute_value(const std::string& text) {
  bool bare = !text.empty();
  for (char c : text)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '.' && c != '-' && c != '+') bare = false;
  return bare ? text : in_quotes(text);
}

std::string number_list(const std::vector<double>& values, std::string (*format)(double)) {
  std::string text;
  for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + format(values[i]);
  return in_quotes(text);
}

// TABLES

const char* const table_order[] = {"cell_rise",       "rise_transition", "cell_fall",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

std::vector<std::string> ordered_tables(const TimingGroup& timing) {
  std::vector<std::string> names;
  std::set<std::string> known;
  for (const char* name : table_order) {
    known.insert(name);
    if (timing.tables.count(name)) names.push_back(name);
  }
  for (const auto& [name, table] : timing.tables)
    if (!known.count(name)) names.push_back(name);
  return names;
}

const Template* find_template(const Header& header, const Table& table) {
  auto found = header.templates.find(table.template_name);
  return found == header.templates.end() ? nullptr : &found->second;
}

void check_table(const Header& header, const Cell& cell, const Pin& pin, const TimingGroup& timing,
                 const std::string& name, const Table& table) {
  std::string where = "cell " + cell.name + " pin " + pin.name + ": " + name + " of " + timing.related_pin;
  const Template* shape = find_template(header, table);
  if (!shape && !table.template_name.empty() && table.template_name != "scalar")
    throw Error(where + " uses the template " + table.template_name + ", which the header does not define");

  const std::vector<double>& index_1 = !table.index_1.empty() || !shape ? table.index_1 : shape->index_1;
  const std::vector<double>& index_2 = !table.index_2.empty() || !shape ? table.index_2 : shape->index_2;
  size_t rows = index_1.empty() ? 1 : index_1.size();
  size_t columns = index_2.empty() ? 1 : index_2.size();
  if (table.values.size() != rows)
    throw Error(where + " has " + std::to_string(table.values.size()) + " rows for " + std::to_string(rows) +
                " index_1 points");
  for (const auto& row : table.values)
    if (row.size() != columns)
      throw Error(where + " has a row of " + std::to_string(row.size()) + " values for " + std::to_string(columns) +
                  " index_2 points");
}

void write_table(std::ostream& out, const Header& header, const std::string& name, const Table& table) {
  const std::string pad = "        ";
  std::string template_name = table.template_name.empty() ? "scalar" : table.template_name;
  out << pad << name << " (" << template_name << ") {\n";
  if (!table.index_1.empty()) out << pad << "  index_1 (" << number_list(table.index_1, exact) << ");\n";
  if (!table.index_2.empty()) out << pad << "  index_2 (" << number_list(table.index_2, exact) << ");\n";

  // 1-D and scalar tables hold all their values in one string
  const Template* shape = find_template(header, table);
  bool one_row = table.index_2.empty() && (!shape || shape->index_2.empty());
  if (one_row) {
    std::vector<double> flat;
    for (const auto& row : table.values) flat.insert(flat.end(), row.begin(), row.end());
    out << pad << "  values (" << number_list(flat, table_number) << ");\n";
  } else {
    out << pad << "  values ( \\\n";
    for (size_t i = 0; i < table.values.size(); ++i)
      out << pad << "    " << number_list(table.values[i], table_number)
          << (i + 1 < table.values.size() ? ", \\\n" : " \\\n");
    out << pad << "  );\n";
  }
  out << pad << "}\n";
}

// GROUPS

void write_header(std::ostream& out, const Header& header, const Cell& cell, const WriteOptions& options) {
  out << "library (" << options.library_name << ") {\n";
  out << "  delay_model : table_lookup;\n";

  auto unit = [&](const char* name, const std::string& text) {
    if (!text.empty()) out << "  " << name << " : " << in_quotes(text) << ";\n";
  };
  unit("time_unit", header.time_unit_text);
  unit("voltage_unit", header.voltage_unit_text);
  unit("current_unit", header.current_unit_text);
  unit("leakage_power_unit", header.leakage_power_unit_text);
  unit("pulling_resistance_unit", header.pulling_resistance_unit_text);
  if (!header.capacitive_load_unit_text.empty())
    out << "  capacitive_load_unit (" << header.capacitive_load_unit_text << ");\n";

  auto number = [&](const char* name, double value) { out << "  " << name << " : " << exact(value) << ";\n"; };
  number("input_threshold_pct_rise", header.input_threshold_pct_rise);
  number("input_threshold_pct_fall", header.input_threshold_pct_fall);
  number("output_threshold_pct_rise", header.output_threshold_pct_rise);
  number("output_threshold_pct_fall", header.output_threshold_pct_fall);
  number("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise);
  number("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
  number("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall);
  number("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
  number("slew_derate_from_library", header.slew_derate_from_library);
  number("nom_process", header.nom_process);
  number("nom_temperature", header.nom_temperature);
  number("nom_voltage", header.nom_voltage);

  std::string conditions = header.operating_conditions.empty() ? options.library_name : header.operating_conditions;
  out << "  operating_conditions (" << conditions << ") {\n"
      << "    process : " << exact(header.nom_process) << ";\n"
      << "    temperature : " << exact(header.nom_temperature) << ";\n"
      << "    voltage : " << exact(header.nom_voltage) << ";\n"
      << "  }\n";
  out << "  default_operating_conditions : " << conditions << ";\n";

  double vdd = options.vdd > 0 ? options.vdd : header.nom_voltage;
  out << "  voltage_map (VDD, " << exact(vdd) << ");\n";
  out << "  voltage_map (VSS, 0);\n";

  std::set<std::string> used;
  for (const Pin& pin : cell.pins)
    for (const TimingGroup& timing : pin.timing)
      for (const auto& [name, table] : timing.tables)
        if (find_template(header, table)) used.insert(table.template_name);
  for (const std::string& name : used) {
    const Template& shape = header.templates.at(name);
    out << "  lu_table_template (" << name << ") {\n";
    if (!shape.variable_1.empty()) out << "    variable_1 : " << shape.variable_1 << ";\n";
    if (!shape.variable_2.empty()) out << "    variable_2 : " << shape.variable_2 << ";\n";
    if (!shape.index_1.empty()) out << "    index_1 (" << number_list(shape.index_1, exact) << ");\n";
    if (!shape.index_2.empty()) out << "    index_2 (" << number_list(shape.index_2, exact) << ");\n";
    out << "  }\n";
  }
}

void write_pin(std::ostream& out, const Header& header, const Pin& pin) {
  out << "    pin (" << pin.name << ") {\n";
  out << "      direction : " << pin.direction << ";\n";
  out << "      related_power_pin : VDD;\n";
  out << "      related_ground_pin : VSS;\n";
  if (!pin.function.empty()) out << "      function : " << in_quotes(pin.function) << ";\n";
  if (pin.clock) out << "      clock : true;\n";
  if (!pin.nextstate_type.empty()) out << "      nextstate_type : " << pin.nextstate_type << ";\n";
  for (const auto& [name, value] : pin.attributes) out << "      " << name << " : " << attribute_value(value) << ";\n";
  if (pin.direction == "input") {
    out << "      capacitance : " << table_number(pin.capacitance) << ";\n";
    out << "      rise_capacitance : " << table_number(pin.rise_capacitance) << ";\n";
    out << "      fall_capacitance : " << table_number(pin.fall_capacitance) << ";\n";
    if (pin.rise_capacitance_range.second != 0)
      out << "      rise_capacitance_range (" << table_number(pin.rise_capacitance_range.first) << ", "
          << table_number(pin.rise_capacitance_range.second) << ");\n";
    if (pin.fall_capacitance_range.second != 0)
      out << "      fall_capacitance_range (" << table_number(pin.fall_capacitance_range.first) << ", "
          << table_number(pin.fall_capacitance_range.second) << ");\n";
  }
  if (pin.max_transition != 0) out << "      max_transition : " << exact(pin.max_transition) << ";\n";
  if (pin.max_capacitance != 0) out << "      max_capacitance : " << exact(pin.max_capacitance) << ";\n";

  for (const TimingGroup& timing : pin.timing) {
    out << "      timing () {\n";
    out << "        related_pin : " << in_quotes(timing.related_pin) << ";\n";
    if (!timing.timing_type.empty()) out << "        timing_type : " << timing.timing_type << ";\n";
    if (!timing.timing_sense.empty()) out << "        timing_sense : " << timing.timing_sense << ";\n";
    if (!timing.when.empty()) out << "        when : " << in_quotes(timing.when) << ";\n";
    for (const std::string& name : ordered_tables(timing)) write_table(out, header, name, timing.tables.at(name));
    out << "      }\n";
  }
  out << "    }\n";
}

void write_cell(std::ostream& out, const Header& header, const Cell& cell) {
  out << "  cell (" << cell.name << ") {\n";
  out << "    area : " << exact(cell.area) << ";\n";
  for (const std::string& line : cell.comments) out << "    " << comment(line) << "\n";
  for (const auto& [name, value] : cell.attributes) out << "    " << name << " : " << attribute_value(value) << ";\n";

  out << "    pg_pin (VDD) {\n"
      << "      pg_type : primary_power;\n"
      << "      voltage_name : VDD;\n"
      << "    }\n"
      << "    pg_pin (VSS) {\n"
      << "      pg_type : primary_ground;\n"
      << "      voltage_name : VSS;\n"
      << "    }\n";

  for (const Pin& pin : cell.pins) write_pin(out, header, pin);

  for (const StateGroup& state : cell.state) {
    out << "    " << state.kind << " (" << state.variable_1;
    if (!state.variable_2.empty()) out << "," << state.variable_2;
    out << ") {\n";
    for (const auto& [name, value] : state.attributes) out << "      " << name << " : " << in_quotes(value) << ";\n";
    out << "    }\n";
  }
  out << "  }\n";
}

}  // namespace

std::string write_library(const Header& header, const Cell& cell, const WriteOptions& options) {
  if (options.library_name.empty()) throw Error("cell " + cell.name + ": the library to write has no name");
  if (cell.name.empty()) throw Error("library " + options.library_name + ": the cell to write has no name");
  for (const Pin& pin : cell.pins)
    for (const TimingGroup& timing : pin.timing)
      for (const auto& [name, table] : timing.tables) check_table(header, cell, pin, timing, name, table);

  std::ostringstream out;
  for (const std::string& line : options.generated_by) out << comment(line) << "\n";
  if (!options.generated_by.empty()) out << "\n";
  write_header(out, header, cell, options);
  write_cell(out, header, cell);
  out << "}\n";
  return out.str();
}

void write_library_file(const std::filesystem::path& path, const Header& header, const Cell& cell,
                        const WriteOptions& options) {
  std::string text = write_library(header, cell, options);

  // Write beside the target and rename, so that a reader never sees half a library
  std::filesystem::path temporary = path;
  temporary += ".tmp" + std::to_string(::getpid());
  {
    std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
    if (!stream) throw Error("cannot write " + temporary.string());
    stream << text;
    stream.close();
    if (!stream) {
      std::error_code ignored;
      std::filesystem::remove(temporary, ignored);
      throw Error("cannot write " + temporary.string());
    }
  }

  std::error_code error;
  std::filesystem::rename(temporary, path, error);
  if (error) {
    std::error_code ignored;
    std::filesystem::remove(temporary, ignored);
    throw Error("cannot rename " + temporary.string() + " to " + path.string() + ": " + error.message());
  }
}

}  // namespace dd::liberty
