#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/sweep.h"

namespace dd::cell {

struct CharacteriseOptions {
  std::vector<std::string> cells;
  std::string corner = "tt";
  std::filesystem::path config_dir = "config";
  std::filesystem::path pending = "signoff/pending";
  std::filesystem::path limits = "signoff/nldm.limits.toml";  // the bound that grid refinement aims at
  std::filesystem::path out_dir = "build/data/nldm";  // CORNER/CELL.json below it
  std::filesystem::path cache_dir = "build/cache";
  std::filesystem::path run_root = "build/run";
  int workers = 0;
};

// A setting of the transient's step control: keys of [stimulus] and the values that replace them
using StepSetting = std::map<std::string, double>;

struct StepsOptions {
  std::vector<std::string> cells;
  std::string corner = "tt";
  std::filesystem::path config_dir = "config";
  StepSetting reference;
  std::vector<StepSetting> candidates;
  std::filesystem::path cache_dir = "build/cache";  // the side-state probes and the reference; candidates always run
  std::filesystem::path run_root = "build/run";
  std::filesystem::path out_file = "build/data/transient_steps.json";
  int workers = 0;
};

// Runs every arc's run states at its five side-state probes under the reference and each candidate
// setting, and prints for each the time points of a run, the largest delay and slew gaps against the
// reference and the CPU time of a run. The file gets every run's figures.
void transient_steps(const StepsOptions& options);

// Runs the side-state probes, the NLDM grids, the validation points and the pin capacitances of
// the cells, and writes one JSON file a cell with every measured figure in seconds and farads.
void characterise(const CharacteriseOptions& options);

// The grid points of a cell's arcs from one related pin as the grid phase runs them, each deck and
// point once with the measures of every output that shares its transient. An arc with free side pins
// gives every legal side state, since only the probes of characterise choose among them.
std::vector<spice::Point> grid_points(const CharacteriseOptions& options, const std::string& cell,
                                      const std::string& related);

}  // namespace dd::cell
