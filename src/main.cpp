#include <CLI/CLI.hpp>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <nlohmann/json.hpp>

#include "cell/characterise.h"
#include "cell/config.h"
#include "cell/nldm_library.h"
#include "paths/paths.h"
#include "report/gate.h"
#include "common/error.h"
#include "spice/sweep.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

int sweep_command(const fs::path& points_file, const fs::path& out_file, int workers, const fs::path& cache_dir,
                  const fs::path& run_root) {
  dd::spice::check_sweep_files(points_file, out_file);
  std::ifstream in(points_file);
  if (!in) throw dd::Error("cannot read " + points_file.string());
  json items;
  try {
    items = json::parse(in);
  } catch (const json::exception& error) {
    throw dd::Error(points_file.string() + ": " + error.what());
  }
  if (!items.is_array()) throw dd::Error(points_file.string() + " is not a list of points");
  std::vector<dd::spice::Point> points;
  for (const auto& item : items) {
    dd::spice::Point point;
    point.label = "point " + std::to_string(points.size());
    try {
      point.label = item.value("label", point.label);
      point.deck = item.at("deck");
      point.fixed = item.value("fixed", std::map<std::string, std::string>{});
      point.parameters = item.value("parameters", std::map<std::string, double>{});
      point.request = item.at("request");
    } catch (const json::exception& error) {
      throw dd::Error(points_file.string() + ", " + point.label + ": " + error.what());
    }
    points.push_back(point);
  }
  dd::spice::SweepOptions options;
  options.workers = workers;
  options.cache_dir = cache_dir;
  options.run_root = run_root;
  options.phase = "sweep";
  dd::spice::SweepStats stats;
  auto results = dd::spice::run_sweep(points, options, &stats);
  std::ofstream out(out_file);
  out << json(results).dump(1) << "\n";
  if (!out) throw dd::Error("cannot write " + out_file.string());
  std::fprintf(stderr, "sweep: %d points, %d runs, %.1f s CPU\n", stats.points, stats.runs, stats.cpu_seconds);
  return 0;
}

// Every subcommand but sweep and worker reads config/, decks/ and signoff/ below the working folder
void require_project_root() {
  for (const char* file : {"config/cells.toml", "decks/arc.sp", "signoff/pending"})
    if (!fs::exists(file))
      throw dd::Error("no " + std::string(file) + " in " + fs::current_path().string() +
                      "; run drivedelay from the project's root");
}

// The cells and corner of a subcommand: as given, else the CI sample of config/ci.toml
void take_sample(const CLI::Option* cells_option, const std::string& cell_list, const CLI::Option* corner_option,
                 std::vector<std::string>* cells, std::string* corner) {
  std::optional<dd::cell::CiSample> sample;
  if (cells_option->count() == 0 || corner_option->count() == 0) sample = dd::cell::read_ci_sample("config/ci.toml");
  *cells = cells_option->count() > 0 ? dd::cell::parse_cell_list(cell_list) : sample->cells;
  if (corner_option->count() == 0) *corner = sample->corner;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"drivedelay: closed-form delay models against NLDM tables on sequential cells"};
  app.require_subcommand(1);

  // SWEEP
  fs::path points_file, out_file, cache_dir = "build/cache", run_root = "build/run";
  int workers = 0;
  bool no_cache = false;
  auto* sweep = app.add_subcommand("sweep", "run a list of points on N workers, cached");
  sweep->add_option("points", points_file, "JSON list of points")->required();
  sweep->add_option("-o,--out", out_file, "results, in point order")->required();
  sweep->add_option("-j,--workers", workers, "worker processes (default: the number of cores)");
  sweep->add_option("--cache", cache_dir, "cache folder");
  sweep->add_flag("--no-cache", no_cache, "run every point");
  sweep->add_option("--run-root", run_root, "folder of the workers' run folders");

  // WORKER
  fs::path jobs_file, run_dir;
  int index = 0, count = 1;
  auto* worker = app.add_subcommand("worker", "one sweep worker; started by the driver");
  worker->add_option("--jobs", jobs_file)->required();
  worker->add_option("--index", index)->required();
  worker->add_option("--workers", count)->required();
  worker->add_option("--run-dir", run_dir)->required();

  // CHARACTERISE
  dd::cell::CharacteriseOptions characterise_options;
  std::string cell_list;
  auto* characterise = app.add_subcommand("characterise", "NLDM grids, side states, validation points and pin capacitance");
  auto* characterise_cells =
      characterise->add_option("--cells", cell_list, "comma-separated cells (default: the CI sample of config/ci.toml)");
  auto* characterise_corner =
      characterise->add_option("--corner", characterise_options.corner, "corner of config/corners.toml (default: the CI sample's)");
  characterise->add_option("-j,--workers", characterise_options.workers, "worker processes (default: the number of cores)");
  characterise->add_option("--cache", characterise_options.cache_dir, "cache folder");
  characterise->add_option("--out", characterise_options.out_dir, "folder of the measured figures");

  // STEPS
  dd::cell::StepsOptions steps_options;
  std::string reference_setting = "max_step_ps=1,print_step_ps=1,reltol=1e-5,trtol=1";
  std::vector<std::string> candidate_settings;
  auto* steps = app.add_subcommand("steps", "time points and delay and slew gaps of step settings against a reference run");
  auto* steps_cells = steps->add_option("--cells", cell_list, "comma-separated cells (default: the CI sample)");
  auto* steps_corner = steps->add_option("--corner", steps_options.corner, "corner (default: the CI sample's)");
  steps->add_option("--reference", reference_setting, "keys of [stimulus] that the reference runs replace");
  steps->add_option("--candidate", candidate_settings, "keys of [stimulus] that a candidate replaces, one option a candidate");
  steps->add_option("-j,--workers", steps_options.workers, "worker processes (default: the number of cores)");
  steps->add_option("--cache", steps_options.cache_dir, "cache of the side-state probes and the reference");
  steps->add_option("--out", steps_options.out_file, "every run's figures");

  // LIBERTY
  dd::cell::LibraryOptions library_options;
  std::string method = "nldm";
  auto* lib = app.add_subcommand("lib", "write one Liberty library a cell");
  lib->add_option("--method", method, "model method")->check(CLI::IsMember({"nldm"}));
  auto* lib_cells = lib->add_option("--cells", cell_list, "comma-separated cells (default: the CI sample)");
  auto* lib_corner = lib->add_option("--corner", library_options.corner, "corner (default: the CI sample's)");

  // GATE
  dd::report::GateOptions gate_options;
  auto* gate = app.add_subcommand("gate", "unseen-point and pending-list gate of a method");
  gate->add_option("--method", method, "model method")->check(CLI::IsMember({"nldm"}));
  auto* gate_cells = gate->add_option("--cells", cell_list, "comma-separated cells (default: the CI sample)");
  auto* gate_corner = gate->add_option("--corner", gate_options.corner, "corner (default: the CI sample's)");

  // PATHS
  dd::paths::PathsOptions paths_options;
  auto* paths = app.add_subcommand("paths", "timed path ends of the small designs against transistor-level runs");
  paths->add_option("--designs", paths_options.designs, "designs under synth/");
  paths->add_option("--library-dir", paths_options.library_dir, "the written libraries that STA read");
  paths->add_option("-j,--workers", paths_options.workers, "worker processes (default: the number of cores)");

  CLI11_PARSE(app, argc, argv);

  std::string command_line;
  for (int i = 0; i < argc; ++i) command_line += (i ? " " : "") + std::string(i ? argv[i] : "drivedelay");
  try {
    if (*worker) return dd::spice::worker_main(jobs_file, index, count, run_dir);
    if (*sweep) return sweep_command(points_file, out_file, workers, no_cache ? fs::path() : cache_dir, run_root);
    require_project_root();
    if (*characterise) {
      take_sample(characterise_cells, cell_list, characterise_corner, &characterise_options.cells,
                  &characterise_options.corner);
      dd::cell::characterise(characterise_options);
      return 0;
    }
    if (*steps) {
      take_sample(steps_cells, cell_list, steps_corner, &steps_options.cells, &steps_options.corner);
      steps_options.reference = dd::cell::parse_setting(reference_setting);
      for (const auto& text : candidate_settings) steps_options.candidates.push_back(dd::cell::parse_setting(text));
      dd::cell::transient_steps(steps_options);
      return 0;
    }
    if (*lib) {
      take_sample(lib_cells, cell_list, lib_corner, &library_options.cells, &library_options.corner);
      library_options.command = command_line;
      dd::cell::write_nldm_libraries(library_options);
      return 0;
    }
    if (*gate) {
      take_sample(gate_cells, cell_list, gate_corner, &gate_options.cells, &gate_options.corner);
      gate_options.method = method;
      return dd::report::run_gate(gate_options) == 0 ? 0 : 1;
    }
    if (*paths) return dd::paths::paths_command(paths_options);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "drivedelay: %s\n", error.what());
    return 1;
  }
  return 0;
}
