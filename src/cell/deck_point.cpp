#include "cell/deck_point.h"

#include <cctype>
#include <sstream>

#include "common/error.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "spice/deck.h"

namespace dd::cell {

using spice::format_number;

DeckSettings load_settings(const std::filesystem::path& config_dir, const std::string& corner) {
  auto corners = read_corners(config_dir / "corners.toml");
  if (!corners.count(corner)) throw Error("corner " + corner + " is not in " + (config_dir / "corners.toml").string());
  DeckSettings settings;
  settings.corner = corners.at(corner);
  settings.stimulus = read_stimulus(config_dir / "characterisation.toml");
  auto shipped = liberty::read_shipped(Kit::from_environment().stdcell_liberty(settings.corner.liberty));
  settings.thresholds = measure::Thresholds::from_header(shipped.header);
  settings.time_unit = shipped.header.time_unit;
  settings.capacitance_unit = shipped.header.capacitance_unit;
  return settings;
}

nlohmann::json thresholds_to_json(const measure::Thresholds& t) {
  return {{"input_rise", t.input_rise},           {"input_fall", t.input_fall},
          {"output_rise", t.output_rise},         {"output_fall", t.output_fall},
          {"slew_lower_rise", t.slew_lower_rise}, {"slew_upper_rise", t.slew_upper_rise},
          {"slew_lower_fall", t.slew_lower_fall}, {"slew_upper_fall", t.slew_upper_fall},
          {"derate", t.derate}};
}

namespace {

spice::Point common_point(const DeckSettings& settings, const std::string& deck, const std::string& cell,
                          const std::string& subckt, const std::string& pins, const Stimulus& stimulus,
                          const std::string& title, const std::string& label) {
  spice::Point point;
  point.deck = deck;
  point.fixed = {
      {"TITLE", title},
      {"CORNER", settings.corner.section},
      {"SUBCKT", subckt},
      {"VDD", format_number(settings.corner.vdd)},
      {"RISE_RAMP_FACTOR", format_number(settings.thresholds.full_ramp(1.0, measure::Edge::rise))},
      {"FALL_RAMP_FACTOR", format_number(settings.thresholds.full_ramp(1.0, measure::Edge::fall))},
      {"SHARP", format_number(settings.stimulus.sharp)},
      {"SETTLE", format_number(settings.stimulus.settle)},
      {"TIMES", stimulus.times},
      {"TEMPERATURE", format_number(settings.corner.temperature)},
      {"SOURCES", stimulus.sources},
      {"PINS", pins},
      {"CELL", cell},
      {"SAVES", stimulus.saves},
      {"RELTOL", format_number(settings.stimulus.reltol)},
      {"TRTOL", format_number(settings.stimulus.trtol)},
      {"MAXSTEP", format_number(settings.stimulus.max_step)},
      {"PRINT_STEP", format_number(settings.stimulus.print_step)},
  };
  point.request = {{"vdd", settings.corner.vdd},
                   {"thresholds", thresholds_to_json(settings.thresholds)},
                   {"measures", stimulus.measures}};
  point.label = label;
  return point;
}

int device_count(const std::string& subckt) {
  int count = 0;
  std::istringstream lines(subckt);
  std::string line;
  while (std::getline(lines, line)) {
    size_t first = line.find_first_not_of(" \t");
    if (first != std::string::npos && std::isalpha(static_cast<unsigned char>(line[first]))) ++count;
  }
  return count;
}

// Hand-out cost of a run: the simulated time, which sets the number of time steps at the fixed
// maximum step, times the cell's device count, which sets the work of each step
double run_cost(const DeckSettings& settings, const Stimulus& stimulus, const std::string& subckt, double transition,
                double settle) {
  double simulated = settings.stimulus.start;
  for (const auto& width : stimulus.step_widths) {
    if (width == "ramp_rise") simulated += settings.thresholds.full_ramp(transition, measure::Edge::rise);
    else if (width == "ramp_fall") simulated += settings.thresholds.full_ramp(transition, measure::Edge::fall);
    else simulated += settings.stimulus.sharp;
    simulated += settle;
  }
  return simulated * device_count(subckt);
}

}  // namespace

spice::Point deck_point(const DeckSettings& settings, const std::string& cell, const std::string& subckt,
                        const std::string& pins, const Stimulus& stimulus, const std::string& title, double transition,
                        double load, const std::string& label) {
  spice::Point point = common_point(settings, "decks/arc.sp", cell, subckt, pins, stimulus, title, label);
  point.fixed["SETTLE_PER_FARAD"] = format_number(settings.stimulus.settle_per_farad);
  point.fixed["LOADS"] = stimulus.loads;
  point.parameters = {{"TR", transition * settings.time_unit}, {"CL", load * settings.capacitance_unit}};
  double settle = settings.stimulus.settle + point.parameters["CL"] * settings.stimulus.settle_per_farad;
  point.cost = run_cost(settings, stimulus, subckt, point.parameters["TR"], settle);
  return point;
}

spice::Point capacitance_point(const DeckSettings& settings, const std::string& cell, const std::string& subckt,
                               const std::string& pins, const Stimulus& stimulus, const std::string& title,
                               double transition, const std::string& label) {
  if (!stimulus.loads.empty()) throw Error(label + ": a pin capacitance run loads no output");
  spice::Point point = common_point(settings, "decks/pin_capacitance.sp", cell, subckt, pins, stimulus, title, label);
  point.fixed["MAXSTEP"] = format_number(settings.stimulus.capacitance_max_step);
  point.parameters = {{"TR", transition * settings.time_unit}};
  point.cost = run_cost(settings, stimulus, subckt, point.parameters["TR"], settings.stimulus.settle);
  return point;
}

}  // namespace dd::cell
