#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "measure/waveform.h"
#include "paths/design.h"

namespace dd::paths {

struct PathsOptions {
  std::vector<std::string> designs;  // empty: every design of synth/, one a file
  std::filesystem::path library_dir = "build/lib/nldm/tt";  // the written libraries that STA read
  std::filesystem::path synth_dir = "build/synth";          // DESIGN.v
  std::filesystem::path sta_dir = "build/sta";              // DESIGN.paths.csv, DESIGN.conditions.csv
  std::filesystem::path out_dir = "build/paths";
  std::filesystem::path deck = "decks/path_design.sp";
  std::filesystem::path corners_file = "config/corners.toml";
  std::string corner = "tt";
  std::filesystem::path shipped_liberty;  // empty: the kit library of the corner
  double tolerance = 0.10;                // of the SPICE arrival
  int workers = 0;
  std::filesystem::path cache_dir = "build/cache";  // empty: no cache
  std::filesystem::path run_root = "build/run";
};

// Body of `drivedelay paths`: every path end of the STA table that passes through a cell against a
// transistor-level run of the mapped netlist. Prints one line per path and returns 0 when all agree, 1
// otherwise; throws dd::Error when a check cannot run (missing table, library, netlist or tool, a path no
// stimulus can switch, or a design with no path end through a cell).
int paths_command(const PathsOptions& options);

// STA TABLE

// One row of DESIGN.paths.csv. Times in seconds; arrival is end_time less start_time.
struct StaPath {
  std::string group;
  std::string start_pin;  // input port, or INSTANCE/PIN of a latch that passes data through
  measure::Edge start_edge = measure::Edge::rise;
  double start_time = 0;
  std::string end_pin;  // output port or INSTANCE/PIN
  measure::Edge end_edge = measure::Edge::rise;
  double end_time = 0;
  double arrival = 0;

  std::string name() const;  // "clk rise -> q fall"
};

struct PortCondition {
  std::string port;
  std::string direction;  // input, output
  double transition = 0;  // seconds, 20-80 % as STA takes it
  double load = 0;        // farads
};

struct ClockWave {
  std::string clock;
  std::string port;
  double period = 0;  // seconds
  double rise = 0;
  double fall = 0;
};

// Each throws dd::Error naming the file and line on a missing file, a wrong header, a short or long
// row, a field that is not a number or an edge, or a table without rows (the clock table may have none).
std::vector<StaPath> read_sta_paths(const std::filesystem::path& csv);
std::vector<StaPath> read_sta_paths_text(const std::string& text, const std::string& source);
std::vector<PortCondition> read_conditions(const std::filesystem::path& csv);
std::vector<PortCondition> read_conditions_text(const std::string& text, const std::string& source);
std::vector<ClockWave> read_clocks(const std::filesystem::path& csv);
std::vector<ClockWave> read_clocks_text(const std::string& text, const std::string& source);

// Whether two clocks of one period are never high at the same time, as the phases of a latch chain
bool never_high_together(const ClockWave& a, const ClockWave& b);

// COMPARISON

// Path ends of one design, by whether they pass through a cell. A port wired straight to a register's D
// gives a path end whose start and end pins sit on one net: STA times it at zero, there is nothing to
// simulate, and it is left out of the comparison.
struct PathSelection {
  std::vector<size_t> through_cell;  // indices into the STA table
  std::vector<size_t> wire_only;
};

// Throws dd::Error when no path end of the design passes through a cell, since nothing compared is no pass.
PathSelection select_paths(const Netlist& netlist, const std::vector<StaPath>& paths, const std::string& design);

// |sta - spice| <= tolerance * |spice|
bool within_tolerance(double sta, double spice, double tolerance);

}  // namespace dd::paths
