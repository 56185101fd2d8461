#pragma once

#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "common/kit.h"

namespace dd::spice {

// One simulation: a deck template with its placeholder values and what to measure from the run.
// `fixed` fills the placeholders that need a new load when they change, `parameters` those that
// alterparam can step. The request is described in measure_run().
struct Point {
  std::string deck;  // template file
  std::map<std::string, std::string> fixed;
  std::map<std::string, double> parameters;
  nlohmann::json request;
  std::string label;  // names the cell, arc and point in messages
};

using Result = std::map<std::string, double>;

struct SweepOptions {
  int workers = 0;  // 0: the number of cores
  std::filesystem::path run_root = "build/run";
  std::filesystem::path cache_dir = "build/cache";  // empty: no cache
  std::string corner = "tt";
  std::string phase;  // printed with the progress count
  std::filesystem::path executable;  // drivedelay itself; empty: this process's binary
  bool progress = true;
};

struct SweepStats {
  int points = 0;
  int runs = 0;  // cache misses that ngspice ran
  double cpu_seconds = 0;  // workers' user and system time
};

// Runs every point, cached, on N worker processes: point k goes to worker k mod N and results come
// back in point order. Any failed run throws dd::Error naming its deck and point, and a point that
// gets no result at all is named as well, with the worker it was left by.
std::vector<Result> run_sweep(const std::vector<Point>& points, const SweepOptions& options, SweepStats* stats = nullptr);

// Every deck steps TR as the input transition in seconds and CL as the load in farads. A point whose
// TR or CL is zero, negative or not finite throws dd::Error, which names all such points.
void check_transition_and_load(const std::vector<Point>& points);

// Before `drivedelay sweep` runs anything: the output must not be the points file under any
// spelling or link, and its folder must take a new file.
void check_sweep_files(const std::filesystem::path& points_file, const std::filesystem::path& out_file);

// Body of `drivedelay worker`.
int worker_main(const std::filesystem::path& jobs_file, int index, int workers, const std::filesystem::path& run_dir);

// Renders a point's deck with every placeholder filled.
std::string render_point(const Point& point);

// Measures one finished run. The request holds "vdd", "thresholds" and a list "measures" of
//   {"name", "kind": "arc", "input", "input_edge", "occurrence", "output", "output_edge"}  -> NAME.delay, NAME.slew
//   {"name", "kind": "charge", "current", "input", "input_edge", "occurrence", "settle"}  -> NAME.capacitance
//   {"name", "kind": "time_points"}  -> NAME.time_points, the accepted time points of the run
// with vectors named as ngspice names them, such as v(q) or i(vclk).
Result measure_run(const nlohmann::json& request, const std::map<std::string, std::vector<double>>& vectors,
                   const std::string& label);
std::vector<std::string> requested_vectors(const nlohmann::json& request);

// Names of the values that measure_run() gives for a request, in the order of its measures
std::vector<std::string> requested_values(const nlohmann::json& request);

// Cores that this process may run on
int usable_cores();

// Path of the running binary, which the driver starts again as its workers.
std::filesystem::path self_executable();

}  // namespace dd::spice
