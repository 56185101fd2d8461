#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <optional>
#include <set>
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
  double cost = 0;    // estimated run time in any unit the batch shares; 0 when unknown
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
  int loads_per_worker = 40;  // a worker starts afresh after this many deck loads; 0: never
  long time_points = 0;       // a run stops and fails at this many time points (read_run_limits); must be set
};

struct SweepStats {
  int points = 0;
  int runs = 0;  // cache misses that ngspice ran
  double cpu_seconds = 0;  // workers' user and system time
};

// Which point a free worker takes next, of those not yet taken. It keeps to the deck it has loaded,
// costliest point first, while that deck has points left, since a load takes 0.2 s and longer the
// more loads the session has done. Then it opens the deck with the costliest point of those that no
// other worker holds, unless a point of a held deck costs more than twice as much; that point, or
// the costliest of all when every deck is held, comes next. Equal costs go in point order. `decks`
// numbers the decks that points share apart from their stepped values, `loaded` is the worker's
// deck (-1: none) and `held` those of the other workers. Nothing when every point is taken.
std::optional<size_t> next_point(const std::vector<double>& costs, const std::vector<int>& decks,
                                 const std::vector<bool>& taken, int loaded, const std::set<int>& held);

// Worker processes that serve many batches of points, such as the phases of one characterisation.
// A worker keeps its ngspice session, its loaded deck and its cache context from batch to batch.
class WorkerPool {
 public:
  // Refuses an unwritable run or cache folder; the workers start with the first batch that has runs.
  explicit WorkerPool(const SweepOptions& options);
  ~WorkerPool();
  WorkerPool(const WorkerPool&) = delete;
  WorkerPool& operator=(const WorkerPool&) = delete;

  // Runs every point that the cache does not answer, costliest first on whichever worker is free,
  // and gives the results in point order. Any failed run throws dd::Error naming its deck and point
  // once the batch is over, and every point that got no result is named and counted, with the
  // worker that left it. `stats` gains the batch's points, runs and the CPU time that the workers
  // report for it.
  std::vector<Result> run(const std::vector<Point>& points, const std::string& phase, SweepStats* stats = nullptr);

  // Ends the workers; throws when one does not exit cleanly.
  void finish();

  std::vector<int> worker_processes() const;  // process ids of the live workers

 private:
  struct State;
  std::unique_ptr<State> state_;
};

// One batch on a pool of its own
std::vector<Result> run_sweep(const std::vector<Point>& points, const SweepOptions& options, SweepStats* stats = nullptr);

// Every deck steps TR as the input transition in seconds and CL as the load in farads, and stepped
// names that begin with W are device widths in metres. Each of them must be positive and finite.
// TSTART must be finite and zero or more, and TSTOP finite and later than TSTART (or time 0). Any
// other value throws dd::Error, which names every such point and value.
void check_stepped_values(const std::vector<Point>& points);

// Before `drivedelay sweep` runs anything: the output must not be the points file under any
// spelling or link, and its folder must take a new file.
void check_sweep_files(const std::filesystem::path& points_file, const std::filesystem::path& out_file);

// Body of `drivedelay worker`. The worker takes commands on descriptor 3 and answers on it:
//   run K {point}  ->  done K {result}  or  fail K message
//   cpu            ->  cpu SECONDS, its user and system time since the last report
// and exits when the driver closes the descriptor. An empty cache folder stores nothing. An ngspice
// session slows with every deck it loads, so after `loads` loads (0: never) the worker answers and then
// replaces its own image with a fresh one, keeping its process, its descriptor and its CPU account,
// whose reported part it hands on as `reported`.
struct WorkerSettings {
  int index = 0;
  std::filesystem::path run_dir;
  std::filesystem::path cache_dir;
  std::string corner;
  std::string simulator;
  int loads = 0;
  long time_points = 0;  // limit of every run
  double reported = 0;  // CPU seconds already reported by an earlier image of this process
};
int worker_main(const WorkerSettings& settings);

// Renders a point's deck with every placeholder filled.
std::string render_point(const Point& point);

// A point as the points file of `drivedelay sweep` holds it
nlohmann::json point_to_json(const Point& point);

// Measures one finished run. The request holds "vdd", "thresholds" (for arcs) and a list "measures" of
//   {"name", "kind": "arc", "input", "input_edge", "occurrence", "output", "output_edge"}  -> NAME.delay, NAME.slew
//     and, with "start" (seconds), NAME.from_start: the output's threshold crossing less that time
//   {"name", "kind": "charge", "current", "input", "input_edge", "occurrence", "settle"}  -> NAME.capacitance
//   {"name", "kind": "charge_to", "current", "input", "input_edge", "occurrence", "share"}  -> NAME.capacitance
//   {"name", "kind": "resistance", "input", "current", "reference", "from", "to"}  -> NAME.resistance
//   {"name", "kind": "integral", "input", "reference", "from", "to"}  -> NAME.integral
//   {"name", "kind": "time_points"}  -> NAME.time_points, the accepted time points of the run
// with vectors named as ngspice names them, such as v(q) or i(vclk). A charge_to measure is the charge
// up to where the input has travelled `share` of the swing, over that part of the swing. The resistance
// measure is the mean of u / |current| over u, and the integral measure the integral of u over time,
// both while u = |input - reference| falls from `from` to `to` volts.
Result measure_run(const nlohmann::json& request, const std::map<std::string, std::vector<double>>& vectors,
                   const std::string& label);
std::vector<std::string> requested_vectors(const nlohmann::json& request);

// Names of the values that measure_run() gives for a request, in the order of its measures
std::vector<std::string> requested_values(const nlohmann::json& request);

// The request as ngspice .meas statements that give the same NAME.delay and NAME.slew, for runs of
// plain ngspice. The output edge is searched from the start of the transient, not from the input
// edge, so they hold for decks in which each output edge happens once. Only arc measures have them.
std::vector<std::string> measure_statements(const nlohmann::json& request);

// The rendered deck with the request's .meas statements before its .end line, and a control block
// that stops the run after `time_points` accepted time points
std::string render_point_with_measures(const Point& point, long time_points);

// The requested values from what ngspice printed for the .meas statements of the request. A value
// that is missing, failed or printed twice differently, or a run stopped at its limit of time points,
// throws dd::Error naming the label and value.
Result read_measure_printout(const nlohmann::json& request, const std::string& printout, const std::string& label);

// Cores that this process may run on
int usable_cores();

// Path of the running binary, which the driver starts again as its workers.
std::filesystem::path self_executable();

}  // namespace dd::spice
