#include "paths/design.h"

#include <algorithm>
#include <cctype>
#include <cstdint>
#include <fstream>
#include <numeric>
#include <random>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace dd::paths {

namespace fs = std::filesystem;

// VERILOG TOKENS

namespace {

struct Token {
  std::string text;
  int line = 0;
  bool name = false;  // identifier or escaped identifier
};

std::vector<Token> tokenize(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  size_t i = 0;
  auto is_name_start = [](char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; };
  auto is_name_char = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; };
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (text.compare(i, 2, "//") == 0) {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (text.compare(i, 2, "/*") == 0 || text.compare(i, 2, "(*") == 0) {
      std::string close = text[i] == '/' ? "*/" : "*)";
      size_t end = text.find(close, i + 2);
      if (end == std::string::npos) throw Error(source + ":" + std::to_string(line) + ": unterminated comment");
      line += static_cast<int>(
          std::count(text.begin() + static_cast<long>(i), text.begin() + static_cast<long>(end), '\n'));
      i = end + 2;
    } else if (c == '\\') {
      size_t start = ++i;
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) ++i;
      tokens.push_back({text.substr(start, i - start), line, true});
    } else if (is_name_start(c)) {
      size_t start = i;
      while (i < text.size() && is_name_char(text[i])) ++i;
      tokens.push_back({text.substr(start, i - start), line, true});
    } else if (std::isdigit(static_cast<unsigned char>(c))) {
      size_t start = i;
      while (i < text.size() &&
             (std::isalnum(static_cast<unsigned char>(text[i])) || text[i] == '\'' || text[i] == '_'))
        ++i;
      tokens.push_back({text.substr(start, i - start), line, false});
    } else {
      tokens.push_back({std::string(1, c), line, false});
      ++i;
    }
  }
  return tokens;
}

class NetlistParser {
 public:
  NetlistParser(const std::string& text, const std::string& source)
      : tokens_(tokenize(text, source)), source_(source) {}

  Netlist parse() {
    expect("module");
    netlist_.module = name("module name");
    if (accept("(")) {
      if (!accept(")")) {
        port_order_.push_back(name("port"));
        while (accept(",")) port_order_.push_back(name("port"));
        expect(")");
      }
    }
    expect(";");

    while (true) {
      const Token& token = peek("endmodule");
      if (token.text == "endmodule") {
        ++position_;
        break;
      }
      if (token.text == "input" || token.text == "output" || token.text == "inout") {
        declaration(true);
      } else if (token.text == "wire" || token.text == "reg") {
        declaration(false);
      } else if (token.text == "assign") {
        ++position_;
        int left = reference();
        expect("=");
        int right = reference();
        expect(";");
        join(left, right);
      } else if (token.name) {
        instance();
      } else {
        fail(token, "unexpected '" + token.text + "'");
      }
    }

    for (const auto& port : port_order_)
      if (!directions_.count(port)) throw Error(source_ + ": port " + port + " has no direction");
    return finish();
  }

 private:
  std::vector<Token> tokens_;
  std::string source_;
  size_t position_ = 0;
  Netlist netlist_;
  std::vector<std::string> port_order_;
  std::map<std::string, std::string> directions_;
  std::vector<std::string> names_;  // temporary net id -> name
  std::map<std::string, int> ids_;
  std::vector<int> parent_;
  struct Pending {
    std::string name, cell;
    std::map<std::string, int> pins;
  };
  std::vector<Pending> instances_;

  [[noreturn]] void fail(const Token& token, const std::string& message) const {
    throw Error(source_ + ":" + std::to_string(token.line) + ": " + message);
  }

  const Token& peek(const char* wanted) const {
    if (position_ >= tokens_.size())
      throw Error(source_ + ": the file ends where " + std::string(wanted) + " was expected");
    return tokens_[position_];
  }

  bool accept(const std::string& text) {
    if (position_ < tokens_.size() && tokens_[position_].text == text) {
      ++position_;
      return true;
    }
    return false;
  }

  void expect(const std::string& text) {
    const Token& token = peek(text.c_str());
    if (token.text != text) fail(token, "expected '" + text + "', found '" + token.text + "'");
    ++position_;
  }

  std::string name(const char* what) {
    const Token& token = peek(what);
    if (!token.name) fail(token, std::string("expected a ") + what + ", found '" + token.text + "'");
    ++position_;
    return token.text;
  }

  int integer(const char* what) {
    const Token& token = peek(what);
    bool digits = !token.text.empty() && token.text.size() < 9;
    for (char c : token.text) digits = digits && std::isdigit(static_cast<unsigned char>(c));
    if (!digits) fail(token, std::string("expected ") + what + ", found '" + token.text + "'");
    ++position_;
    return std::stoi(token.text);
  }

  int add_net(const std::string& net) {
    auto found = ids_.find(net);
    if (found != ids_.end()) return found->second;
    int id = static_cast<int>(names_.size());
    names_.push_back(net);
    parent_.push_back(id);
    ids_[net] = id;
    return id;
  }

  int root(int id) const {
    while (parent_[static_cast<size_t>(id)] != id) id = parent_[static_cast<size_t>(id)];
    return id;
  }

  void join(int a, int b) {
    a = root(a);
    b = root(b);
    if (a != b) parent_[static_cast<size_t>(std::max(a, b))] = std::min(a, b);
  }

  void declaration(bool port) {
    const Token& keyword = tokens_[position_++];
    int msb = 0, lsb = 0;
    bool bus = false;
    if (accept("[")) {
      msb = integer("a bus bound");
      expect(":");
      lsb = integer("a bus bound");
      expect("]");
      bus = true;
    }
    do {
      std::string base = name("net name");
      if (port) {
        if (keyword.text == "inout") fail(keyword, "inout port " + base + " is not supported");
        if (std::find(port_order_.begin(), port_order_.end(), base) == port_order_.end())
          fail(keyword, base + " is declared as a port but is not in the port list");
        directions_[base] = keyword.text;
      }
      int step = msb >= lsb ? -1 : 1;
      for (int bit = msb;; bit += step) {
        std::string net = bus ? base + "[" + std::to_string(bit) + "]" : base;
        add_net(net);
        if (port) {
          auto& list = keyword.text == "input" ? netlist_.inputs : netlist_.outputs;
          if (std::find(list.begin(), list.end(), net) == list.end()) list.push_back(net);
        }
        if (bit == lsb) break;
      }
    } while (accept(","));
    expect(";");
  }

  // A net: name, name[bit] or a one-bit constant
  int reference() {
    const Token& token = peek("a net");
    if (!token.name) {
      std::string text = token.text;
      if (text == "1'b0" || text == "1'h0" || text == "1'd0") {
        ++position_;
        return add_net("0");
      }
      if (text == "1'b1" || text == "1'h1" || text == "1'd1") {
        ++position_;
        return add_net("1");
      }
      fail(token, "expected a net or a one-bit constant, found '" + text + "'");
    }
    ++position_;
    std::string net = token.text;
    if (accept("[")) {
      net += "[" + std::to_string(integer("a bit index")) + "]";
      expect("]");
    }
    auto found = ids_.find(net);
    if (found == ids_.end()) fail(token, "net " + net + " is not declared");
    return found->second;
  }

  void instance() {
    Pending pending;
    pending.cell = name("cell name");
    if (accept("#")) {
      expect("(");
      for (int depth = 1; depth > 0; ++position_) {
        const Token& token = peek("')'");
        if (token.text == "(") ++depth;
        if (token.text == ")") --depth;
      }
    }
    const Token& where = peek("instance name");
    pending.name = name("instance name");
    expect("(");
    if (!accept(")")) {
      do {
        expect(".");
        std::string pin = name("pin name");
        expect("(");
        if (accept(")")) continue;  // left open
        int net = reference();
        expect(")");
        if (pending.pins.count(pin)) fail(where, "pin " + pin + " of " + pending.name + " is connected twice");
        pending.pins[pin] = net;
      } while (accept(","));
      expect(")");
    }
    expect(";");
    for (const auto& other : instances_)
      if (other.name == pending.name) fail(where, "instance " + pending.name + " appears twice");
    instances_.push_back(std::move(pending));
  }

  Netlist finish() {
    // one index per joined group, named after a port where the group holds one
    std::set<std::string> ports(port_order_.begin(), port_order_.end());
    std::map<int, int> index_of_root;
    std::vector<int> order(names_.size());
    std::iota(order.begin(), order.end(), 0);
    std::stable_partition(order.begin(), order.end(),
                          [&](int id) { return ports.count(names_[static_cast<size_t>(id)]) > 0; });
    for (int id : order) {
      int group = root(id);
      if (!index_of_root.count(group)) {
        index_of_root[group] = static_cast<int>(netlist_.nets.size());
        netlist_.nets.push_back(names_[static_cast<size_t>(id)]);
      }
    }
    for (size_t id = 0; id < names_.size(); ++id)
      netlist_.net_of_name[names_[id]] = index_of_root[root(static_cast<int>(id))];

    for (auto& pending : instances_) {
      Instance instance{pending.name, pending.cell, {}};
      for (const auto& [pin, id] : pending.pins) instance.pins[pin] = index_of_root[root(id)];
      netlist_.instances.push_back(std::move(instance));
    }
    return netlist_;
  }
};

}  // namespace

// NETLIST

int Netlist::net(const std::string& name) const {
  auto found = net_of_name.find(name);
  if (found == net_of_name.end()) throw Error(module + ": no net " + name);
  return found->second;
}

const Instance& Netlist::instance(const std::string& name) const {
  for (const auto& instance : instances)
    if (instance.name == name) return instance;
  throw Error(module + ": no instance " + name);
}

int Netlist::pin_net(const std::string& sta_pin) const {
  size_t slash = sta_pin.rfind('/');
  if (slash == std::string::npos) {
    bool port = std::find(inputs.begin(), inputs.end(), sta_pin) != inputs.end() ||
                std::find(outputs.begin(), outputs.end(), sta_pin) != outputs.end();
    if (!port) throw Error(module + ": " + sta_pin + " is neither a port nor an INSTANCE/PIN");
    return net(sta_pin);
  }
  const Instance& owner = instance(sta_pin.substr(0, slash));
  std::string pin = sta_pin.substr(slash + 1);
  auto found = owner.pins.find(pin);
  if (found == owner.pins.end()) throw Error(module + ": pin " + sta_pin + " is not connected");
  return found->second;
}

Netlist read_netlist_text(const std::string& text, const std::string& source) {
  return NetlistParser(text, source).parse();
}

Netlist read_netlist(const fs::path& path) { return read_netlist_text(read_text(path), path.string()); }

// EXPRESSIONS

struct Expression::Node {
  enum class Kind { constant, name, negation, conjunction, disjunction, exclusive } kind = Kind::constant;
  Logic value = Logic::zero;
  std::string name;
  std::shared_ptr<const Node> left, right;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

Logic negate(Logic a) {
  if (a == Logic::unknown) return a;
  return a == Logic::one ? Logic::zero : Logic::one;
}

Logic conjunction(Logic a, Logic b) {
  if (a == Logic::zero || b == Logic::zero) return Logic::zero;
  if (a == Logic::one && b == Logic::one) return Logic::one;
  return Logic::unknown;
}

Logic disjunction(Logic a, Logic b) {
  if (a == Logic::one || b == Logic::one) return Logic::one;
  if (a == Logic::zero && b == Logic::zero) return Logic::zero;
  return Logic::unknown;
}

Logic exclusive(Logic a, Logic b) {
  if (a == Logic::unknown || b == Logic::unknown) return Logic::unknown;
  return a == b ? Logic::zero : Logic::one;
}

class ExpressionParser {
 public:
  ExpressionParser(const std::string& text, const std::string& what) : text_(text), what_(what) {}

  NodePointer parse() {
    NodePointer node = disjunction_of();
    skip();
    if (position_ != text_.size()) fail("unexpected '" + text_.substr(position_) + "'");
    return node;
  }

 private:
  const std::string& text_;
  const std::string& what_;
  size_t position_ = 0;

  [[noreturn]] void fail(const std::string& message) const {
    throw Error(what_ + ": cannot read the function '" + text_ + "': " + message);
  }

  void skip() {
    while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
  }

  char next() {
    skip();
    return position_ < text_.size() ? text_[position_] : '\0';
  }

  static NodePointer join(Node::Kind kind, NodePointer left, NodePointer right) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
  }

  NodePointer disjunction_of() {
    NodePointer node = exclusive_of();
    while (next() == '+' || next() == '|') {
      ++position_;
      node = join(Node::Kind::disjunction, node, exclusive_of());
    }
    return node;
  }

  NodePointer exclusive_of() {
    NodePointer node = conjunction_of();
    while (next() == '^') {
      ++position_;
      node = join(Node::Kind::exclusive, node, conjunction_of());
    }
    return node;
  }

  // a space between two operands is an AND as well
  NodePointer conjunction_of() {
    NodePointer node = unary();
    while (true) {
      char c = next();
      if (c == '*' || c == '&') {
        ++position_;
      } else if (!(c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_')) {
        break;
      }
      node = join(Node::Kind::conjunction, node, unary());
    }
    return node;
  }

  NodePointer unary() {
    if (next() == '!') {
      ++position_;
      return join(Node::Kind::negation, unary(), nullptr);
    }
    NodePointer node = primary();
    while (next() == '\'') {
      ++position_;
      node = join(Node::Kind::negation, node, nullptr);
    }
    return node;
  }

  NodePointer primary() {
    char c = next();
    if (c == '(') {
      ++position_;
      NodePointer node = disjunction_of();
      if (next() != ')') fail("missing ')'");
      ++position_;
      return node;
    }
    if (c == '0' || c == '1') {
      ++position_;
      auto node = std::make_shared<Node>();
      node->value = c == '1' ? Logic::one : Logic::zero;
      return node;
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t start = position_;
      while (position_ < text_.size() &&
             (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_' ||
              text_[position_] == '[' || text_[position_] == ']'))
        ++position_;
      auto node = std::make_shared<Node>();
      node->kind = Node::Kind::name;
      node->name = text_.substr(start, position_ - start);
      return node;
    }
    fail(c ? std::string("unexpected '") + c + "'" : std::string("it ends early"));
  }
};

Logic evaluate_node(const Node& node, const std::map<std::string, Logic>& values) {
  switch (node.kind) {
    case Node::Kind::constant:
      return node.value;
    case Node::Kind::name: {
      auto found = values.find(node.name);
      if (found == values.end())
        throw Error("the function names " + node.name + ", which is no pin or state of the cell");
      return found->second;
    }
    case Node::Kind::negation:
      return negate(evaluate_node(*node.left, values));
    case Node::Kind::conjunction:
      return conjunction(evaluate_node(*node.left, values), evaluate_node(*node.right, values));
    case Node::Kind::disjunction:
      return disjunction(evaluate_node(*node.left, values), evaluate_node(*node.right, values));
    case Node::Kind::exclusive:
      return exclusive(evaluate_node(*node.left, values), evaluate_node(*node.right, values));
  }
  return Logic::unknown;
}

void collect_names(const Node& node, std::vector<std::string>& names) {
  if (node.kind == Node::Kind::name && std::find(names.begin(), names.end(), node.name) == names.end())
    names.push_back(node.name);
  if (node.left) collect_names(*node.left, names);
  if (node.right) collect_names(*node.right, names);
}

}  // namespace

Expression Expression::parse(const std::string& text, const std::string& what) {
  Expression expression;
  expression.root_ = ExpressionParser(text, what).parse();
  return expression;
}

Logic Expression::evaluate(const std::map<std::string, Logic>& values) const {
  if (!root_) throw Error("an empty function was evaluated");
  return evaluate_node(*root_, values);
}

std::vector<std::string> Expression::names() const {
  std::vector<std::string> names;
  if (root_) collect_names(*root_, names);
  return names;
}

// CELL MODEL

CellModel cell_model(const liberty::Cell& cell) {
  CellModel model;
  model.name = cell.name;
  for (const auto& pin : cell.pins) {
    if (pin.direction == "input") {
      model.inputs.push_back(pin.name);
    } else if (pin.direction == "output") {
      if (pin.function.empty()) throw Error(cell.name + ": output " + pin.name + " has no function");
      model.outputs[pin.name] = Expression::parse(pin.function, cell.name + "/" + pin.name);
    } else {
      throw Error(cell.name + ": pin " + pin.name + " has direction '" + pin.direction + "'");
    }
  }
  if (cell.state.size() > 1) throw Error(cell.name + ": more than one ff or latch group");
  if (cell.state.empty()) return model;

  const auto& state = cell.state.front();
  model.kind = state.kind;
  model.state = state.variable_1;
  model.state_inverse = state.variable_2;
  for (const auto& [name, value] : state.attributes) {
    std::string what = cell.name + " " + state.kind + " " + name;
    if (name == "clocked_on")
      model.clocked_on = Expression::parse(value, what);
    else if (name == "next_state")
      model.next_state = Expression::parse(value, what);
    else if (name == "enable")
      model.enable = Expression::parse(value, what);
    else if (name == "data_in")
      model.data_in = Expression::parse(value, what);
    else if (name == "clear")
      model.clear = Expression::parse(value, what);
    else if (name == "preset")
      model.preset = Expression::parse(value, what);
    else if (name == "clear_preset_var1" && !value.empty())
      model.clear_preset_var1 = value.front();
    else if (name == "clear_preset_var2" && !value.empty())
      model.clear_preset_var2 = value.front();
    else
      throw Error(cell.name + ": " + state.kind + " attribute " + name + " is not modelled");
  }
  bool complete = model.kind == "ff" ? !model.clocked_on.empty() && !model.next_state.empty()
                                     : !model.enable.empty() && !model.data_in.empty();
  if (model.kind != "ff" && model.kind != "latch") throw Error(cell.name + ": unknown state group " + model.kind);
  if (!complete) throw Error(cell.name + ": the " + model.kind + " group lacks its clock or data function");
  return model;
}

// SIMULATION

namespace {

Logic from_code(char code, Logic held) {
  switch (code) {
    case 'L':
      return Logic::zero;
    case 'H':
      return Logic::one;
    case 'N':
      return held;
    case 'T':
      return negate(held);
    default:
      return Logic::unknown;
  }
}

// Zero-delay, three-valued simulation of a mapped netlist. Flip-flops take the next state from the
// net values before the event, as the hardware does when one clock edge moves several of them.
class Simulator {
 public:
  Simulator(const Netlist& netlist, const std::map<std::string, CellModel>& models) : netlist_(netlist) {
    std::vector<int> drivers(netlist.nets.size(), 0);
    for (const auto& port : netlist.inputs) {
      ports_.push_back(netlist.net(port));
      ++drivers[static_cast<size_t>(ports_.back())];
    }
    for (const char* constant : {"0", "1"}) {
      auto found = netlist.net_of_name.find(constant);
      if (found != netlist.net_of_name.end()) ++drivers[static_cast<size_t>(found->second)];
    }
    for (const auto& instance : netlist.instances) {
      auto found = models.find(instance.cell);
      if (found == models.end())
        throw Error(netlist.module + ": no library cell " + instance.cell + " for " + instance.name);
      const CellModel& model = found->second;
      for (const auto& input : model.inputs)
        if (!instance.pins.count(input))
          throw Error(netlist.module + ": input " + instance.name + "/" + input + " is not connected");
      for (const auto& [pin, net] : instance.pins) {
        bool known =
            model.outputs.count(pin) || std::find(model.inputs.begin(), model.inputs.end(), pin) != model.inputs.end();
        if (!known) throw Error(netlist.module + ": " + instance.cell + " has no pin " + pin);
        if (model.outputs.count(pin)) ++drivers[static_cast<size_t>(net)];
      }
      models_.push_back(&model);
    }
    for (size_t net = 0; net < drivers.size(); ++net) {
      if (drivers[net] > 1)
        throw Error(netlist.module + ": net " + netlist.nets[net] + " has " + std::to_string(drivers[net]) +
                    " drivers");
      if (drivers[net] == 1) driven_.push_back(static_cast<int>(net));
    }
  }

  int port_net(int port) const { return ports_[static_cast<size_t>(port)]; }
  Logic value(int net) const { return values_[static_cast<size_t>(net)]; }

  bool all_known() const {
    for (int net : driven_)
      if (values_[static_cast<size_t>(net)] == Logic::unknown) return false;
    return true;
  }

  void start(const std::vector<Logic>& initial) {
    values_.assign(netlist_.nets.size(), Logic::unknown);
    state_.assign(netlist_.instances.size(), Logic::unknown);
    clock_.assign(netlist_.instances.size(), Logic::unknown);
    for (size_t port = 0; port < ports_.size(); ++port) values_[static_cast<size_t>(ports_[port])] = initial[port];
    set_constants();
    settle(values_);
  }

  void toggle(int port) {
    std::vector<Logic> before = values_;
    Logic& value = values_[static_cast<size_t>(ports_[static_cast<size_t>(port)])];
    value = negate(value);
    settle(before);
  }

 private:
  const Netlist& netlist_;
  std::vector<const CellModel*> models_;
  std::vector<int> ports_;
  std::vector<int> driven_;
  std::vector<Logic> values_, state_, clock_;

  void set_constants() {
    auto zero = netlist_.net_of_name.find("0");
    if (zero != netlist_.net_of_name.end()) values_[static_cast<size_t>(zero->second)] = Logic::zero;
    auto one = netlist_.net_of_name.find("1");
    if (one != netlist_.net_of_name.end()) values_[static_cast<size_t>(one->second)] = Logic::one;
  }

  std::map<std::string, Logic> pin_values(size_t i, const std::vector<Logic>& values) const {
    std::map<std::string, Logic> pins;
    const Instance& instance = netlist_.instances[i];
    for (const auto& input : models_[i]->inputs) pins[input] = values[static_cast<size_t>(instance.pins.at(input))];
    return pins;
  }

  void settle(const std::vector<Logic>& before) {
    // each pass moves at least one cell, so a loop-free netlist settles within a pass per cell
    int limit = 2 * static_cast<int>(netlist_.instances.size()) + 2;
    for (int pass = 0; pass < limit; ++pass) {
      bool changed = false;
      for (size_t i = 0; i < netlist_.instances.size(); ++i) changed |= evaluate(i, before);
      if (!changed) return;
    }
    throw Error(netlist_.module + ": the netlist does not settle; a combinational loop?");
  }

  bool evaluate(size_t i, const std::vector<Logic>& before) {
    const CellModel& model = *models_[i];
    const Instance& instance = netlist_.instances[i];
    std::map<std::string, Logic> pins = pin_values(i, values_);
    Logic& state = state_[i];
    Logic held = state;
    bool both = false;

    if (model.kind == "ff") {
      Logic clock = model.clocked_on.evaluate(pins);
      Logic& last = clock_[i];
      if (clock != last) {
        Logic next = model.next_state.evaluate(pin_values(i, before));
        if (last == Logic::zero && clock == Logic::one)
          state = next;
        else if (last != Logic::one && clock != Logic::zero && state != next)
          state = Logic::unknown;
        last = clock;
      }
    } else if (model.kind == "latch") {
      Logic enable = model.enable.evaluate(pins);
      Logic data = model.data_in.evaluate(pins);
      if (enable == Logic::one)
        state = data;
      else if (enable == Logic::unknown && state != data)
        state = Logic::unknown;
    }

    if (!model.kind.empty()) {
      Logic clear = model.clear.empty() ? Logic::zero : model.clear.evaluate(pins);
      Logic preset = model.preset.empty() ? Logic::zero : model.preset.evaluate(pins);
      if (clear == Logic::one && preset == Logic::one) {
        state = from_code(model.clear_preset_var1, state);
        both = true;
      } else if (clear == Logic::one) {
        state = Logic::zero;
      } else if (preset == Logic::one) {
        state = Logic::one;
      } else if ((clear == Logic::unknown && state != Logic::zero) ||
                 (preset == Logic::unknown && state != Logic::one)) {
        state = Logic::unknown;
      }
      pins[model.state] = state;
      if (!model.state_inverse.empty())
        pins[model.state_inverse] = both ? from_code(model.clear_preset_var2, negate(state)) : negate(state);
    }

    bool changed = state != held;
    for (const auto& [pin, function] : model.outputs) {
      auto connected = instance.pins.find(pin);
      if (connected == instance.pins.end()) continue;
      Logic value = function.evaluate(pins);
      Logic& net = values_[static_cast<size_t>(connected->second)];
      if (net != value) {
        net = value;
        changed = true;
      }
    }
    return changed;
  }
};

}  // namespace

// STIMULUS

Stimulus find_stimulus(const Netlist& netlist, const std::map<std::string, CellModel>& models, int start_port,
                       measure::Edge start_edge, int end_net, measure::Edge end_edge, const SearchLimits& limits,
                       const std::string& what) {
  Simulator simulator(netlist, models);
  int ports = static_cast<int>(netlist.inputs.size());
  if (start_port < 0 || start_port >= ports) throw Error(what + ": the start is not an input port");
  Logic end_from = end_edge == measure::Edge::rise ? Logic::zero : Logic::one;
  Logic end_to = negate(end_from);

  auto may_rise = [&](int port) {
    for (const auto& [a, b] : limits.exclusive) {
      int other = port == a ? b : port == b ? a : -1;
      if (other >= 0 && simulator.value(simulator.port_net(other)) == Logic::one) return false;
    }
    return true;
  };

  // generator() % n rather than a distribution, so the walks are the same with every standard library
  std::mt19937 generator(limits.seed);
  Stimulus best;
  size_t best_length = SIZE_MAX;
  for (int attempt = 0; attempt < limits.attempts; ++attempt) {
    Stimulus stimulus;
    for (int port = 0; port < ports; ++port) stimulus.initial.push_back(generator() % 2 ? Logic::one : Logic::zero);
    for (const auto& [a, b] : limits.exclusive)
      if (stimulus.initial[static_cast<size_t>(a)] == Logic::one)
        stimulus.initial[static_cast<size_t>(b)] = Logic::zero;
    simulator.start(stimulus.initial);

    for (int step = 0; step < limits.steps && stimulus.toggles.size() + 1 < best_length; ++step) {
      int port = static_cast<int>(generator() % static_cast<std::uint32_t>(ports));
      Logic level = simulator.value(simulator.port_net(port));
      if (level == Logic::zero && !may_rise(port)) continue;
      Toggle toggle{port, level == Logic::one ? measure::Edge::fall : measure::Edge::rise};
      bool ready = simulator.all_known() && simulator.value(end_net) == end_from;
      simulator.toggle(port);
      stimulus.toggles.push_back(toggle);

      if (ready && port == start_port && toggle.edge == start_edge && simulator.value(end_net) == end_to) {
        best = stimulus;
        best_length = stimulus.toggles.size();
        break;
      }
    }
  }
  if (best_length == SIZE_MAX)
    throw Error(what + ": no stimulus within " + std::to_string(limits.attempts) + " walks of " +
                std::to_string(limits.steps) + " toggles makes this path switch");

  for (const auto& toggle : best.toggles)
    if (toggle.port == start_port && toggle.edge == start_edge) ++best.occurrence;
  return best;
}

}  // namespace dd::paths
