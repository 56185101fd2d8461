#include "spice/session.h"

#include <ngspice/sharedspice.h>
#include <unistd.h>

#include <atomic>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fstream>
#include <mutex>

#include "common/error.h"
#include "common/toml_file.h"

namespace dd::spice {

namespace fs = std::filesystem;

namespace {

// CALLBACK STATE
std::mutex output_mutex;
std::deque<std::string> recent_output;
int error_lines = 0;
bool session_alive = false;

bool is_error_line(const std::string& line) {
  static const char* markers[] = {"Error", "error:", "ERROR", "Timestep too small", "singular matrix",
                                  "aborted", "could not find", "Could not find", "unknown subckt"};
  for (const char* marker : markers)
    if (line.find(marker) != std::string::npos) return true;
  return false;
}

int on_char(char* text, int, void*) {
  std::lock_guard<std::mutex> lock(output_mutex);
  std::string line(text ? text : "");
  // stdout and stderr arrive with a prefix that says which
  if (line.rfind("stderr ", 0) == 0 && is_error_line(line)) ++error_lines;
  recent_output.push_back(line);
  if (recent_output.size() > 40) recent_output.pop_front();
  return 0;
}

int on_stat(char*, int, void*) { return 0; }

// ngspice wants to quit after a fatal error. The worker ends at once with an error status, so the
// driver reports the point in progress and never takes a default result.
int on_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
  std::fprintf(stderr, "ngspice stopped with status %d\n", status);
  {
    std::lock_guard<std::mutex> lock(output_mutex);
    for (const auto& line : recent_output) std::fprintf(stderr, "  %s\n", line.c_str());
  }
  std::fflush(stderr);
  std::fflush(stdout);
  _exit(3);
  return 0;
}

// accepted time points of the current run
std::atomic<long> sent_points{0};

int on_data(pvecvaluesall, int, int, void*) {
  ++sent_points;
  return 0;
}
int on_init_data(pvecinfoall, int, void*) { return 0; }
int on_thread(NG_BOOL, int, void*) { return 0; }

int reset_errors() {
  std::lock_guard<std::mutex> lock(output_mutex);
  int count = error_lines;
  error_lines = 0;
  return count;
}

}  // namespace

Session::Session(const fs::path& run_dir, const Kit& kit, long time_points, bool return_after_start)
    : run_dir_(run_dir), time_points_(time_points) {
  if (session_alive) throw Error("only one ngspice session may exist in a process");
  if (time_points < 1) throw Error("a session needs a limit of one or more time points a run");
  fs::create_directories(run_dir_);
  fs::copy_file(kit.spiceinit(), run_dir_ / ".spiceinit", fs::copy_options::overwrite_existing);
  setenv("PDK", "ihp-sg13g2", 1);
  setenv("PDK_ROOT", kit.root.parent_path().c_str(), 1);
  setenv("OMP_NUM_THREADS", "1", 1);
  fs::path previous = fs::current_path();
  fs::current_path(run_dir_);

  ngSpice_Init(on_char, on_stat, on_exit, on_data, on_init_data, on_thread, nullptr);
  session_alive = true;
  command("set num_threads=1");
  if (return_after_start) fs::current_path(previous);
  if (reset_errors() > 0) throw Error("ngspice reported an error while starting in " + run_dir_.string() + ":\n" + output_tail());
}

Session::~Session() { session_alive = false; }

void Session::command(const std::string& text) {
  std::vector<char> buffer(text.begin(), text.end());
  buffer.push_back('\0');
  int status = ngSpice_Command(buffer.data());
  if (status != 0) throw Error("ngspice refused the command '" + text + "':\n" + output_tail());
}

void Session::load(const std::string& deck_text) {
  if (loaded_) {
    command("remcirc");
    loaded_ = false;
  }
  reset_errors();

  std::vector<std::string> lines;
  size_t start = 0;
  while (start <= deck_text.size()) {
    size_t end = deck_text.find('\n', start);
    if (end == std::string::npos) end = deck_text.size();
    lines.push_back(deck_text.substr(start, end - start));
    start = end + 1;
  }
  std::vector<char*> pointers;
  for (auto& line : lines) pointers.push_back(line.data());
  pointers.push_back(nullptr);

  int status = ngSpice_Circ(pointers.data());
  if (status != 0 || reset_errors() > 0) throw Error("ngspice refused the deck:\n" + output_tail());
  loaded_ = true;
}

void Session::alter_param(const std::string& name, double value) {
  char text[160];
  std::snprintf(text, sizeof text, "alterparam %s=%.12g", name.c_str(), value);
  command(text);
}

void Session::reset() {
  command("reset");
  if (reset_errors() > 0) throw Error("ngspice reported an error on reset:\n" + output_tail());
}

void Session::run() {
  if (!loaded_) throw Error("no deck is loaded");
  reset_errors();

  // RUN LIMIT
  // A breakpoint belongs to the circuit, and a reset after alterparam builds the circuit anew, so the
  // stop is set again before every run. At the limit ngspice pauses the analysis.
  command("delete all");
  command("stop after " + std::to_string(time_points_));
  sent_points = 0;
  command("run");
  if (sent_points >= time_points_) {
    // a paused analysis would resume on the next run, so its circuit goes
    command("destroy all");
    command("remcirc");
    loaded_ = false;
    reset_errors();
    throw Error("the run reached the limit of " + std::to_string(time_points_) +
                " time points a run ([run] of runs.toml) and was stopped");
  }
  if (reset_errors() > 0) throw Error("ngspice reported an error during the run:\n" + output_tail());
}

std::map<std::string, std::vector<double>> Session::vectors(const std::vector<std::string>& names) {
  std::map<std::string, std::vector<double>> result;
  for (const auto& name : names) {
    // ngGet_Vec_Info hands back one static record, so the data is copied before the next call
    std::vector<char> buffer(name.begin(), name.end());
    buffer.push_back('\0');
    pvector_info info = ngGet_Vec_Info(buffer.data());
    if (!info || info->v_length <= 0) throw Error("ngspice has no vector " + name + " in the current plot");
    std::vector<double> values(static_cast<size_t>(info->v_length));
    if (info->v_realdata) {
      std::memcpy(values.data(), info->v_realdata, values.size() * sizeof(double));
    } else if (info->v_compdata) {
      for (size_t i = 0; i < values.size(); ++i) values[i] = info->v_compdata[i].cx_real;
    } else {
      throw Error("vector " + name + " holds no data");
    }
    result[name] = std::move(values);
  }
  return result;
}

void Session::destroy_plots() { command("destroy all"); }

std::string Session::output_tail() const {
  std::lock_guard<std::mutex> lock(output_mutex);
  std::string text;
  for (const auto& line : recent_output) text += "  " + line + "\n";
  return text;
}

std::string ngspice_version() { return NGSPICE_PACKAGE_VERSION; }

RunLimits read_run_limits(const fs::path& config_dir) {
  fs::path file = config_dir / "runs.toml";
  const toml::table table = toml_file::parse(file);
  toml_file::View view = toml_file::View(table)["run"];
  std::string where = file.string() + ": [run]";
  toml_file::known_keys(toml_file::table_at(view, where), {"time_points", "reference_time_points"}, where);
  RunLimits limits;
  limits.time_points = toml_file::count_in_range(view["time_points"], where + " time_points", 1, 100000000);
  limits.reference_time_points =
      toml_file::count_in_range(view["reference_time_points"], where + " reference_time_points", 1, 100000000);
  return limits;
}

}  // namespace dd::spice
