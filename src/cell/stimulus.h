#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "cell/config.h"
#include "measure/waveform.h"

namespace dd::cell {

using Levels = std::map<std::string, int>;  // input pin -> 0 or 1

struct Step {
  Levels changes;
  bool side = false;
  std::vector<std::pair<std::string, measure::Edge>> outputs;  // measured output edges
};

Levels parse_levels(const std::string& text, const std::string& where);
Step parse_step(const std::string& text, const std::string& where);

// Every combination of the free pins, first pin most significant
std::vector<Levels> side_states(const std::vector<std::string>& free);
// The side states of an arc that meet its legal function; one empty state when no pin is free
std::vector<Levels> legal_side_states(const ArcConfig& arc, const std::string& where);
std::string state_name(const Levels& levels);

// Deck text pieces and measurements of one transient
struct Stimulus {
  std::string times;    // .param lines t1 ... tstop
  std::vector<std::string> step_widths;  // each step's edge: ramp_rise, ramp_fall or sharp
  std::string sources;  // one PWL source a pin
  std::string saves;
  std::string loads;
  nlohmann::json measures = nlohmann::json::array();
};

// The transient of one arc, measured at one output pin. The related pin's measured edges take the
// point's transition; every other edge is sharp. Every output carries the point's load.
Stimulus arc_stimulus(const CellConfig& cell, const ArcConfig& arc, const std::string& output, const Levels& side,
                      double start_time);

// A pin toggled up and then down, with the other inputs held at `others`, for charge over swing
Stimulus capacitance_stimulus(const CellConfig& cell, const std::string& pin, const Levels& others, double settle,
                              double start_time);

// Node name of a pin in the decks
std::string node(const std::string& pin);

}  // namespace dd::cell
