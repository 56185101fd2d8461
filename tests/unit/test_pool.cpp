#include <gtest/gtest.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "helpers.h"
#include "spice/session.h"
#include "spice/sweep.h"
#include "spice_fixture.h"

using namespace dd;
namespace fs = std::filesystem;

namespace {

spice::SweepOptions pool_options(int workers, const std::string& name, const std::string& script = "") {
  spice::SweepOptions options;
  options.workers = workers;
  options.time_points = spice::read_run_limits().time_points;
  options.cache_dir.clear();
  options.run_root = "build/test/pool-" + name + "-" + std::to_string(getpid());
  options.executable = script.empty() ? fs::path(DD_BINARY) : fs::path("tests/cases/sweep") / script;
  options.progress = false;
  fs::remove_all(options.run_root);
  return options;
}

std::string label_of(int k) {
  char label[32];
  std::snprintf(label, sizeof label, "point-%02d", k);
  return label;
}

// Points for answers.sh, which gives point-N the delay (N + 1) ps
std::vector<spice::Point> scripted_points(const std::vector<double>& costs) {
  std::vector<spice::Point> points;
  for (size_t k = 0; k < costs.size(); ++k) {
    spice::Point point;
    point.deck = "tests/cases/decks/inverter.sp";
    point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", "* none"}, {"VDD", "1.2"}};
    point.parameters = {{"TR", 1e-10}, {"CL", 1e-15 * static_cast<double>(k + 1)}};
    point.request = {{"measures", {{{"name", "y"}, {"kind", "arc"}}}}};
    point.label = label_of(static_cast<int>(k));
    point.cost = costs[k];
    points.push_back(point);
  }
  return points;
}

std::vector<std::string> handed(const spice::SweepOptions& options, int worker) {
  std::ifstream in(fs::path(options.run_root) / ("w" + std::to_string(worker)) / "handed");
  EXPECT_TRUE(in.good()) << "worker " << worker << " kept no list of its points";
  std::vector<std::string> labels;
  std::string line;
  while (std::getline(in, line)) labels.push_back(line);
  return labels;
}

// Inverter points as Sweep.SameResultsWithOneAndThreeWorkers runs them, spread over `decks` decks
// that differ in a comment line only
std::vector<spice::Point> inverter_points(int decks = 1) {
  cell::DeckSettings deck = cell::load_settings("config", "tt");
  std::string subckt = test::subckt_text("sg13g2_inv_1");
  std::vector<spice::Point> points;
  for (double transition : {18.6e-12, 174e-12, 641e-12})
    for (double load : {1e-15, 20e-15, 65e-15}) {
      spice::Point point;
      point.deck = "tests/cases/decks/inverter.sp";
      std::string copy = "* deck " + std::to_string(static_cast<int>(points.size()) % decks) + "\n";
      point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", copy + subckt}, {"VDD", "1.2"}};
      point.parameters = {{"TR", transition}, {"CL", load}};
      point.request = {{"vdd", 1.2},
                       {"thresholds", cell::thresholds_to_json(deck.thresholds)},
                       {"measures",
                        {{{"name", "y.fall"}, {"kind", "arc"}, {"input", "a"}, {"input_edge", "rise"},
                          {"occurrence", 1}, {"output", "y"}, {"output_edge", "fall"}}}}};
      point.label = "inverter " + std::to_string(points.size());
      points.push_back(point);
    }
  return points;
}

// Points in the order that one worker takes them, loading each deck it moves to
std::vector<size_t> hand_out_order(const std::vector<double>& costs, const std::vector<int>& decks, int loaded,
                                   const std::set<int>& held = {}) {
  std::vector<bool> taken(costs.size(), false);
  std::vector<size_t> order;
  while (auto next = spice::next_point(costs, decks, taken, loaded, held)) {
    order.push_back(*next);
    taken[*next] = true;
    loaded = decks[*next];
  }
  return order;
}

// State, parent and CPU ticks of a process from /proc; false once it is gone or a zombie
struct ProcessState {
  char state = '?';
  int parent = 0;
  long ticks = 0;
};

bool process_state(int process, ProcessState* found) {
  std::ifstream stat("/proc/" + std::to_string(process) + "/stat");
  std::string text((std::istreambuf_iterator<char>(stat)), std::istreambuf_iterator<char>());
  size_t close = text.rfind(')');
  if (!stat.good() && text.empty()) return false;
  if (close == std::string::npos) return false;
  std::istringstream fields(text.substr(close + 2));
  std::vector<std::string> field;
  for (std::string word; fields >> word;) field.push_back(word);
  if (field.size() < 13) return false;
  found->state = field[0][0];
  found->parent = std::stoi(field[1]);
  found->ticks = std::stol(field[11]) + std::stol(field[12]);
  return found->state != 'Z' && found->state != 'X';
}

// The first live child of a process, or 0
int child_of(int parent) {
  for (const auto& entry : fs::directory_iterator("/proc")) {
    std::string name = entry.path().filename().string();
    if (name.find_first_not_of("0123456789") != std::string::npos) continue;
    ProcessState state;
    if (process_state(std::stoi(name), &state) && state.parent == parent) return std::stoi(name);
  }
  return 0;
}

long worker_resident_kib(int process) {
  std::ifstream status("/proc/" + std::to_string(process) + "/status");
  std::string line;
  while (std::getline(status, line))
    if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
  ADD_FAILURE() << "no VmRSS line in /proc/" << process << "/status";
  return -1;
}

}  // namespace

// HAND-OUT ORDER

TEST(Pool, CostliestPointGoesFirst) {
  std::vector<int> decks{0, 1, 2, 3};
  EXPECT_EQ(hand_out_order({1, 4, 2, 3}, decks, -1), (std::vector<size_t>{1, 3, 2, 0}));
  EXPECT_EQ(hand_out_order({3, 2, 4, 1}, decks, -1), (std::vector<size_t>{2, 0, 1, 3}));
  // equal costs go in point order
  EXPECT_EQ(hand_out_order({2, 2, 1, 2}, decks, -1), (std::vector<size_t>{0, 1, 3, 2}));
  EXPECT_EQ(hand_out_order({0, 0, 0}, {0, 0, 0}, -1), (std::vector<size_t>{0, 1, 2}));
  EXPECT_FALSE(spice::next_point({1, 2}, {0, 0}, {true, true}, 0, {}).has_value());
  EXPECT_FALSE(spice::next_point({}, {}, {}, -1, {}).has_value());
}

TEST(Pool, WorkerKeepsToItsDeckWhileItHasPoints) {
  std::vector<bool> none(3, false);
  // even when a point of another deck costs five times as much
  EXPECT_EQ(spice::next_point({10, 1, 2}, {0, 1, 1}, none, 1, {}), 2u);
  EXPECT_EQ(spice::next_point({2, 1, 10}, {1, 1, 0}, none, 1, {}), 0u);
  EXPECT_EQ(spice::next_point({2, 1, 10}, {1, 1, 0}, none, 1, {0}), 0u);
  // a worker on deck 0 finishes it, costliest first, before it opens deck 1
  EXPECT_EQ(hand_out_order({4, 10, 6, 3, 9}, {0, 1, 0, 0, 1}, 0), (std::vector<size_t>{2, 0, 3, 1, 4}));
  EXPECT_EQ(hand_out_order({4, 10, 6, 3, 9}, {0, 1, 0, 0, 1}, 1), (std::vector<size_t>{1, 4, 2, 0, 3}));
}

TEST(Pool, FreeWorkerOpensAnUnheldDeckUnlessAHeldPointCostsMoreThanTwice) {
  std::vector<bool> none(3, false);
  // deck 0 is held by another worker; the costliest point of deck 1 costs exactly half
  EXPECT_EQ(spice::next_point({10, 5, 1}, {0, 1, 1}, none, -1, {0}), 1u);
  EXPECT_EQ(spice::next_point({1, 5, 10}, {1, 1, 0}, none, -1, {0}), 1u);
  // just below half: the worker takes the held deck's point
  EXPECT_EQ(spice::next_point({10, 4.999, 1}, {0, 1, 1}, none, -1, {0}), 0u);
  EXPECT_EQ(spice::next_point({1, 4.999, 10}, {1, 1, 0}, none, -1, {0}), 2u);
  // its own deck has no point left, the other two are held
  EXPECT_EQ(spice::next_point({3, 9, 4}, {0, 1, 0}, {false, false, false}, 2, {0, 1}), 1u);
  EXPECT_EQ(spice::next_point({9, 3, 4}, {0, 1, 0}, {false, false, false}, 2, {0, 1}), 0u);
  // a deck that no worker holds goes before a costlier held one within the factor of two
  EXPECT_EQ(spice::next_point({3, 5, 4}, {0, 1, 2}, {false, false, false}, -1, {1}), 2u);
  EXPECT_EQ(spice::next_point({4, 5, 3}, {0, 1, 2}, {false, false, false}, -1, {1}), 0u);
}

TEST(Pool, HandOutNeedsACostADeckAndAFlagForEveryPoint) {
  std::string message = test::error_of([] { spice::next_point({1, 2}, {0}, {false, false}, -1, {}); });
  EXPECT_TRUE(test::contains(message, "every point")) << message;
  message = test::error_of([] { spice::next_point({1, 2}, {0, 0}, {false}, -1, {}); });
  EXPECT_TRUE(test::contains(message, "every point")) << message;
}

TEST(Pool, CostIsSimulatedTimeTimesDevices) {
  // D to Q of sg13g2_dlhq_1: two ramped steps, 18 transistors
  cell::DeckSettings deck = cell::load_settings("config", "tt");
  auto cells = cell::read_cells("config/cells.toml");
  const cell::CellConfig& latch = cell::find_cell(cells, "sg13g2_dlhq_1");
  const cell::ArcConfig& arc = latch.arcs.at(0);
  ASSERT_EQ(arc.related, "D");
  auto stimulus = cell::arc_stimulus(latch, arc, "Q", {}, deck.stimulus.start);
  std::string subckt = test::subckt_text("sg13g2_dlhq_1");
  auto cost = [&](double transition, double load) {
    return cell::deck_point(deck, latch.name, subckt, "q d gate vdd vss", stimulus, "cost", transition, load, "cost").cost;
  };

  double transition = 0.3294 * deck.time_unit, load = 0.039 * deck.capacitance_unit;
  double settle = deck.stimulus.settle + load * deck.stimulus.settle_per_farad;
  double simulated = deck.stimulus.start + deck.thresholds.full_ramp(transition, measure::Edge::rise) +
                     deck.thresholds.full_ramp(transition, measure::Edge::fall) + 2 * settle;
  EXPECT_DOUBLE_EQ(cost(0.3294, 0.039), 18 * simulated);
  EXPECT_GT(cost(0.3294, 0.3), cost(0.3294, 0.039));
  EXPECT_GT(cost(2.5074, 0.039), cost(0.3294, 0.039));

  auto toggle = cell::capacitance_stimulus(latch, "GATE", {{"D", 0}}, deck.stimulus.capacitance_settle,
                                           deck.stimulus.start);
  auto point = cell::capacitance_point(deck, latch.name, subckt, "q d gate vdd vss", toggle, "cost", 0.0186, "cost");
  double ramps = deck.thresholds.full_ramp(0.0186 * deck.time_unit, measure::Edge::rise) +
                 deck.thresholds.full_ramp(0.0186 * deck.time_unit, measure::Edge::fall);
  EXPECT_DOUBLE_EQ(point.cost, 18 * (deck.stimulus.start + ramps + 2 * deck.stimulus.settle));
}

// SCRIPTED WORKERS

TEST(Pool, LongestFirstGivesThePointOrderResults) {
  std::vector<double> rising, falling, equal(9, 1.0);
  for (int k = 0; k < 9; ++k) {
    rising.push_back(k + 1);
    falling.push_back(9 - k);
  }
  auto expected = spice::run_sweep(scripted_points(equal), pool_options(1, "scripted-equal", "answers.sh"));
  ASSERT_EQ(expected.size(), 9u);
  for (size_t k = 0; k < expected.size(); ++k) EXPECT_DOUBLE_EQ(expected[k].at("y.delay"), (k + 1) * 1e-12);

  for (const auto& costs : {rising, falling}) {
    std::string order = costs == rising ? "rising" : "falling";
    for (int workers : {1, 3}) {
      spice::SweepOptions options = pool_options(workers, "scripted-" + order + std::to_string(workers), "answers.sh");
      auto results = spice::run_sweep(scripted_points(costs), options);
      EXPECT_EQ(results, expected) << order << " costs on " << workers << " workers";
      if (workers != 1) continue;
      std::vector<std::string> costliest_first;
      for (int k = 0; k < 9; ++k) costliest_first.push_back(label_of(costs == rising ? 8 - k : k));
      EXPECT_EQ(handed(options, 0), costliest_first) << order << " costs";
    }
  }
}

TEST(Pool, CpuTimeOfEachBatchIsWhatTheWorkersReport) {
  // answers.sh reports 0.25 s a batch; a batch of one run starts one worker, later batches more
  spice::WorkerPool pool(pool_options(3, "cpu", "answers.sh"));
  spice::SweepStats first, second, third;
  pool.run(scripted_points({1}), "first", &first);
  pool.run(scripted_points({1, 2, 3, 4, 5}), "second", &second);
  pool.run(scripted_points({5, 4, 3, 2}), "third", &third);
  pool.finish();
  EXPECT_EQ(first.points, 1);
  EXPECT_EQ(first.runs, 1);
  EXPECT_DOUBLE_EQ(first.cpu_seconds, 0.25);
  EXPECT_EQ(second.runs, 5);
  EXPECT_DOUBLE_EQ(second.cpu_seconds, 0.75);
  EXPECT_EQ(third.runs, 4);
  EXPECT_DOUBLE_EQ(third.cpu_seconds, 0.75);
}

TEST(Pool, PointWithoutAUsableCostIsRefusedBeforeAnyRun) {
  auto points = scripted_points({1, 0, -1, std::numeric_limits<double>::quiet_NaN(),
                                 std::numeric_limits<double>::infinity(), -1e-300});
  spice::SweepOptions options = pool_options(1, "cost", "answers.sh");
  spice::WorkerPool pool(options);
  std::string message = test::error_of([&] { pool.run(points, "cost"); });
  EXPECT_TRUE(test::contains(message, "4 points have no usable cost")) << message;
  for (int k : {2, 3, 4, 5}) EXPECT_TRUE(test::contains(message, label_of(k) + ": cost")) << k << "\n" << message;
  EXPECT_FALSE(test::contains(message, "point-00")) << message;
  EXPECT_FALSE(test::contains(message, "point-01")) << message;
  EXPECT_TRUE(pool.worker_processes().empty());
  EXPECT_FALSE(fs::exists(fs::path(options.run_root) / "w0"));

  points.resize(2);
  auto results = pool.run(points, "cost");
  EXPECT_DOUBLE_EQ(results.at(1).at("y.delay"), 2e-12);
  pool.finish();
}

TEST(Pool, EndedPoolTakesNoBatch) {
  spice::WorkerPool pool(pool_options(1, "ended", "answers.sh"));
  pool.run(scripted_points({1}), "before");
  pool.finish();
  std::string message = test::error_of([&] { pool.run(scripted_points({1}), "after"); });
  EXPECT_TRUE(test::contains(message, "after: the worker pool has ended")) << message;
}

TEST(Pool, WorkerThatEndsBadlyAfterItsLastBatchIsAnError) {
  spice::WorkerPool pool(pool_options(2, "unclean", "unclean_end.sh"));
  auto results = pool.run(scripted_points({1, 2, 3, 4}), "unclean");
  EXPECT_EQ(results.size(), 4u);
  std::string message = test::error_of([&] { pool.finish(); });
  EXPECT_TRUE(test::contains(message, "2 workers did not end cleanly")) << message;
  EXPECT_TRUE(test::contains(message, "worker 1 exited with status 3 after its last batch")) << message;

  message = test::error_of([&] { spice::run_sweep(scripted_points({1}), pool_options(1, "unclean-sweep", "unclean_end.sh")); });
  EXPECT_TRUE(test::contains(message, "worker 0 exited with status 3 after its last batch")) << message;
}

// NGSPICE WORKERS

TEST(Pool, InverterResultsDoNotDependOnCostsOrWorkers) {
  auto points = inverter_points(2);
  auto fresh = spice::run_sweep(points, pool_options(1, "inverter-one"));

  spice::WorkerPool pool(pool_options(3, "inverter-three"));
  for (bool rising : {true, false}) {
    for (size_t k = 0; k < points.size(); ++k) points[k].cost = rising ? k + 1.0 : points.size() - k;
    auto results = pool.run(points, rising ? "rising" : "falling");
    ASSERT_EQ(results.size(), fresh.size());
    for (size_t k = 0; k < points.size(); ++k)
      EXPECT_EQ(results[k], fresh[k]) << "point " << k << (rising ? ", rising costs" : ", falling costs");
  }
  pool.finish();
}

TEST(Pool, ReusedPoolKeepsMemoryFlatAndItsFigures) {
  auto points = inverter_points(3);
  auto fresh = spice::run_sweep(points, pool_options(2, "memory-fresh"));

  spice::WorkerPool pool(pool_options(2, "memory"));
  spice::SweepStats stats;
  auto first = pool.run(points, "first batch", &stats);
  std::vector<int> processes = pool.worker_processes();
  ASSERT_EQ(processes.size(), 2u);
  std::vector<long> after_first;
  for (int process : processes) after_first.push_back(worker_resident_kib(process));

  auto second = pool.run(points, "second batch", &stats);
  EXPECT_EQ(pool.worker_processes(), processes) << "the second batch ran on other workers";
  for (size_t w = 0; w < processes.size(); ++w) {
    long growth = worker_resident_kib(processes[w]) - after_first[w];
    std::printf("worker %zu: %ld KiB after the first batch, %+ld KiB after the second\n", w, after_first[w], growth);
    EXPECT_GT(after_first[w], 0);
    EXPECT_LT(growth, 3 * 1024) << "worker " << w << " grew by " << growth << " KiB";
  }
  pool.finish();

  EXPECT_EQ(stats.runs, 2 * static_cast<int>(points.size()));
  EXPECT_GT(stats.cpu_seconds, 0);
  for (size_t k = 0; k < points.size(); ++k) {
    EXPECT_EQ(first[k], fresh[k]) << "point " << k;
    EXPECT_EQ(second[k], fresh[k]) << "point " << k;
  }
}

TEST(Pool, WorkerStartsAfreshAfterItsLoadsAndKeepsItsAccount) {
  auto points = inverter_points(3);
  auto fresh = spice::run_sweep(points, pool_options(1, "loads-fresh"));

  spice::SweepOptions options = pool_options(1, "loads");
  options.loads_per_worker = 1;
  spice::WorkerPool pool(options);
  spice::SweepStats stats;
  auto first = pool.run(points, "first batch", &stats);
  std::vector<int> processes = pool.worker_processes();
  ASSERT_EQ(processes.size(), 1u);
  auto second = pool.run(points, "second batch", &stats);
  EXPECT_EQ(pool.worker_processes(), processes);

  // the same process now runs an image that was handed the CPU time of the first batch
  std::ifstream command_line("/proc/" + std::to_string(processes[0]) + "/cmdline");
  std::string arguments((std::istreambuf_iterator<char>(command_line)), std::istreambuf_iterator<char>());
  size_t at = arguments.find(std::string("--reported") + '\0');
  ASSERT_NE(at, std::string::npos) << arguments;
  EXPECT_GT(std::stod(arguments.substr(at + 11)), 0);

  // what the worker reported over both batches equals its process's whole CPU time, so no image
  // counted another's
  std::ifstream stat("/proc/" + std::to_string(processes[0]) + "/stat");
  std::string text((std::istreambuf_iterator<char>(stat)), std::istreambuf_iterator<char>());
  std::istringstream fields(text.substr(text.rfind(')') + 2));
  std::vector<std::string> field;
  for (std::string word; fields >> word;) field.push_back(word);
  ASSERT_GT(field.size(), 13u);
  double process_cpu = (std::stod(field[11]) + std::stod(field[12])) / static_cast<double>(sysconf(_SC_CLK_TCK));
  EXPECT_NEAR(stats.cpu_seconds, process_cpu, 0.05) << "reported " << stats.cpu_seconds << " s";
  pool.finish();

  for (size_t k = 0; k < points.size(); ++k) {
    EXPECT_EQ(first[k], fresh[k]) << "point " << k;
    EXPECT_EQ(second[k], fresh[k]) << "point " << k;
  }
}

// A worker that is busy in a run reads no commands, so only the kernel can end it with its driver.
// The driver is `drivedelay sweep` on one worker. Its 40 quick points on 40 decks make the worker
// start its second image, in which it runs a point whose window is about 1 s at a 5 ps step under a
// limit that it never reaches.
TEST(Pool, WorkerEndsWithItsKilledDriver) {
  fs::path folder = fs::absolute("build/test/pool-driver-killed-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::string subckt = test::subckt_text("sg13g2_inv_1");
  nlohmann::json list = nlohmann::json::array();
  for (int k = 0; k <= 40; ++k) {
    spice::Point point;
    point.deck = "tests/cases/decks/inverter.sp";
    point.fixed = {{"CORNER", "mos_tt"}, {"SUBCKT", "* deck " + std::to_string(k) + "\n" + subckt}, {"VDD", "1.2"}};
    point.parameters = {{"TR", 100e-12}, {"CL", k < 40 ? 1e-15 : 1e-4}};
    point.request = {{"vdd", 1.2}, {"measures", {{{"name", "run"}, {"kind", "time_points"}}}}};
    point.label = k < 40 ? "quick point " + std::to_string(k) : "endless point";
    list.push_back(spice::point_to_json(point));
  }
  std::ofstream(folder / "points.json") << list.dump(1) << "\n";

  // DRIVER
  std::string log = (folder / "driver.log").string();
  pid_t driver = fork();
  ASSERT_GE(driver, 0);
  if (driver == 0) {
    FILE* out = std::freopen(log.c_str(), "w", stderr);
    if (out) dup2(fileno(out), 1);
    execl(DD_BINARY, DD_BINARY, "sweep", (folder / "points.json").c_str(), "-o", (folder / "results.json").c_str(),
          "-j", "1", "--no-cache", "--run-root", (folder / "run").c_str(), "--time-points", "1000000000",
          static_cast<char*>(nullptr));
    _exit(127);
  }

  int worker = 0;
  for (int poll = 0; poll < 2000 && worker == 0; ++poll)
    if ((worker = child_of(driver)) == 0) usleep(10000);
  ASSERT_NE(worker, 0) << "the driver started no worker";

  // the last progress line before the endless point, then three seconds of its CPU time
  bool late = false;
  for (int poll = 0; poll < 20000 && !late; ++poll) {
    late = test::contains(test::read_text(log), "sweep: 37/41 runs");
    if (!late) usleep(10000);
  }
  ProcessState state;
  bool busy = false;
  if (late && process_state(worker, &state)) {
    long start = state.ticks;
    for (int poll = 0; poll < 20000 && !busy && process_state(worker, &state); ++poll) {
      busy = state.ticks >= start + 3 * sysconf(_SC_CLK_TCK);
      if (!busy) usleep(10000);
    }
  }

  kill(driver, SIGKILL);
  int status = 0;
  waitpid(driver, &status, 0);
  ASSERT_TRUE(late && busy) << "the worker did not reach the endless point:\n" << test::read_text(log);

  bool gone = false;
  int polls = 0;
  for (; polls < 500 && !gone; ++polls) {
    gone = !process_state(worker, &state);
    if (!gone) usleep(10000);
  }
  if (!gone) kill(worker, SIGKILL);
  EXPECT_TRUE(gone) << "worker " << worker << " still runs " << polls << " polls after its driver was killed, under "
                    << state.parent;
  if (gone) std::printf("worker %d was gone after %d polls\n", worker, polls);
}
