#include <CLI/CLI.hpp>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <optional>
#include <sstream>
#include <tuple>
#include <nlohmann/json.hpp>

#include "cell/characterise.h"
#include "cell/config.h"
#include "cell/nldm_library.h"
#include "paths/paths.h"
#include "primitive/primitives.h"
#include "primitive/shape.h"
#include "primitive/devices.h"
#include "report/gate.h"
#include "common/error.h"
#include "common/files.h"
#include "spice/plain.h"
#include "spice/session.h"
#include "spice/sweep.h"
#include "spice/sweep_files.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

void write_text(const fs::path& file, const std::string& text) {
  std::ofstream out(file);
  out << text;
  if (!out) throw dd::Error("cannot write " + file.string());
}

// Every subcommand but sweep and worker, and a sweep with primitive points, reads config/, decks/ and
// signoff/ below the working folder. Sweep reads config/runs.toml unless --time-points is given.
void require_project_root() {
  for (const char* file : {"config/cells.toml", "decks/arc.sp", "signoff/pending"})
    if (!fs::exists(file))
      throw dd::Error("no " + std::string(file) + " in " + fs::current_path().string() +
                      "; run drivedelay from the project's root");
}

int sweep_command(const fs::path& points_file, const fs::path& out_file, int workers, const fs::path& cache_dir,
                  const fs::path& run_root, long time_points) {
  dd::spice::check_sweep_files(points_file, out_file);
  std::vector<dd::spice::Point> points = dd::spice::read_points(points_file);
  dd::spice::check_stepped_values(points);
  if (std::any_of(points.begin(), points.end(), dd::primitive::names_a_primitive)) {
    require_project_root();
    auto sample = dd::cell::read_ci_sample("config/ci.toml");
    dd::primitive::check_primitive_points(points,
                                          dd::primitive::read_primitive_settings("config/primitives.toml", sample.cells));
  }
  dd::spice::SweepOptions options;
  options.workers = workers;
  if (time_points == 0 && !fs::exists("config/runs.toml"))
    throw dd::Error("no config/runs.toml in " + fs::current_path().string() +
                    " gives the run limit; give it as --time-points or run drivedelay from the project's root");
  options.time_points = time_points > 0 ? time_points : dd::spice::read_run_limits().time_points;
  options.cache_dir = cache_dir;
  options.run_root = run_root;
  options.phase = "sweep";
  dd::spice::SweepStats stats;
  auto results = dd::spice::run_sweep(points, options, &stats);
  dd::spice::write_results(out_file, points, results);
  std::fprintf(stderr, "sweep: %d points, %d runs, %.1f s CPU\n", stats.points, stats.runs, stats.cpu_seconds);
  return 0;
}

int decks_command(const fs::path& points_file, const fs::path& folder, long time_points) {
  std::vector<dd::spice::Point> points = dd::spice::read_points(points_file);
  if (time_points == 0 && !fs::exists("config/runs.toml"))
    throw dd::Error("no config/runs.toml in " + fs::current_path().string() +
                    " gives the run limit; give it as --time-points or run drivedelay from the project's root");
  if (time_points == 0) time_points = dd::spice::read_run_limits().time_points;
  dd::require_writable_folder(folder, "deck folder");
  for (size_t k = 0; k < points.size(); ++k)
    write_text(folder / dd::spice::deck_name(k), dd::spice::render_point_with_measures(points[k], time_points));
  std::fprintf(stderr, "decks: %zu decks in %s, each stopped after %ld time points\n", points.size(), folder.c_str(),
               time_points);
  return 0;
}

// Exit status 2 when a figure could not be read, else 1 when a figure lies beyond its limit
int compare_command(const fs::path& points_file, const fs::path& candidate, const fs::path& folder,
                    const dd::spice::Agreement& agreement) {
  dd::spice::Comparison comparison;
  size_t count = 0;
  try {
    std::vector<dd::spice::Point> points = dd::spice::read_points(points_file);
    count = points.size();
    auto figures = fs::is_directory(candidate) ? dd::spice::measure_printouts(candidate, points)
                                               : dd::spice::sweep_results(candidate, points, points_file);
    comparison = dd::spice::compare_figures(points, figures, dd::spice::measure_printouts(folder, points), agreement);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "compare: %s\n", error.what());
    return 2;
  }

  // REPORT
  for (const auto& line : comparison.unread) std::fprintf(stderr, "compare: %s\n", line.c_str());
  for (const auto& line : comparison.apart) std::fprintf(stderr, "compare: %s\n", line.c_str());
  std::printf("compare: %zu points, %d figures, %zu unread, %zu beyond their limit\n", count, comparison.figures,
              comparison.unread.size(), comparison.apart.size());
  for (const auto& [kind, gap, limit] : {std::tuple{"delay", comparison.delay, agreement.other},
                                         std::tuple{"slew", comparison.slew, agreement.slew},
                                         std::tuple{"other", comparison.other, agreement.other}})
    if (!gap.where.empty())
      std::printf("compare: %s gap %+.4f %% largest, %.4g %% allowed, at %s\n", kind, 100 * gap.relative, 100 * limit,
                  gap.where.c_str());
  if (!comparison.unread.empty()) return 2;
  return comparison.apart.empty() ? 0 : 1;
}

int devices_command(const std::string& corner, int workers) {
  dd::primitive::BenchSetup setup = dd::primitive::bench_setup("config", corner);
  dd::spice::SweepOptions options;
  options.workers = workers;
  options.time_points = dd::spice::read_run_limits().time_points;
  options.corner = corner;
  options.phase = "devices";
  dd::spice::SweepStats stats;
  dd::primitive::DeviceBench bench = dd::primitive::run_device_bench(setup, options, &stats);
  fs::path file = fs::path("build/data/devices") / (corner + ".json");
  dd::primitive::write_device_bench(file, bench);

  // TABLE
  std::printf("%-14s %10s %10s %12s %12s %10s %12s %10s %13s %11s\n", "model", "gate full", "gate half",
              "fanout rise", "fanout fall", "drain", "drain const", "source", "source const", "resistance");
  std::printf("%-14s %10s %10s %12s %12s %10s %12s %10s %13s %11s\n", "", "fF/um", "fF/um", "fF/um", "fF/um",
              "fF/um", "fF", "fF/um", "fF", "kohm um");
  for (const auto* figures : {&bench.nmos, &bench.pmos})
    std::printf("%-14s %10.4f %10.4f %12.4f %12.4f %10.4f %12.5f %10.4f %13.5f %11.4f\n", figures->model.c_str(),
                figures->gate_full * 1e9, figures->gate_half * 1e9, figures->fanout_rise * 1e9,
                figures->fanout_fall * 1e9, figures->drain_per_width * 1e9, figures->drain_constant * 1e15,
                figures->source_per_width * 1e9, figures->source_constant * 1e15, figures->resistance * 1e3);
  std::printf("devices %s: %d points, %d runs, %.1f s CPU, %s\n", corner.c_str(), stats.points, stats.runs,
              stats.cpu_seconds, file.c_str());
  return 0;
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
  long sweep_time_points = 0;
  sweep->add_option("--time-points", sweep_time_points,
                    "time points at which a run stops and fails (default: [run] time_points of config/runs.toml)")
      ->check(CLI::PositiveNumber);

  // POINTS
  dd::cell::CharacteriseOptions points_options;
  std::string points_cell, points_related;
  fs::path points_out;
  auto* points = app.add_subcommand("points", "grid points of one cell's arcs from one pin, as characterise runs them");
  points->add_option("--cell", points_cell, "cell of config/cells.toml")->required();
  points->add_option("--related", points_related, "related pin of the arcs")->required();
  points->add_option("--corner", points_options.corner, "corner of config/corners.toml (default: tt)");
  points->add_option("-o,--out", points_out, "points file for drivedelay sweep")->required();

  // DECKS
  fs::path deck_folder;
  auto* decks = app.add_subcommand("decks", "render a points file into decks with .meas statements, point-K.sp");
  decks->add_option("points", points_file, "JSON list of points")->required();
  decks->add_option("-o,--out", deck_folder, "deck folder")->required();
  long deck_time_points = 0;
  decks->add_option("--time-points", deck_time_points,
                    "time points at which each run stops and fails (default: time_points of config/runs.toml)")
      ->check(CLI::PositiveNumber);

  // COMPARE
  fs::path results_file, log_folder;
  double within = 0.1, slew_within = 0.1;
  auto* compare = app.add_subcommand("compare", "sweep results or printouts against plain ngspice's .meas printouts, point-K.log");
  compare->add_option("points", points_file, "JSON list of points")->required();
  compare->add_option("results", results_file, "results of drivedelay sweep, or a folder of printouts")->required();
  compare->add_option("logs", log_folder, "folder of the reference printouts")->required();
  compare->add_option("--within", within, "limit of delays and other figures, % (default: 0.1)")
      ->check(CLI::NonNegativeNumber);
  auto* slew_option = compare->add_option("--slew-within", slew_within, "limit of slews, % (default: that of --within)")
      ->check(CLI::NonNegativeNumber);

  // PRIMITIVES
  dd::primitive::PrimitiveOptions primitive_options;
  fs::path primitive_points_file;
  auto* primitives = app.add_subcommand("primitives", "points and tables of the primitive sweeps");
  primitives->require_subcommand(1);
  auto* primitives_corner = primitives->add_option("--corner", primitive_options.corner, "corner (default: the CI sample's)");
  auto* primitive_points = primitives->add_subcommand("points", "every primitive point as a points file for drivedelay sweep");
  primitive_points->add_option("-o,--out", primitive_points_file, "points file")->required();
  auto* primitive_tables = primitives->add_subcommand("tables", "the sweep's results as one CSV table a primitive and class");
  primitive_tables->add_option("points", primitive_points_file, "points file of drivedelay primitives points")->required();
  primitive_tables->add_option("results", results_file, "results of drivedelay sweep")->required();
  primitive_tables->add_option("--out", primitive_options.out_dir, "folder of the tables");

  // WORKER
  dd::spice::WorkerSettings worker_settings;
  auto* worker = app.add_subcommand("worker", "one worker of a pool; started by the driver");
  worker->add_option("--index", worker_settings.index)->required();
  worker->add_option("--run-dir", worker_settings.run_dir)->required();
  worker->add_option("--cache", worker_settings.cache_dir, "cache folder that results are stored in (default: none)");
  worker->add_option("--corner", worker_settings.corner, "corner of the cache context");
  worker->add_option("--simulator", worker_settings.simulator, "simulator of the cache context");
  worker->add_option("--time-points", worker_settings.time_points, "time points at which a run stops and fails")
      ->required();
  worker->add_option("--loads", worker_settings.loads, "deck loads after which the worker starts afresh (0: never)")
      ->check(CLI::NonNegativeNumber);
  worker->add_option("--reported", worker_settings.reported, "CPU seconds that an earlier image already reported")
      ->check(CLI::NonNegativeNumber);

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

  // SHAPE
  fs::path shape_out = "decks/driver_shape.csv";
  auto* shape = app.add_subcommand("shape", "the normalised driver waveform, from an inverter of the cells' common size");
  shape->add_option("-o,--out", shape_out, "shape file");

  // DEVICES
  std::string device_corner = "tt";
  int device_workers = 0;
  auto* devices =
      app.add_subcommand("devices", "gate and diffusion capacitance and effective resistance of the kit's devices");
  devices->add_option("--corner", device_corner, "corner of config/corners.toml (default: tt)");
  devices->add_option("-j,--workers", device_workers, "worker processes (default: the number of cores)");

  CLI11_PARSE(app, argc, argv);

  std::string command_line;
  for (int i = 0; i < argc; ++i) command_line += (i ? " " : "") + std::string(i ? argv[i] : "drivedelay");
  try {
    if (*worker) return dd::spice::worker_main(worker_settings);
    if (*sweep) return sweep_command(points_file, out_file, workers, no_cache ? fs::path() : cache_dir, run_root,
                                       sweep_time_points);
    if (*decks) return decks_command(points_file, deck_folder, deck_time_points);
    if (*compare) {
      if (slew_option->count() == 0) slew_within = within;
      return compare_command(points_file, results_file, log_folder, {slew_within / 100, within / 100});
    }
    require_project_root();
    if (*primitives) {
      auto sample = dd::cell::read_ci_sample("config/ci.toml");
      primitive_options.cells = sample.cells;
      if (primitives_corner->count() == 0) primitive_options.corner = sample.corner;
      if (*primitive_points) dd::primitive::write_sweep_points(primitive_options, primitive_points_file);
      if (*primitive_tables) dd::primitive::write_tables(primitive_options, primitive_points_file, results_file);
      return 0;
    }
    if (*characterise) {
      take_sample(characterise_cells, cell_list, characterise_corner, &characterise_options.cells,
                  &characterise_options.corner);
      dd::cell::characterise(characterise_options);
      return 0;
    }
    if (*points) {
      json list = json::array();
      for (const auto& point : dd::cell::grid_points(points_options, points_cell, points_related))
        list.push_back(dd::spice::point_to_json(point));
      write_text(points_out, list.dump(1) + "\n");
      std::fprintf(stderr, "points: %zu points in %s\n", list.size(), points_out.c_str());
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
    if (*shape) {
      dd::Kit kit = dd::Kit::from_environment();
      dd::spice::Session session(fs::absolute("build/run/shape"), kit, dd::spice::read_run_limits().time_points, true);
      dd::primitive::ShapeGeneration generation = dd::primitive::generate_driver_shape(session, kit);
      // the file replaces the old one only once the reader takes it
      fs::path fresh = shape_out.string() + ".new";
      dd::primitive::write_driver_shape(fresh, generation);
      dd::primitive::read_driver_shape(fresh);
      fs::rename(fresh, shape_out);
      std::fprintf(stderr, "shape: %zu rise and %zu fall points in %s\n", generation.shape.rise.time.size(),
                   generation.shape.fall.time.size(), shape_out.c_str());
      return 0;
    }

    if (*devices) return devices_command(device_corner, device_workers);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "drivedelay: %s\n", error.what());
    return 1;
  }
  return 0;
}
