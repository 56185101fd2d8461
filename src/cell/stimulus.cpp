#include "cell/stimulus.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

#include "common/error.h"
#include "paths/design.h"
#include "spice/deck.h"

namespace dd::cell {

using measure::Edge;

namespace {

struct Change {
  int step;
  int from;
  int to;
  bool ramp;  // takes the point's transition
};

std::string level_text(int level) { return level ? "{vdd}" : "0"; }

std::string edge_time(int step, bool ramp, Edge edge) {
  std::string width = ramp ? (edge == Edge::rise ? "ramp_rise" : "ramp_fall") : "sharp";
  return "{t" + std::to_string(step) + "+" + width + "}";
}

Stimulus build(const CellConfig& cell, const Levels& start, const std::vector<Step>& steps,
               const std::string& measured_pin, double start_time, const std::string& where) {
  for (const auto& pin : cell.inputs)
    if (!start.count(pin)) throw Error(where + ": the start state does not give " + pin);
  for (const auto& [pin, level] : start)
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
      throw Error(where + ": " + pin + " is not an input of " + cell.name);

  // EDGES
  std::map<std::string, std::vector<Change>> changes;
  std::vector<std::string> widths;
  Levels now = start;
  for (size_t k = 0; k < steps.size(); ++k) {
    const Step& step = steps[k];
    int number = static_cast<int>(k) + 1;
    std::string width = "sharp";
    for (const auto& [pin, level] : step.changes) {
      if (!now.count(pin)) throw Error(where + ": step " + std::to_string(number) + " names " + pin + ", not an input");
      if (now[pin] == level) continue;
      bool ramp = pin == measured_pin && !step.outputs.empty();
      if (ramp) width = level ? "ramp_rise" : "ramp_fall";
      changes[pin].push_back({number, now[pin], level, ramp});
      now[pin] = level;
    }
    if (!step.outputs.empty() && width == "sharp")
      throw Error(where + ": step " + std::to_string(number) + " measures an output but " + measured_pin + " does not move");
    widths.push_back(width);
  }

  // SLOTS
  // step k begins at t_k and lasts its edge plus the settling time
  Stimulus stimulus;
  std::ostringstream times;
  times << ".param t1=" << spice::format_number(start_time) << "\n";
  for (size_t k = 0; k < steps.size(); ++k)
    times << ".param t" << k + 2 << "={t" << k + 1 << "+" << widths[k] << "+settle}\n";
  times << ".param tstop={t" << steps.size() + 1 << "}";
  stimulus.times = times.str();
  stimulus.step_widths = widths;

  // SOURCES
  std::ostringstream sources;
  for (size_t i = 0; i < cell.inputs.size(); ++i) {
    const std::string& pin = cell.inputs[i];
    sources << "V" << node(pin) << " " << node(pin) << " 0 PWL(0 " << level_text(start.at(pin));
    for (const auto& change : changes[pin]) {
      Edge edge = change.to ? Edge::rise : Edge::fall;
      sources << " {t" << change.step << "} " << level_text(change.from) << " " << edge_time(change.step, change.ramp, edge)
              << " " << level_text(change.to);
    }
    sources << ")" << (i + 1 < cell.inputs.size() ? "\n" : "");
  }
  stimulus.sources = sources.str();
  return stimulus;
}

}  // namespace

std::string node(const std::string& pin) {
  std::string out = pin;
  for (char& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return out;
}

Levels parse_levels(const std::string& text, const std::string& where) {
  Levels levels;
  std::istringstream words(text);
  std::string word;
  while (words >> word) {
    size_t equals = word.find('=');
    if (equals == std::string::npos || word[0] == '>') throw Error(where + ": '" + word + "' is not PIN=0 or PIN=1");
    std::string pin = word.substr(0, equals);
    std::string value = word.substr(equals + 1);
    if (value != "0" && value != "1") throw Error(where + ": '" + word + "' is not PIN=0 or PIN=1");
    if (levels.count(pin)) throw Error(where + ": " + pin + " is given twice");
    levels[pin] = value == "1";
  }
  return levels;
}

Step parse_step(const std::string& text, const std::string& where) {
  Step step;
  std::istringstream words(text);
  std::string word;
  std::string plain;
  while (words >> word) {
    if (word == "side") {
      step.side = true;
    } else if (word[0] == '>') {
      size_t equals = word.find('=');
      if (equals == std::string::npos) throw Error(where + ": '" + word + "' is not >PIN=rise or >PIN=fall");
      step.outputs.emplace_back(word.substr(1, equals - 1), measure::parse_edge(word.substr(equals + 1)));
    } else {
      plain += word + " ";
    }
  }
  step.changes = parse_levels(plain, where);
  if (step.side && (!step.changes.empty() || !step.outputs.empty()))
    throw Error(where + ": the side step sets nothing else");
  return step;
}

std::vector<Levels> side_states(const std::vector<std::string>& free) {
  std::vector<Levels> states;
  size_t count = size_t{1} << free.size();
  for (size_t code = 0; code < count; ++code) {
    Levels levels;
    for (size_t i = 0; i < free.size(); ++i) levels[free[i]] = (code >> (free.size() - 1 - i)) & 1;
    states.push_back(levels);
  }
  return states;
}

std::vector<Levels> legal_side_states(const ArcConfig& arc, const std::string& where) {
  if (arc.free.empty()) return {Levels{}};
  std::vector<Levels> states = side_states(arc.free);
  if (arc.legal.empty()) return states;
  paths::Expression legal = paths::Expression::parse(arc.legal, where + " legal");
  for (const auto& name : legal.names())
    if (std::find(arc.free.begin(), arc.free.end(), name) == arc.free.end())
      throw Error(where + ": legal names " + name + ", which is not a free pin");
  std::vector<Levels> kept;
  for (const auto& state : states) {
    std::map<std::string, paths::Logic> values;
    for (const auto& [pin, level] : state) values[pin] = level ? paths::Logic::one : paths::Logic::zero;
    if (legal.evaluate(values) == paths::Logic::one) kept.push_back(state);
  }
  if (kept.empty()) throw Error(where + ": no side state meets " + arc.legal);
  return kept;
}

std::string state_name(const Levels& levels) {
  if (levels.empty()) return "none";
  std::string name;
  for (const auto& [pin, level] : levels) name += (name.empty() ? "" : " ") + pin + "=" + std::to_string(level);
  return name;
}

Stimulus arc_stimulus(const CellConfig& cell, const ArcConfig& arc, const std::string& output, const Levels& side,
                      double start_time) {
  std::string where = cell.name + " arc " + arc.related + " to " + output;
  Levels start = parse_levels(arc.start, where + " start");
  std::vector<Step> steps;
  Levels levels = start;
  for (const auto& text : arc.steps) {
    Step step = parse_step(text, where);
    if (step.side) {
      // one pin at a time, in the listed order, so a latch closes before its data moves
      for (const auto& pin : arc.free) {
        if (!side.count(pin)) throw Error(where + ": the side state does not give " + pin);
        if (!levels.count(pin)) throw Error(where + ": the start state does not give " + pin);
        if (levels[pin] == side.at(pin)) continue;
        Step one;
        one.changes[pin] = side.at(pin);
        levels[pin] = side.at(pin);
        steps.push_back(one);
      }
      continue;
    }
    for (const auto& [pin, level] : step.changes) levels[pin] = level;
    // only this transient's output is measured
    std::vector<std::pair<std::string, Edge>> mine;
    for (const auto& item : step.outputs) {
      bool known = false;
      for (const auto& [pin, function] : cell.outputs) known = known || pin == item.first;
      if (!known) throw Error(where + ": " + item.first + " is not an output of " + cell.name);
      if (item.first == output) mine.push_back(item);
    }
    step.outputs = mine;
    steps.push_back(step);
  }

  Stimulus stimulus = build(cell, start, steps, arc.related, start_time, where);

  // MEASURES
  std::map<Edge, int> seen;
  std::set<Edge> measured;
  Levels now = start;
  for (const auto& step : steps) {
    Edge input_edge = Edge::rise;
    bool moved = false;
    for (const auto& [pin, level] : step.changes) {
      if (pin != arc.related || now[pin] == level) continue;
      input_edge = level ? Edge::rise : Edge::fall;
      moved = true;
    }
    if (moved) ++seen[input_edge];
    for (const auto& [pin, level] : step.changes) now[pin] = level;
    for (const auto& [pin, edge] : step.outputs) {
      if (!measured.insert(edge).second)
        throw Error(where + ": the " + std::string(measure::edge_name(edge)) + " edge of " + pin + " is measured twice");
      stimulus.measures.push_back({{"name", output + "." + measure::edge_name(edge)},
                                   {"kind", "arc"},
                                   {"input", node(arc.related)},
                                   {"input_edge", measure::edge_name(input_edge)},
                                   {"occurrence", seen[input_edge]},
                                   {"output", node(output)},
                                   {"output_edge", measure::edge_name(edge)}});
    }
  }
  if (stimulus.measures.empty()) throw Error(where + ": no step measures " + output);
  // every output carries the point's load, as the sign-off bench loads them, so the transients of
  // the outputs of one arc are the same deck
  stimulus.saves = "v(" + node(arc.related) + ")";
  for (const auto& [pin, function] : cell.outputs) {
    stimulus.saves += " v(" + node(pin) + ")";
    stimulus.loads += (stimulus.loads.empty() ? "" : "\n") + std::string("CLOAD_") + node(pin) + " " + node(pin) + " 0 {cl}";
  }
  return stimulus;
}

Stimulus capacitance_stimulus(const CellConfig& cell, const std::string& pin, const Levels& others, double settle,
                              double start_time) {
  std::string where = cell.name + " capacitance of " + pin;
  Levels start = others;
  start[pin] = 0;
  Step up;
  up.changes[pin] = 1;
  up.outputs.emplace_back(pin, Edge::rise);
  Step down;
  down.changes[pin] = 0;
  down.outputs.emplace_back(pin, Edge::fall);
  Stimulus stimulus = build(cell, start, {up, down}, pin, start_time, where);
  for (Edge edge : {Edge::rise, Edge::fall}) {
    stimulus.measures.push_back({{"name", pin + "." + measure::edge_name(edge)},
                                 {"kind", "charge"},
                                 {"current", "v" + node(pin) + "#branch"},
                                 {"input", node(pin)},
                                 {"input_edge", measure::edge_name(edge)},
                                 {"occurrence", 1},
                                 {"settle", settle}});
  }
  stimulus.saves = "v(" + node(pin) + ") i(v" + node(pin) + ")";
  stimulus.loads = "";
  return stimulus;
}

}  // namespace dd::cell
