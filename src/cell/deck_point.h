#pragma once

#include <filesystem>
#include <nlohmann/json.hpp>
#include <string>

#include "cell/config.h"
#include "cell/stimulus.h"
#include "measure/waveform.h"
#include "spice/sweep.h"

namespace dd::cell {

// What every cell deck shares at one corner
struct DeckSettings {
  CornerConfig corner;
  StimulusConfig stimulus;
  measure::Thresholds thresholds;
  double time_unit = 1e-9;           // seconds per library time unit
  double capacitance_unit = 1e-12;  // farads per library capacitance unit
};

// Corner, stimulus settings, and the thresholds and units of the corner's shipped library header
DeckSettings load_settings(const std::filesystem::path& config_dir, const std::string& corner);

nlohmann::json thresholds_to_json(const measure::Thresholds& thresholds);

// One run of decks/arc.sp: the cell's subcircuit text and port order, a stimulus, and the point
// (transition and load in library units)
spice::Point deck_point(const DeckSettings& settings, const std::string& cell, const std::string& subckt,
                        const std::string& pins, const Stimulus& stimulus, const std::string& title, double transition,
                        double load, const std::string& label);

// One run of decks/pin_capacitance.sp: a pin toggled at the transition (library units), the outputs open
spice::Point capacitance_point(const DeckSettings& settings, const std::string& cell, const std::string& subckt,
                               const std::string& pins, const Stimulus& stimulus, const std::string& title,
                               double transition, const std::string& label);

}  // namespace dd::cell
