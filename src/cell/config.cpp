#include "cell/config.h"

#include <toml++/toml.hpp>

#include "common/error.h"

namespace dd::cell {

namespace {

toml::table parse(const std::filesystem::path& path) {
  try {
    return toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw Error(path.string() + ": " + std::string(error.description()));
  }
}

template <typename T>
T required(const toml::node_view<const toml::node>& node, const std::string& where) {
  auto value = node.value<T>();
  if (!value) throw Error(where + " is missing or has the wrong type");
  return *value;
}

std::vector<std::string> strings(const toml::node_view<const toml::node>& node, const std::string& where,
                                 bool must_exist) {
  std::vector<std::string> out;
  const toml::array* array = node.as_array();
  if (!array) {
    if (must_exist) throw Error(where + " is missing or not a list");
    return out;
  }
  for (const auto& item : *array) {
    auto text = item.value<std::string>();
    if (!text) throw Error(where + " holds something that is not a string");
    out.push_back(*text);
  }
  return out;
}

}  // namespace

std::vector<CellConfig> read_cells(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  const toml::array* cells = file["cell"].as_array();
  if (!cells) throw Error(path.string() + ": no [[cell]] entries");
  std::vector<CellConfig> out;
  for (const auto& node : *cells) {
    const toml::table& table = *node.as_table();
    toml::node_view<const toml::node> view(table);
    CellConfig cell;
    std::string where = path.string() + ": cell";
    cell.name = required<std::string>(view["name"], where + " name");
    where += " " + cell.name;
    cell.kind = view["kind"].value_or(std::string());
    cell.inputs = strings(view["inputs"], where + " inputs", true);
    cell.clocks = strings(view["clocks"], where + " clocks", false);
    const toml::table* outputs = view["outputs"].as_table();
    if (!outputs) throw Error(where + " outputs is missing");
    for (const auto& [pin, function] : *outputs) {
      auto text = function.value<std::string>();
      if (!text) throw Error(where + " output " + std::string(pin.str()) + " has no function");
      cell.outputs.emplace_back(std::string(pin.str()), *text);
    }
    if (const toml::table* types = view["nextstate_type"].as_table())
      for (const auto& [pin, type] : *types) cell.nextstate_type[std::string(pin.str())] = type.value_or(std::string());

    auto state = view["state"];
    cell.state.group = required<std::string>(state["group"], where + " state group");
    auto variables = strings(state["variables"], where + " state variables", true);
    if (variables.size() != 2) throw Error(where + " state needs two variables");
    cell.state.variable_1 = variables[0];
    cell.state.variable_2 = variables[1];
    if (const toml::array* attributes = state["attributes"].as_array()) {
      for (const auto& pair : *attributes) {
        const toml::array* items = pair.as_array();
        if (!items || items->size() != 2) throw Error(where + " state attributes are pairs");
        cell.state.attributes.emplace_back(items->get(0)->value_or(std::string()), items->get(1)->value_or(std::string()));
      }
    }

    const toml::array* arcs = view["arc"].as_array();
    if (!arcs) throw Error(where + " has no [[cell.arc]]");
    for (const auto& arc_node : *arcs) {
      toml::node_view<const toml::node> arc_view(arc_node);
      ArcConfig arc;
      arc.related = required<std::string>(arc_view["related"], where + " arc related");
      std::string arc_where = where + " arc from " + arc.related;
      arc.outputs = strings(arc_view["outputs"], arc_where + " outputs", true);
      arc.timing_type = required<std::string>(arc_view["timing_type"], arc_where + " timing_type");
      arc.timing_sense = required<std::string>(arc_view["timing_sense"], arc_where + " timing_sense");
      arc.when = arc_view["when"].value_or(std::string());
      arc.free = strings(arc_view["free"], arc_where + " free", false);
      arc.start = required<std::string>(arc_view["start"], arc_where + " start");
      arc.steps = strings(arc_view["steps"], arc_where + " steps", true);
      cell.arcs.push_back(arc);
    }
    out.push_back(cell);
  }
  return out;
}

std::map<std::string, CornerConfig> read_corners(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  std::map<std::string, CornerConfig> out;
  for (const auto& [name, node] : file) {
    toml::node_view<const toml::node> view(node);
    CornerConfig corner;
    corner.name = std::string(name.str());
    std::string where = path.string() + ": corner " + corner.name;
    corner.section = required<std::string>(view["section"], where + " section");
    corner.vdd = required<double>(view["vdd"], where + " vdd");
    corner.temperature = required<double>(view["temperature"], where + " temperature");
    corner.liberty = required<std::string>(view["liberty"], where + " liberty");
    out[corner.name] = corner;
  }
  if (out.empty()) throw Error(path.string() + ": no corner");
  return out;
}

StimulusConfig read_stimulus(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  toml::node_view<const toml::node> view(file);
  std::string where = path.string() + ":";
  StimulusConfig s;
  s.start = required<double>(view["stimulus"]["start_ns"], where + " stimulus.start_ns") * 1e-9;
  s.sharp = required<double>(view["stimulus"]["sharp_ns"], where + " stimulus.sharp_ns") * 1e-9;
  s.settle = required<double>(view["stimulus"]["settle_ns"], where + " stimulus.settle_ns") * 1e-9;
  s.settle_per_farad = required<double>(view["stimulus"]["settle_ns_per_pf"], where + " stimulus.settle_ns_per_pf") * 1e-9 / 1e-12;
  s.max_step = required<double>(view["stimulus"]["max_step_ps"], where + " stimulus.max_step_ps") * 1e-12;
  s.reltol = required<double>(view["stimulus"]["reltol"], where + " stimulus.reltol");
  s.trtol = required<double>(view["stimulus"]["trtol"], where + " stimulus.trtol");
  s.capacitance_transition_index = static_cast<int>(required<int64_t>(view["capacitance"]["transition_index"], where + " capacitance.transition_index"));
  s.capacitance_settle = required<double>(view["capacitance"]["settle_ns"], where + " capacitance.settle_ns") * 1e-9;
  s.side_state_band = required<double>(view["side_states"]["band"], where + " side_states.band");
  s.side_state_floor = required<double>(view["side_states"]["band_ps"], where + " side_states.band_ps") * 1e-12;
  s.refine_rounds = static_cast<int>(required<int64_t>(view["refinement"]["rounds"], where + " refinement.rounds"));
  s.refine_fraction = required<double>(view["refinement"]["fraction"], where + " refinement.fraction");
  s.validation_seed = static_cast<unsigned long long>(required<int64_t>(view["validation"]["seed"], where + " validation.seed"));
  s.validation_points = static_cast<int>(required<int64_t>(view["validation"]["points_per_arc"], where + " validation.points_per_arc"));
  s.interval_margin = required<double>(view["validation"]["interval_margin"], where + " validation.interval_margin");
  s.last_interval_points = static_cast<int>(required<int64_t>(view["validation"]["last_interval_points"], where + " validation.last_interval_points"));
  if (s.validation_points < 1 || s.interval_margin <= 0 || s.interval_margin >= 0.5)
    throw Error(where + " validation settings are out of range");
  return s;
}

CiSample read_ci_sample(const std::filesystem::path& path) {
  const toml::table file = parse(path);
  toml::node_view<const toml::node> view(file);
  CiSample sample;
  sample.corner = required<std::string>(view["corner"], path.string() + ": corner");
  sample.cells = strings(view["cells"], path.string() + ": cells", true);
  return sample;
}

const CellConfig& find_cell(const std::vector<CellConfig>& cells, const std::string& name) {
  for (const auto& cell : cells)
    if (cell.name == name) return cell;
  throw Error("cell " + name + " is not in config/cells.toml");
}

}  // namespace dd::cell
