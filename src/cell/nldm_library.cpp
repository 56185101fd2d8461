#include "cell/nldm_library.h"

#include <cmath>
#include <cstdio>
#include <fstream>

#include "common/error.h"
#include "common/files.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "spice/deck.h"

namespace dd::cell {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

json read_measured(const fs::path& path) {
  if (!fs::exists(path)) throw Error("cannot read " + path.string() + "; run drivedelay characterise first");
  return dd::read_json(path);
}

bool listed(const std::vector<report::LeftOutArc>& left_out, const std::string& corner, const std::string& cell,
            const json& arc) {
  std::string key = report::arc_key("nldm", corner, cell, arc.at("related"), arc.at("output"), arc.at("timing_type"),
                                    arc.value("when", ""));
  for (const auto& row : left_out)
    if (report::arc_key(row) == key) return true;
  return false;
}

// Such as "RESET_B to Q (clear)" or "CLK to Q (rising_edge, when SCE)"
std::string arc_title(const json& arc) {
  std::string when = arc.value("when", "");
  return arc.at("related").get<std::string>() + " to " + arc.at("output").get<std::string>() + " (" +
         arc.at("timing_type").get<std::string>() + (when.empty() ? "" : ", when " + when) + ")";
}

liberty::Table table_of(const json& arc, const json& values, double scale) {
  liberty::Table table;
  table.template_name = arc.at("template");
  table.index_1 = arc.at("index_1").get<std::vector<double>>();
  table.index_2 = arc.at("index_2").get<std::vector<double>>();
  for (const auto& row : values) {
    std::vector<double> line;
    for (const auto& value : row) line.push_back(value.get<double>() / scale);
    table.values.push_back(line);
  }
  return table;
}

}  // namespace

void check_units(const json& data, const liberty::Header& header, const std::string& source) {
  const json* units = data.contains("units") ? &data.at("units") : nullptr;
  if (!units || !units->contains("library_time_unit_s") || !units->contains("library_capacitance_unit_f") ||
      !units->at("library_time_unit_s").is_number() || !units->at("library_capacitance_unit_f").is_number())
    throw Error(source + " does not record the library units of its index values; characterise again");
  double time_unit = units->at("library_time_unit_s");
  double capacitance_unit = units->at("library_capacitance_unit_f");
  auto differs = [](double a, double b) { return std::fabs(a - b) > 1e-9 * std::fabs(b); };
  if (differs(time_unit, header.time_unit) || differs(capacitance_unit, header.capacitance_unit))
    throw Error(source + " was characterised with a time unit of " + spice::format_number(time_unit) + " s and a " +
                "capacitance unit of " + spice::format_number(capacitance_unit) + " F, but the header to write has " +
                spice::format_number(header.time_unit) + " s and " + spice::format_number(header.capacitance_unit) + " F");
}

liberty::Cell nldm_cell(const json& data, const CellConfig& config, const liberty::Header& header,
                        const std::vector<report::LeftOutArc>& left_out, bool* whole) {
  liberty::Cell cell;
  cell.name = config.name;
  // the LEF gives the area to four decimals, and a product of two doubles would print seventeen digits
  cell.area = std::round(data.at("area_um2").get<double>() * 1e6) / 1e6;
  cell.attributes = config.attributes;
  std::string corner = data.at("corner");
  *whole = true;

  // SIDE STATES
  for (const auto& arc : data.at("arcs")) {
    const json& side = arc.at("side_states");
    if (side.at("free").empty()) continue;
    std::string runs;
    for (const auto& name : side.at("run")) runs += (runs.empty() ? "" : "; ") + name.get<std::string>();
    cell.comments.push_back(arc_title(arc) + ": side states " + runs + " (" + side.at("rule").get<std::string>() + ")");
  }

  // ADDED INDEX POINTS
  for (const auto& arc : data.at("arcs")) {
    std::string added;
    for (const char* axis : {"index_1", "index_2"}) {
      std::string key = std::string("added_") + axis;
      if (arc.value(key, json::array()).empty()) continue;
      std::string values;
      for (const auto& value : arc.at(key)) values += (values.empty() ? "" : ", ") + spice::format_number(value.get<double>());
      added += (added.empty() ? "" : "; ") + std::string(axis) + " " + values;
    }
    if (!added.empty())
      cell.comments.push_back(arc_title(arc) + ": points added to the shipped grid, " + added);
  }

  auto pin_attributes = [&](const std::string& name) {
    auto found = config.pin_attributes.find(name);
    return found == config.pin_attributes.end() ? std::vector<std::pair<std::string, std::string>>{} : found->second;
  };

  // INPUTS
  double last_transition = 0;
  double last_load = 0;
  for (const auto& arc : data.at("arcs")) {
    last_transition = std::max(last_transition, arc.at("index_1").back().get<double>());
    last_load = std::max(last_load, arc.at("index_2").back().get<double>());
  }
  for (const auto& name : config.inputs) {
    liberty::Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.clock = std::find(config.clocks.begin(), config.clocks.end(), name) != config.clocks.end();
    auto type = config.nextstate_type.find(name);
    if (type != config.nextstate_type.end()) pin.nextstate_type = type->second;
    const json& capacitance = data.at("capacitance").at(name);
    pin.rise_capacitance = capacitance.at("rise").get<double>() / header.capacitance_unit;
    pin.fall_capacitance = capacitance.at("fall").get<double>() / header.capacitance_unit;
    pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
    auto range = [&](const char* edge) {
      double least = INFINITY, most = 0;
      for (const auto& state : capacitance.at("states")) {
        least = std::min(least, state.at(edge).get<double>());
        most = std::max(most, state.at(edge).get<double>());
      }
      return std::make_pair(least / header.capacitance_unit, most / header.capacitance_unit);
    };
    pin.rise_capacitance_range = range("rise");
    pin.fall_capacitance_range = range("fall");
    pin.max_transition = last_transition;
    pin.attributes = pin_attributes(name);
    cell.pins.push_back(pin);
  }

  // OUTPUTS AND ARCS
  for (const auto& [name, function] : config.outputs) {
    liberty::Pin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    pin.max_capacitance = last_load;
    pin.attributes = pin_attributes(name);
    for (const auto& arc : data.at("arcs")) {
      if (arc.at("output") != name) continue;
      std::string related = arc.at("related");
      if (listed(left_out, corner, config.name, arc)) {
        if (std::find(config.clocks.begin(), config.clocks.end(), related) != config.clocks.end()) *whole = false;
        continue;
      }
      liberty::TimingGroup timing;
      timing.related_pin = related;
      timing.timing_type = arc.at("timing_type");
      timing.timing_sense = arc.at("timing_sense");
      timing.when = arc.value("when", "");
      for (const auto& [edge, tables] : arc.at("tables").items()) {
        timing.tables["cell_" + edge] = table_of(arc, tables.at("delay"), header.time_unit);
        timing.tables[edge + "_transition"] = table_of(arc, tables.at("slew"), header.time_unit);
      }
      pin.timing.push_back(timing);
    }
    cell.pins.push_back(pin);
  }

  liberty::StateGroup state;
  state.kind = config.state.group;
  state.variable_1 = config.state.variable_1;
  state.variable_2 = config.state.variable_2;
  state.attributes = config.state.attributes;
  cell.state.push_back(state);
  return cell;
}

std::vector<std::string> write_nldm_libraries(const LibraryOptions& options) {
  Kit kit = Kit::from_environment();
  auto corners = read_corners(options.config_dir / "corners.toml");
  if (!corners.count(options.corner)) throw Error("corner " + options.corner + " is not in config/corners.toml");
  const CornerConfig& corner = corners.at(options.corner);
  liberty::ShippedLibrary shipped = liberty::read_shipped(kit.stdcell_liberty(corner.liberty));
  auto configs = read_cells(options.config_dir / "cells.toml");
  auto left_out = report::left_out_arcs(report::read_pending(options.pending), options.pending.string());

  fs::path folder = options.lib_dir / options.corner;
  fs::create_directories(folder);
  std::vector<std::string> written;
  for (const auto& name : options.cells) {
    fs::path data_path = options.data_dir / options.corner / (name + ".json");
    json data = read_measured(data_path);
    check_units(data, shipped.header, data_path.string());
    bool whole = true;
    liberty::Cell cell = nldm_cell(data, find_cell(configs, name), shipped.header, left_out, &whole);
    fs::path path = folder / (name + ".lib");
    if (!whole) {
      fs::remove(path);
      std::printf("left out %s: a clock arc is on the pending list\n", name.c_str());
      continue;
    }
    liberty::WriteOptions write;
    write.library_name = name + "_nldm_" + options.corner;
    write.vdd = corner.vdd;
    write.generated_by = {"Generated by drivedelay: " + options.command,
                          "from " + data_path.string() + " and config/cells.toml, config/corners.toml, "
                          "config/characterisation.toml; header and index grids of " + corner.liberty,
                          "Method nldm: every value is an ngspice run of the kit netlist at a grid point"};
    liberty::write_library_file(path, shipped.header, cell, write);
    written.push_back(name);
    std::printf("wrote %s\n", path.c_str());
  }
  return written;
}

}  // namespace dd::cell
