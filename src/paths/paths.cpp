#include "paths/paths.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <nlohmann/json.hpp>
#include <set>

#include "cell/config.h"
#include "common/error.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "netlist/netlist.h"
#include "paths/design.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "spice/sweep.h"

namespace dd::paths {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// Ports move one at a time, this far apart, so every cell has settled before the next edge.
constexpr double lead_time = 1e-9;
constexpr double toggle_spacing = 2e-9;

using spice::format_number;

struct Library {
  std::map<std::string, CellModel> models;
  std::map<std::string, liberty::Cell> cells;
};

Library read_libraries(const fs::path& folder, const liberty::Header& shipped) {
  std::vector<fs::path> files;
  if (fs::is_directory(folder))
    for (const auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".lib") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw Error("no Liberty files in " + folder.string());

  Library library;
  for (const auto& file : files) {
    liberty::WrittenLibrary written = liberty::read_written(file);

    // STA crossed these thresholds, so SPICE has to cross the same ones
    const std::pair<const char*, double liberty::Header::*> thresholds[] = {
        {"input_threshold_pct_rise", &liberty::Header::input_threshold_pct_rise},
        {"input_threshold_pct_fall", &liberty::Header::input_threshold_pct_fall},
        {"output_threshold_pct_rise", &liberty::Header::output_threshold_pct_rise},
        {"output_threshold_pct_fall", &liberty::Header::output_threshold_pct_fall},
        {"slew_lower_threshold_pct_rise", &liberty::Header::slew_lower_threshold_pct_rise},
        {"slew_upper_threshold_pct_rise", &liberty::Header::slew_upper_threshold_pct_rise},
        {"slew_lower_threshold_pct_fall", &liberty::Header::slew_lower_threshold_pct_fall},
        {"slew_upper_threshold_pct_fall", &liberty::Header::slew_upper_threshold_pct_fall},
        {"slew_derate_from_library", &liberty::Header::slew_derate_from_library}};
    for (const auto& [name, member] : thresholds)
      if (written.header.*member != shipped.*member)
        throw Error(file.string() + ": " + name + " is " + format_number(written.header.*member) +
                    ", the shipped library has " + format_number(shipped.*member));

    for (const auto& cell : written.cells) {
      if (library.models.count(cell.name))
        throw Error("cell " + cell.name + " is in two libraries of " + folder.string());
      library.models[cell.name] = cell_model(cell);
      library.cells[cell.name] = cell;
    }
  }
  return library;
}

// Lower-case SPICE node names, unique after ngspice folds the case
class NodeNames {
 public:
  explicit NodeNames(const Netlist& netlist) {
    auto constant = [&](const char* name) {
      auto found = netlist.net_of_name.find(name);
      return found == netlist.net_of_name.end() ? -1 : found->second;
    };
    int zero = constant("0"), one = constant("1");
    std::set<std::string> taken{"0", "vdd", "gnd"};
    for (size_t net = 0; net < netlist.nets.size(); ++net) {
      std::string node = netlist.nets[net];
      for (char& c : node) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
      bool plain = !node.empty() && (std::isalpha(static_cast<unsigned char>(node[0])) || node[0] == '_');
      for (char c : node) plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
      if (static_cast<int>(net) == zero) {
        node = "0";
      } else if (static_cast<int>(net) == one) {
        node = "vdd";
      } else if (!plain || taken.count(node)) {
        node = "net" + std::to_string(net);
      }
      taken.insert(node);
      nodes_.push_back(node);
    }
  }
  const std::string& operator[](int net) const { return nodes_[static_cast<size_t>(net)]; }

 private:
  std::vector<std::string> nodes_;
};

std::string element_name(const std::string& prefix, const std::string& name, size_t index) {
  bool plain = !name.empty();
  for (char c : name) plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
  return prefix + (plain ? name : std::to_string(index));
}

// DECK PARTS

struct DesignDeck {
  std::string subckts;
  std::string instances;
  std::string loads;
};

DesignDeck design_deck(const Netlist& netlist, const NodeNames& nodes, const Library& library, const Kit& kit,
                       const std::map<std::string, PortCondition>& conditions) {
  DesignDeck deck;
  std::set<std::string> cells;
  size_t floating = 0;
  for (size_t i = 0; i < netlist.instances.size(); ++i) {
    const Instance& instance = netlist.instances[i];
    auto found = library.cells.find(instance.cell);
    if (found == library.cells.end())
      throw Error(netlist.module + ": no written library holds " + instance.cell + ", the cell of " + instance.name);
    const liberty::Cell& cell = found->second;
    netlist::Subckt subckt = netlist::read_spice_subckt(kit.stdcell_spice(), instance.cell);
    if (cells.insert(instance.cell).second)
      for (const auto& line : subckt.lines) deck.subckts += line + "\n";

    std::string line = element_name("X", instance.name, i);
    for (const auto& port : subckt.ports) {
      auto connected = instance.pins.find(port);
      if (port == "VDD") {
        line += " vdd";
      } else if (port == "VSS") {
        line += " 0";
      } else if (connected != instance.pins.end()) {
        line += " " + nodes[connected->second];
      } else {
        bool output = std::any_of(cell.pins.begin(), cell.pins.end(), [&](const liberty::Pin& pin) {
          return pin.name == port && pin.direction == "output";
        });
        if (!output) throw Error(netlist.module + ": " + instance.name + "/" + port + " is open and not an output");
        line += " open" + std::to_string(floating++);
      }
    }
    deck.instances += line + " " + instance.cell + "\n";
  }

  for (const auto& port : netlist.outputs) {
    auto found = conditions.find(port);
    if (found == conditions.end())
      throw Error(netlist.module + ": output " + port + " has no load in the STA conditions");
    if (found->second.load > 0)
      deck.loads += "C" + nodes[netlist.net(port)] + " " + nodes[netlist.net(port)] + " 0 " +
                    format_number(found->second.load) + "\n";
  }
  return deck;
}

// Straight ramps, one PWL source per input port
std::string sources(const Netlist& netlist, const NodeNames& nodes, const Stimulus& stimulus,
                    const std::map<std::string, PortCondition>& conditions, const measure::Thresholds& thresholds,
                    double vdd, double* last_edge) {
  std::string text;
  *last_edge = 0;
  for (size_t port = 0; port < netlist.inputs.size(); ++port) {
    const std::string& name = netlist.inputs[port];
    double transition = conditions.at(name).transition;
    double level = stimulus.initial[port] == Logic::one ? vdd : 0;
    std::string node = nodes[netlist.net(name)];
    std::string line = "VIN_" + node + " " + node + " 0 PWL(0 " + format_number(level);
    for (size_t step = 0; step < stimulus.toggles.size(); ++step) {
      const Toggle& toggle = stimulus.toggles[step];
      if (toggle.port != static_cast<int>(port)) continue;
      double start = lead_time + static_cast<double>(step) * toggle_spacing;
      double end = start + thresholds.full_ramp(transition, toggle.edge);
      double target = toggle.edge == measure::Edge::rise ? vdd : 0;
      line += "\n+ " + format_number(start) + " " + format_number(level) + " " + format_number(end) + " " +
              format_number(target);
      level = target;
      *last_edge = std::max(*last_edge, end);
    }
    text += line + ")\n";
  }
  return text;
}

json request_of(const measure::Thresholds& levels, double vdd, const std::string& input, measure::Edge input_edge,
                int occurrence, const std::string& output, measure::Edge output_edge) {
  json thresholds = {{"input_rise", levels.input_rise},
                     {"input_fall", levels.input_fall},
                     {"output_rise", levels.output_rise},
                     {"output_fall", levels.output_fall},
                     {"slew_lower_rise", levels.slew_lower_rise},
                     {"slew_upper_rise", levels.slew_upper_rise},
                     {"slew_lower_fall", levels.slew_lower_fall},
                     {"slew_upper_fall", levels.slew_upper_fall},
                     {"derate", levels.derate}};
  json measure = {{"name", "path"},
                  {"kind", "arc"},
                  {"input", input},
                  {"input_edge", measure::edge_name(input_edge)},
                  {"occurrence", occurrence},
                  {"output", output},
                  {"output_edge", measure::edge_name(output_edge)}};
  return json{{"vdd", vdd}, {"thresholds", thresholds}, {"measures", json::array({measure})}};
}

struct Check {
  std::string design;
  StaPath path;
  spice::Point point;
  int occurrence = 0;
  int toggles = 0;
  double spice = 0;
};

std::string percent(double sta, double spice) {
  if (spice == 0) return sta == 0 ? "0.00" : "inf";
  char text[32];
  std::snprintf(text, sizeof text, "%+.2f", 100 * (sta - spice) / std::fabs(spice));
  return text;
}

}  // namespace

PathSelection select_paths(const Netlist& netlist, const std::vector<StaPath>& paths, const std::string& design) {
  PathSelection selection;
  for (size_t k = 0; k < paths.size(); ++k) {
    bool wire = netlist.pin_net(paths[k].start_pin) == netlist.pin_net(paths[k].end_pin);
    (wire ? selection.wire_only : selection.through_cell).push_back(k);
  }
  if (selection.through_cell.empty())
    throw Error(design + ": none of its " + std::to_string(paths.size()) +
                " path ends passes through a cell, so nothing would be compared");
  return selection;
}

int paths_command(const PathsOptions& options) {
  Kit kit = Kit::from_environment();
  auto corners = cell::read_corners(options.corners_file);
  auto corner = corners.find(options.corner);
  if (corner == corners.end()) throw Error(options.corners_file.string() + ": no corner " + options.corner);
  fs::path shipped_file =
      options.shipped_liberty.empty() ? kit.stdcell_liberty(corner->second.liberty) : options.shipped_liberty;
  liberty::Header shipped = liberty::read_shipped(shipped_file).header;
  measure::Thresholds thresholds = measure::Thresholds::from_header(shipped);
  Library library = read_libraries(options.library_dir, shipped);
  double vdd = corner->second.vdd;

  std::vector<std::string> designs = options.designs;
  if (designs.empty()) {
    for (const auto& entry : fs::directory_iterator("synth"))
      if (entry.path().extension() == ".v") designs.push_back(entry.path().stem().string());
    std::sort(designs.begin(), designs.end());
    if (designs.empty()) throw Error("synth/ holds no design");
  }

  // POINTS
  std::vector<Check> checks;
  std::map<std::string, std::vector<StaPath>> wire_only;
  for (const auto& design : designs) {
    Netlist netlist = read_netlist(options.synth_dir / (design + ".v"));
    if (netlist.module != design) throw Error(netlist.module + " is not the design " + design);
    std::vector<StaPath> paths = read_sta_paths(options.sta_dir / (design + ".paths.csv"));
    PathSelection selection = select_paths(netlist, paths, design);
    for (size_t k : selection.wire_only) wire_only[design].push_back(paths[k]);
    std::map<std::string, PortCondition> conditions;
    for (const auto& condition : read_conditions(options.sta_dir / (design + ".conditions.csv")))
      conditions[condition.port] = condition;
    for (const auto& port : netlist.inputs)
      if (!conditions.count(port) || conditions[port].direction != "input")
        throw Error(design + ": input " + port + " has no transition in the STA conditions");

    SearchLimits limits;
    std::vector<ClockWave> clocks = read_clocks(options.sta_dir / (design + ".clocks.csv"));
    auto input_port = [&](const std::string& port) {
      auto found = std::find(netlist.inputs.begin(), netlist.inputs.end(), port);
      if (found == netlist.inputs.end()) throw Error(design + ": clock port " + port + " is no input");
      return static_cast<int>(found - netlist.inputs.begin());
    };
    for (size_t a = 0; a < clocks.size(); ++a)
      for (size_t b = a + 1; b < clocks.size(); ++b)
        if (never_high_together(clocks[a], clocks[b]))
          limits.exclusive.emplace_back(input_port(clocks[a].port), input_port(clocks[b].port));

    NodeNames nodes(netlist);
    DesignDeck deck = design_deck(netlist, nodes, library, kit, conditions);
    fs::remove_all(options.out_dir / design);
    fs::create_directories(options.out_dir / design);

    for (size_t k : selection.through_cell) {
      const StaPath& path = paths[k];
      std::string what = design + " " + path.name();
      int start_net = netlist.pin_net(path.start_pin);
      int end_net = netlist.pin_net(path.end_pin);
      int start_port = -1;
      for (size_t port = 0; port < netlist.inputs.size(); ++port)
        if (netlist.net(netlist.inputs[port]) == start_net) start_port = static_cast<int>(port);
      if (start_port < 0)
        throw Error(what + ": the start net " + netlist.nets[static_cast<size_t>(start_net)] +
                    " is no input port, and only ports are driven");

      limits.seed = static_cast<std::uint32_t>(k + 1);
      Stimulus stimulus =
          find_stimulus(netlist, library.models, start_port, path.start_edge, end_net, path.end_edge, limits, what);

      double last_edge = 0;
      std::string source_text = sources(netlist, nodes, stimulus, conditions, thresholds, vdd, &last_edge);
      std::string start_node = nodes[start_net], end_node = nodes[end_net];

      Check check;
      check.design = design;
      check.path = path;
      check.occurrence = stimulus.occurrence;
      check.toggles = static_cast<int>(stimulus.toggles.size());
      check.point.deck = options.deck.string();
      check.point.label = what;
      check.point.fixed = {{"CORNER", corner->second.section},
                           {"SUBCKTS", deck.subckts},
                           {"VDD", format_number(vdd)},
                           {"TEMP", format_number(corner->second.temperature)},
                           {"SOURCES", source_text},
                           {"INSTANCES", deck.instances},
                           {"LOADS", deck.loads},
                           {"SAVES", "v(" + start_node + ") v(" + end_node + ")"},
                           {"TSTOP", format_number(last_edge + toggle_spacing)}};
      check.point.request =
          request_of(thresholds, vdd, start_node, path.start_edge, stimulus.occurrence, end_node, path.end_edge);

      char name[32];
      std::snprintf(name, sizeof name, "path%02zu.sp", k + 1);
      std::ofstream out(options.out_dir / design / name);
      out << spice::render_point(check.point);
      if (!out) throw Error("cannot write " + (options.out_dir / design / name).string());
      checks.push_back(std::move(check));
    }
  }

  // SIMULATION
  std::vector<spice::Point> points;
  for (const auto& check : checks) points.push_back(check.point);
  spice::SweepOptions sweep;
  sweep.workers = options.workers;
  sweep.time_points = spice::read_run_limits("config").time_points;
  sweep.cache_dir = options.cache_dir;
  sweep.run_root = options.run_root;
  sweep.corner = options.corner;
  sweep.phase = "paths";
  spice::SweepStats stats;
  std::vector<spice::Result> results = spice::run_sweep(points, sweep, &stats);
  for (size_t i = 0; i < checks.size(); ++i) {
    auto found = results[i].find("path.delay");
    if (found == results[i].end()) throw Error(checks[i].point.label + ": the run gave no path delay");
    checks[i].spice = found->second;
  }

  // COMPARISON
  std::vector<std::string> failures;
  std::string current;
  std::ofstream table;
  for (const auto& check : checks) {
    if (check.design != current) {
      current = check.design;
      fs::path file = options.out_dir / (current + ".csv");
      table = std::ofstream(file);
      if (!table) throw Error("cannot write " + file.string());
      table << "group,start_pin,start_edge,end_pin,end_edge,sta_ns,spice_ns,difference_pct,occurrence,toggles,result\n";
      for (const auto& path : wire_only[current]) {
        std::printf("paths: %-15s %-32s sta %9.6f ns  passes through no cell, not compared\n", current.c_str(),
                    path.name().c_str(), path.arrival * 1e9);
        table << path.group << "," << path.start_pin << "," << measure::edge_name(path.start_edge) << ","
              << path.end_pin << "," << measure::edge_name(path.end_edge) << "," << format_number(path.arrival * 1e9)
              << ",,,,,wire only\n";
      }
    }
    const StaPath& path = check.path;
    bool pass = within_tolerance(path.arrival, check.spice, options.tolerance);
    std::string difference = percent(path.arrival, check.spice);
    std::printf("paths: %-15s %-32s sta %9.6f ns  spice %9.6f ns  %7s %%  %s\n", check.design.c_str(),
                path.name().c_str(), path.arrival * 1e9, check.spice * 1e9, difference.c_str(), pass ? "pass" : "FAIL");
    table << path.group << "," << path.start_pin << "," << measure::edge_name(path.start_edge) << "," << path.end_pin
          << "," << measure::edge_name(path.end_edge) << "," << format_number(path.arrival * 1e9) << ","
          << format_number(check.spice * 1e9) << "," << difference << "," << check.occurrence << "," << check.toggles
          << "," << (pass ? "pass" : "fail") << "\n";
    if (!pass) {
      char line[256];
      std::snprintf(line, sizeof line, "%s %s: STA %.6f ns, SPICE %.6f ns, %s %% off (limit %.1f %%)",
                    check.design.c_str(), path.name().c_str(), path.arrival * 1e9, check.spice * 1e9,
                    difference.c_str(), options.tolerance * 100);
      failures.push_back(line);
    }
  }
  table.close();

  size_t wires = 0;
  for (const auto& [design, paths] : wire_only) wires += paths.size();
  std::printf("paths: %zu path ends through a cell, %zu within %.0f %% of SPICE; %zu wire-only path ends not compared; "
              "%d runs, %.1f s CPU\n",
              checks.size(), checks.size() - failures.size(), options.tolerance * 100, wires, stats.runs,
              stats.cpu_seconds);
  std::fflush(stdout);
  for (const auto& failure : failures) std::fprintf(stderr, "paths: FAIL %s\n", failure.c_str());
  return failures.empty() ? 0 : 1;
}

}  // namespace dd::paths
