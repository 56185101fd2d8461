#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace dd::cell {

struct ArcConfig {
  std::string related;
  std::vector<std::string> outputs;
  std::string timing_type;
  std::string timing_sense;
  std::string when;
  std::vector<std::string> free;  // side pins that no condition fixes, set in this order
  std::string legal;              // Liberty function of the free pins that a side state must meet
  std::string start;
  std::vector<std::string> steps;
};

struct StateConfig {
  std::string group;  // ff, latch
  std::string variable_1, variable_2;
  std::vector<std::pair<std::string, std::string>> attributes;
};

struct CellConfig {
  std::string name;
  std::string kind;
  std::vector<std::string> inputs;
  std::vector<std::string> clocks;
  std::vector<std::pair<std::string, std::string>> outputs;  // pin, function
  std::map<std::string, std::string> nextstate_type;
  std::vector<std::pair<std::string, std::string>> attributes;  // written into the cell group
  std::map<std::string, std::vector<std::pair<std::string, std::string>>> pin_attributes;
  StateConfig state;
  std::vector<ArcConfig> arcs;
};

struct CornerConfig {
  std::string name;
  std::string section;  // of cornerMOSlv.lib
  double vdd = 0;
  double temperature = 0;
  std::string liberty;  // shipped library file of this corner
};

// A point of one arc that the gate judges by name, beside the drawn points
struct ValidationCase {
  std::string name;
  std::string cell, related, output, timing_type, when;
  double transition = 0;  // seconds
  double load = 0;        // farads
  std::string reason;
};

struct StimulusConfig {
  double start = 0;  // seconds
  double sharp = 0;
  double settle = 0;
  double settle_per_farad = 0;  // seconds per farad
  double max_step = 0;
  double print_step = 0;
  double reltol = 0;
  double trtol = 0;
  int capacitance_transition_index = 0;
  double capacitance_settle = 0;
  double capacitance_max_step = 0;
  double side_state_band = 0;
  double side_state_floor = 0;  // seconds
  int refine_rounds = 0;
  double refine_fraction = 0;  // share of the bound at which a cell centre splits its cell
  double probe_fraction = 0;   // share of the bound at which a cell's predicted worst point is simulated
  int probe_steps = 0;         // steps across an interval in the search for that point
  unsigned long long validation_seed = 0;
  int validation_points = 0;
  double interval_margin = 0;
  int last_interval_points = 0;
  std::vector<ValidationCase> cases;
};

struct CiSample {
  std::string corner;
  std::vector<std::string> cells;
};

std::vector<CellConfig> read_cells(const std::filesystem::path& path);
std::map<std::string, CornerConfig> read_corners(const std::filesystem::path& path);
// `overrides` replace keys of [stimulus] before the file is checked, as a study of the transient steps needs
StimulusConfig read_stimulus(const std::filesystem::path& path, const std::map<std::string, double>& overrides = {});
CiSample read_ci_sample(const std::filesystem::path& path);

// A --cells list, refused when a name is empty or repeated
std::vector<std::string> parse_cell_list(const std::string& text);

// A setting such as "max_step_ps=20,trtol=0.5"; the empty text is the configuration as it is
std::map<std::string, double> parse_setting(const std::string& text);

// Level of each asynchronous control (the cell's clear and preset) that leaves the cell operating
std::map<std::string, int> deasserted_controls(const CellConfig& cell);

const CellConfig& find_cell(const std::vector<CellConfig>& cells, const std::string& name);

}  // namespace dd::cell
