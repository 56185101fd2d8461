#include "cell/side_state.h"

#include <cmath>

#include "common/error.h"

namespace dd::cell {

namespace {

bool ends_with(const std::string& text, const std::string& tail) {
  return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

bool agree(const std::vector<Figures>& a, const std::vector<Figures>& b, double band, double floor) {
  for (size_t probe = 0; probe < a.size(); ++probe) {
    for (const auto& [key, value] : a[probe]) {
      auto other = b[probe].find(key);
      if (other == b[probe].end()) return false;
      double scale = std::max(std::fabs(value), std::fabs(other->second));
      if (std::fabs(value - other->second) > std::max(band * scale, floor)) return false;
    }
  }
  return true;
}

}  // namespace

SideChoice pick_side_states(const std::vector<std::vector<Figures>>& figures, double band, double floor) {
  if (figures.empty()) throw Error("side-state probe has no state");
  size_t probes = figures[0].size();
  for (const auto& state : figures)
    if (state.size() != probes || probes == 0) throw Error("side-state probe: every state needs every probe");

  SideChoice choice;
  for (size_t s = 0; s < figures.size(); ++s) {
    bool placed = false;
    for (auto& group : choice.groups) {
      if (agree(figures[group[0]], figures[s], band, floor)) {
        group.push_back(s);
        placed = true;
        break;
      }
    }
    if (!placed) choice.groups.push_back({s});
  }

  // every (probe, figure) pair is covered by the groups that come within the band of its largest value
  std::vector<std::vector<size_t>> covers(choice.groups.size());
  size_t pairs = 0;
  for (size_t probe = 0; probe < probes; ++probe) {
    for (const auto& [key, value] : figures[choice.groups[0][0]][probe]) {
      if (!ends_with(key, ".delay") && !ends_with(key, ".slew")) continue;
      double largest = value;
      for (const auto& group : choice.groups) {
        auto found = figures[group[0]][probe].find(key);
        if (found == figures[group[0]][probe].end()) throw Error("side-state probe: a state lacks " + key);
        largest = std::max(largest, found->second);
      }
      double margin = std::max(band * std::fabs(largest), floor);
      for (size_t g = 0; g < choice.groups.size(); ++g)
        if (figures[choice.groups[g][0]][probe].at(key) >= largest - margin) covers[g].push_back(pairs);
      ++pairs;
    }
  }

  // fewest groups that cover every pair, the group covering most first
  std::vector<bool> covered(pairs, false);
  std::vector<bool> taken(choice.groups.size(), false);
  size_t left = pairs;
  while (left > 0) {
    size_t best = 0, best_count = 0;
    for (size_t g = 0; g < choice.groups.size(); ++g) {
      if (taken[g]) continue;
      size_t count = 0;
      for (size_t pair : covers[g]) count += !covered[pair];
      if (count > best_count) {
        best = g;
        best_count = count;
      }
    }
    if (best_count == 0) throw Error("side-state probe: a figure has no slowest state");
    taken[best] = true;
    for (size_t pair : covers[best])
      if (!covered[pair]) {
        covered[pair] = true;
        --left;
      }
  }
  for (size_t g = 0; g < choice.groups.size(); ++g)
    if (taken[g]) choice.run.push_back(choice.groups[g][0]);
  choice.single = choice.run.size() == 1;
  return choice;
}

Figures slowest(const std::vector<Figures>& by_state, std::map<std::string, size_t>* chosen) {
  if (by_state.empty()) throw Error("no state to choose from");
  Figures out;
  for (const auto& [key, value] : by_state[0]) {
    size_t best = 0;
    for (size_t s = 1; s < by_state.size(); ++s) {
      auto found = by_state[s].find(key);
      if (found == by_state[s].end()) throw Error("a side state lacks " + key);
      if (found->second > by_state[best].at(key)) best = s;
    }
    out[key] = by_state[best].at(key);
    if (chosen) (*chosen)[key] = best;
  }
  return out;
}

}  // namespace dd::cell
