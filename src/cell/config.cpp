#include "cell/config.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/toml_file.h"

namespace dd::cell {

namespace {

using namespace toml_file;

bool has(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

const std::set<std::string> timing_types{"combinational", "rising_edge", "falling_edge", "clear", "preset"};
const std::set<std::string> timing_senses{"positive_unate", "negative_unate", "non_unate"};
const std::set<std::string> nextstate_types{"data", "preset", "clear", "load", "scan_in", "scan_enable"};
const std::set<std::string> state_groups{"ff", "latch"};

// A list of [name, value] pairs of Liberty attributes
std::vector<std::pair<std::string, std::string>> pairs(View view, const std::string& where) {
  const toml::array* list = view.as_array();
  if (!list) throw Error(where + " is not a list");
  std::vector<std::pair<std::string, std::string>> out;
  for (const auto& pair : *list) {
    const toml::array* items = pair.as_array();
    auto name = items && items->size() == 2 ? items->get(0)->value_exact<std::string>() : std::nullopt;
    auto value = items && items->size() == 2 ? items->get(1)->value_exact<std::string>() : std::nullopt;
    if (!name || !value || name->empty() || value->empty()) throw Error(where + " are pairs of a name and a value");
    out.emplace_back(*name, *value);
  }
  return out;
}

StateConfig read_state(View view, const std::string& where) {
  const toml::table& table = table_at(view, where);
  known_keys(table, {"group", "variables", "attributes"}, where);
  StateConfig state;
  state.group = required<std::string>(view["group"], where + " group");
  if (!state_groups.count(state.group)) throw Error(where + " group " + state.group + " is not ff or latch");
  auto variables = strings(view["variables"], where + " variables", true);
  if (variables.size() != 2) throw Error(where + " needs two variables");
  state.variable_1 = variables[0];
  state.variable_2 = variables[1];
  if (view["attributes"]) state.attributes = pairs(view["attributes"], where + " attributes");
  return state;
}

ArcConfig read_arc(View view, const CellConfig& cell, const std::string& where) {
  known_keys(table_at(view, where),
             {"related", "outputs", "timing_type", "timing_sense", "when", "free", "legal", "start", "steps"}, where);
  ArcConfig arc;
  arc.related = required<std::string>(view["related"], where + " related");
  std::string arc_where = where + " from " + arc.related;
  if (!has(cell.inputs, arc.related)) throw Error(arc_where + ": " + arc.related + " is not an input of the cell");
  arc.outputs = strings(view["outputs"], arc_where + " outputs", true);
  if (arc.outputs.empty()) throw Error(arc_where + " has no output");
  for (const auto& output : arc.outputs) {
    bool known = false;
    for (const auto& [pin, function] : cell.outputs) known = known || pin == output;
    if (!known) throw Error(arc_where + ": " + output + " is not an output of the cell");
  }
  arc.timing_type = required<std::string>(view["timing_type"], arc_where + " timing_type");
  if (!timing_types.count(arc.timing_type)) throw Error(arc_where + ": timing_type " + arc.timing_type + " is not supported");
  arc.timing_sense = required<std::string>(view["timing_sense"], arc_where + " timing_sense");
  if (!timing_senses.count(arc.timing_sense)) throw Error(arc_where + ": timing_sense " + arc.timing_sense + " is unknown");
  arc.when = optional_text(view["when"], arc_where + " when");
  arc.free = strings(view["free"], arc_where + " free", false);
  for (const auto& pin : arc.free)
    if (!has(cell.inputs, pin) || pin == arc.related) throw Error(arc_where + ": free pin " + pin + " is not a side input");
  arc.legal = optional_text(view["legal"], arc_where + " legal");
  if (!arc.legal.empty() && arc.free.empty()) throw Error(arc_where + ": legal needs free pins");
  arc.start = required<std::string>(view["start"], arc_where + " start");
  arc.steps = strings(view["steps"], arc_where + " steps", true, false);
  if (arc.steps.empty()) throw Error(arc_where + " has no step");
  return arc;
}

CellConfig read_cell(View view, const std::string& file) {
  std::string where = file + ": cell";
  const toml::table& table = table_at(view, where);
  CellConfig cell;
  cell.name = required<std::string>(view["name"], where + " name");
  where += " " + cell.name;
  known_keys(table,
             {"name", "kind", "inputs", "clocks", "outputs", "nextstate_type", "attributes", "pin_attributes", "state", "arc"},
             where);
  cell.kind = optional_text(view["kind"], where + " kind");
  cell.inputs = strings(view["inputs"], where + " inputs", true);
  if (cell.inputs.empty()) throw Error(where + " has no input");
  cell.clocks = strings(view["clocks"], where + " clocks", false);
  for (const auto& clock : cell.clocks)
    if (!has(cell.inputs, clock)) throw Error(where + ": clock " + clock + " is not an input");

  const toml::table& outputs = table_at(view["outputs"], where + " outputs");
  for (const auto& [pin, function] : outputs) {
    auto text = function.value_exact<std::string>();
    if (!text || text->empty()) throw Error(where + " output " + std::string(pin.str()) + " has no function");
    cell.outputs.emplace_back(std::string(pin.str()), *text);
  }
  if (cell.outputs.empty()) throw Error(where + " has no output");

  if (view["nextstate_type"]) {
    for (const auto& [pin, type] : table_at(view["nextstate_type"], where + " nextstate_type")) {
      std::string name(pin.str());
      auto text = type.value_exact<std::string>();
      if (!has(cell.inputs, name)) throw Error(where + ": nextstate_type names " + name + ", not an input");
      if (!text || !nextstate_types.count(*text)) throw Error(where + ": nextstate_type of " + name + " is unknown");
      cell.nextstate_type[name] = *text;
    }
  }

  if (view["attributes"]) cell.attributes = pairs(view["attributes"], where + " attributes");
  if (view["pin_attributes"]) {
    for (const auto& [pin, list] : table_at(view["pin_attributes"], where + " pin_attributes")) {
      std::string name(pin.str());
      bool known = has(cell.inputs, name);
      for (const auto& [output, function] : cell.outputs) known = known || output == name;
      if (!known) throw Error(where + ": pin_attributes names " + name + ", not a pin of the cell");
      cell.pin_attributes[name] = pairs(View(list), where + " pin_attributes of " + name);
    }
  }

  cell.state = read_state(view["state"], where + " state");

  const toml::array* arcs = view["arc"].as_array();
  if (!arcs || arcs->empty()) throw Error(where + " has no [[cell.arc]]");
  for (const auto& arc_node : *arcs) cell.arcs.push_back(read_arc(View(arc_node), cell, where + " arc"));
  return cell;
}

}  // namespace

std::vector<CellConfig> read_cells(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  known_keys(file, {"cell"}, path.string());
  const toml::array* cells = file["cell"].as_array();
  if (!cells || cells->empty()) throw Error(path.string() + ": no [[cell]] entries");
  std::vector<CellConfig> out;
  for (const auto& node : *cells) {
    CellConfig cell = read_cell(View(node), path.string());
    for (const auto& other : out)
      if (other.name == cell.name) throw Error(path.string() + ": cell " + cell.name + " is given twice");
    out.push_back(cell);
  }
  return out;
}

std::map<std::string, CornerConfig> read_corners(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  std::map<std::string, CornerConfig> out;
  for (const auto& [name, node] : file) {
    View view(node);
    CornerConfig corner;
    corner.name = std::string(name.str());
    std::string where = path.string() + ": corner " + corner.name;
    known_keys(table_at(view, where), {"section", "vdd", "temperature", "liberty"}, where);
    corner.section = required<std::string>(view["section"], where + " section");
    corner.vdd = in_range(view["vdd"], where + " vdd", 0, 5, true);
    corner.temperature = in_range(view["temperature"], where + " temperature", -55, 175);
    corner.liberty = required<std::string>(view["liberty"], where + " liberty");
    if (corner.section.empty() || corner.liberty.empty()) throw Error(where + " names no section or library");
    out[corner.name] = corner;
  }
  if (out.empty()) throw Error(path.string() + ": no corner");
  return out;
}

StimulusConfig read_stimulus(const std::filesystem::path& path, const std::map<std::string, double>& overrides) {
  toml::table file = parse(path);
  if (toml::table* stimulus = file["stimulus"].as_table())
    for (const auto& [key, value] : overrides) stimulus->insert_or_assign(key, value);
  View view(file);
  std::string where = path.string() + ":";
  known_keys(file, {"stimulus", "capacitance", "side_states", "validation", "refinement"}, path.string());
  known_keys(table_at(view["stimulus"], where + " [stimulus]"),
             {"start_ns", "sharp_ns", "settle_ns", "settle_ns_per_pf", "max_step_ps", "print_step_ps", "reltol", "trtol"}, where + " [stimulus]");
  known_keys(table_at(view["capacitance"], where + " [capacitance]"), {"transition_index", "settle_ns", "max_step_ps"}, where + " [capacitance]");
  known_keys(table_at(view["side_states"], where + " [side_states]"), {"band", "band_ps"}, where + " [side_states]");
  known_keys(table_at(view["validation"], where + " [validation]"),
             {"seed", "points_per_arc", "interval_margin", "last_interval_points", "case"}, where + " [validation]");
  known_keys(table_at(view["refinement"], where + " [refinement]"), {"rounds", "fraction", "probe_fraction", "probe_steps"},
             where + " [refinement]");

  StimulusConfig s;
  auto stimulus = view["stimulus"];
  s.start = in_range(stimulus["start_ns"], where + " stimulus.start_ns", 0, 100, true) * 1e-9;
  s.sharp = in_range(stimulus["sharp_ns"], where + " stimulus.sharp_ns", 0, 1, true) * 1e-9;
  s.settle = in_range(stimulus["settle_ns"], where + " stimulus.settle_ns", 0, 100, true) * 1e-9;
  s.settle_per_farad = in_range(stimulus["settle_ns_per_pf"], where + " stimulus.settle_ns_per_pf", 0, 1000) * 1e-9 / 1e-12;
  s.max_step = in_range(stimulus["max_step_ps"], where + " stimulus.max_step_ps", 0, 1000, true) * 1e-12;
  s.print_step = in_range(stimulus["print_step_ps"], where + " stimulus.print_step_ps", 0, 1000, true) * 1e-12;
  s.reltol = in_range(stimulus["reltol"], where + " stimulus.reltol", 0, 0.01, true);
  s.trtol = in_range(stimulus["trtol"], where + " stimulus.trtol", 0, 10, true);

  auto capacitance = view["capacitance"];
  s.capacitance_transition_index =
      static_cast<int>(count_in_range(capacitance["transition_index"], where + " capacitance.transition_index", 0, 31));
  s.capacitance_settle = in_range(capacitance["settle_ns"], where + " capacitance.settle_ns", 0, 100, true) * 1e-9;
  s.capacitance_max_step =
      in_range(capacitance["max_step_ps"], where + " capacitance.max_step_ps", 0, 1000, true) * 1e-12;
  if (s.capacitance_settle >= s.settle)
    throw Error(where + " capacitance.settle_ns must end inside the stimulus slot of settle_ns");

  s.side_state_band = in_range(view["side_states"]["band"], where + " side_states.band", 0, 0.05);
  s.side_state_floor = in_range(view["side_states"]["band_ps"], where + " side_states.band_ps", 0, 5) * 1e-12;

  auto validation = view["validation"];
  s.validation_seed = static_cast<unsigned long long>(
      count_in_range(validation["seed"], where + " validation.seed", 0, std::numeric_limits<int64_t>::max()));
  s.validation_points = static_cast<int>(count_in_range(validation["points_per_arc"], where + " validation.points_per_arc", 1, 1000));
  s.interval_margin = in_range(validation["interval_margin"], where + " validation.interval_margin", 0, 0.5, true);
  if (s.interval_margin >= 0.5) throw Error(where + " validation.interval_margin must be below 0.5");
  s.last_interval_points = static_cast<int>(count_in_range(validation["last_interval_points"],
                                                           where + " validation.last_interval_points", 0, s.validation_points));

  s.refine_rounds = static_cast<int>(count_in_range(view["refinement"]["rounds"], where + " refinement.rounds", 0, 10));
  s.refine_fraction = in_range(view["refinement"]["fraction"], where + " refinement.fraction", 0, 1, true);
  s.probe_fraction = in_range(view["refinement"]["probe_fraction"], where + " refinement.probe_fraction", 0, 1, true);
  if (s.probe_fraction > s.refine_fraction)
    throw Error(where + " refinement.probe_fraction must not exceed refinement.fraction");
  s.probe_steps = static_cast<int>(count_in_range(view["refinement"]["probe_steps"], where + " refinement.probe_steps", 2, 64));

  if (const toml::node* cases = file["validation"]["case"].node()) {
    const toml::array* list = cases->as_array();
    if (!list) throw Error(where + " [[validation.case]] must be an array of tables");
    for (size_t k = 0; k < list->size(); ++k) {
      std::string at = where + " validation.case " + std::to_string(k + 1);
      const toml::table* entry = list->get(k)->as_table();
      if (!entry) throw Error(at + " is not a table");
      known_keys(*entry, {"name", "cell", "related", "output", "timing_type", "when", "transition_ns", "load_ff", "reason"}, at);
      View item(*entry);
      ValidationCase c;
      c.name = required<std::string>(item["name"], at + " name");
      c.cell = required<std::string>(item["cell"], at + " cell");
      c.related = required<std::string>(item["related"], at + " related");
      c.output = required<std::string>(item["output"], at + " output");
      c.timing_type = required<std::string>(item["timing_type"], at + " timing_type");
      c.when = optional_text(item["when"], at + " when");
      c.transition = in_range(item["transition_ns"], at + " transition_ns", 0, 100, true) * 1e-9;
      c.load = in_range(item["load_ff"], at + " load_ff", 0, 1e6, true) * 1e-15;
      c.reason = required<std::string>(item["reason"], at + " reason");
      if (c.name.empty() || c.reason.empty()) throw Error(at + " needs a name and a reason");
      for (const auto& other : s.cases)
        if (other.name == c.name) throw Error(at + ": the name " + c.name + " is used twice");
      s.cases.push_back(c);
    }
  }
  return s;
}

CiSample read_ci_sample(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  known_keys(file, {"corner", "cells"}, path.string());
  View view(file);
  CiSample sample;
  sample.corner = required<std::string>(view["corner"], path.string() + ": corner");
  sample.cells = strings(view["cells"], path.string() + ": cells", true);
  if (sample.cells.empty()) throw Error(path.string() + ": cells names no cell");
  return sample;
}

std::vector<std::string> parse_cell_list(const std::string& text) {
  std::vector<std::string> cells;
  size_t begin = 0;
  while (true) {
    size_t comma = text.find(',', begin);
    std::string cell = text.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin);
    if (cell.empty()) throw Error("--cells '" + text + "' has an empty cell name");
    if (has(cells, cell)) throw Error("--cells '" + text + "' names " + cell + " twice");
    cells.push_back(cell);
    if (comma == std::string::npos) break;
    begin = comma + 1;
  }
  return cells;
}

std::map<std::string, double> parse_setting(const std::string& text) {
  std::map<std::string, double> setting;
  if (text.empty()) return setting;
  size_t begin = 0;
  while (begin <= text.size()) {
    size_t comma = std::min(text.find(',', begin), text.size());
    std::string item = text.substr(begin, comma - begin);
    size_t equals = item.find('=');
    std::string key = item.substr(0, equals);
    std::string value = equals == std::string::npos ? "" : item.substr(equals + 1);
    char* end = nullptr;
    double number = value.empty() ? 0 : std::strtod(value.c_str(), &end);
    if (key.empty() || value.empty() || *end != '\0' || !std::isfinite(number))
      throw Error("setting '" + text + "': '" + item + "' is not KEY=NUMBER");
    if (setting.count(key)) throw Error("setting '" + text + "' gives " + key + " twice");
    setting[key] = number;
    begin = comma + 1;
  }
  return setting;
}

std::map<std::string, int> deasserted_controls(const CellConfig& cell) {
  std::map<std::string, int> levels;
  for (const auto& [name, expression] : cell.state.attributes) {
    if (name != "clear" && name != "preset") continue;
    bool low = !expression.empty() && expression[0] == '!';
    std::string pin = low ? expression.substr(1) : expression;
    if (!has(cell.inputs, pin))
      throw Error(cell.name + ": " + name + " \"" + expression + "\" is not one input or its inverse");
    levels[pin] = low ? 1 : 0;
  }
  return levels;
}

const CellConfig& find_cell(const std::vector<CellConfig>& cells, const std::string& name) {
  for (const auto& cell : cells)
    if (cell.name == name) return cell;
  throw Error("cell " + name + " is not in config/cells.toml");
}

}  // namespace dd::cell
