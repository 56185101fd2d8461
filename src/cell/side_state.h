#pragma once

#include <map>
#include <string>
#include <vector>

namespace dd::cell {

using Figures = std::map<std::string, double>;  // NAME.delay and NAME.slew of one run

struct SideChoice {
  std::vector<std::vector<size_t>> groups;  // states that agree within the band at every probe
  std::vector<size_t> run;                  // one state of each group that is slowest at some probe
  bool single = false;                      // one state is slowest at all five probes
};

// figures[state][probe]. States whose delays and slews agree within `band` (relative) or `floor`
// (seconds), whichever is larger, at every probe are one group, represented by its first state.
// The groups that run are the fewest whose figures come within that band of the largest delay and
// slew of every edge at every probe.
SideChoice pick_side_states(const std::vector<std::vector<Figures>>& figures, double band, double floor);

// At one point, the largest of each figure over the states, with the state that gave it. Delay and
// slew are taken separately, so each table stays as smooth as the slowest state's own figures.
Figures slowest(const std::vector<Figures>& by_state, std::map<std::string, size_t>* chosen = nullptr);

}  // namespace dd::cell
