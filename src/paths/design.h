#pragma once

#include <cstdint>
#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "liberty/library.h"
#include "measure/waveform.h"

namespace dd::paths {

// MAPPED NETLIST

struct Instance {
  std::string name;
  std::string cell;
  std::map<std::string, int> pins;  // cell pin -> net index
};

// One flat module as Yosys writes it with -noattr -noexpr: ports, wires, cell instances and assigns.
// Nets joined by an assign share one index; the constants 1'b0 and 1'b1 are the nets "0" and "1".
struct Netlist {
  std::string module;
  std::vector<std::string> nets;  // net index -> first name seen
  std::map<std::string, int> net_of_name;
  std::vector<std::string> inputs, outputs;  // port names in declaration order
  std::vector<Instance> instances;

  int net(const std::string& name) const;         // throws when the name is not a net
  int pin_net(const std::string& sta_pin) const;  // "port" or "INSTANCE/PIN", as STA names them
  const Instance& instance(const std::string& name) const;
};

Netlist read_netlist(const std::filesystem::path& path);
Netlist read_netlist_text(const std::string& text, const std::string& source);

// LOGIC MODEL

enum class Logic : std::uint8_t { zero, one, unknown };

// A Liberty function such as "!RESET_B", "(A * B) + C'" or "IQ", read once and evaluated on names.
class Expression {
 public:
  Expression() = default;
  static Expression parse(const std::string& text, const std::string& what);
  bool empty() const { return !root_; }
  Logic evaluate(const std::map<std::string, Logic>& values) const;
  std::vector<std::string> names() const;

  struct Node;

 private:
  std::shared_ptr<const Node> root_;
};

// What the zero-delay simulation needs of a cell: its pins and an ff or latch group.
struct CellModel {
  std::string name;
  std::vector<std::string> inputs;
  std::map<std::string, Expression> outputs;  // pin -> function of inputs and state variables
  std::string kind;                           // ff, latch or empty
  std::string state, state_inverse;           // IQ, IQN
  Expression clocked_on, next_state;          // ff
  Expression enable, data_in;                 // latch
  Expression clear, preset;
  char clear_preset_var1 = 'L', clear_preset_var2 = 'L';
};

CellModel cell_model(const liberty::Cell& cell);

// STIMULUS

// One input port toggling at step `step` of the stimulus (steps are equally spaced in time).
struct Toggle {
  int port = 0;  // index into Netlist::inputs
  measure::Edge edge = measure::Edge::rise;
};

struct Stimulus {
  std::vector<Logic> initial;  // per input port, zero or one
  std::vector<Toggle> toggles;
  int occurrence = 0;  // which start edge of the start port the measured path follows, from 1
};

struct SearchLimits {
  int attempts = 400;
  int steps = 16;
  std::uint32_t seed = 1;
  std::vector<std::pair<int, int>> exclusive;  // input ports never high together
};

// Looks, by seeded random walks over single-port toggles, for the shortest stimulus whose last toggle is
// `start_port` making `start_edge` while every net is known, and that toggle moves `end_net` in
// direction `end_edge`. Throws dd::Error naming the path when no walk within the limits does.
Stimulus find_stimulus(const Netlist& netlist, const std::map<std::string, CellModel>& models, int start_port,
                       measure::Edge start_edge, int end_net, measure::Edge end_edge, const SearchLimits& limits,
                       const std::string& what);

}  // namespace dd::paths
