#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/kit.h"

namespace dd::spice {

// The one libngspice instance of this process. It lives in its own run folder, which holds a copy of
// the kit's .spiceinit, so the PSP OSDI libraries are loaded once per worker.
class Session {
 public:
  // The process works in the run folder from then on, unless `return_after_start` takes it back to
  // where it was once ngspice has read the .spiceinit (tests share one process with other work).
  // Every run stops and fails once it has `time_points` accepted time points.
  Session(const std::filesystem::path& run_dir, const Kit& kit, long time_points, bool return_after_start = false);
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  void load(const std::string& deck_text);  // replaces any loaded circuit
  void alter_param(const std::string& name, double value);
  void reset();
  void run();  // runs the deck's analysis; throws when ngspice reports an error, stops early or reaches the limit

  // Copies of the named vectors of the current plot, read one at a time.
  std::map<std::string, std::vector<double>> vectors(const std::vector<std::string>& names);
  void destroy_plots();

  void command(const std::string& text);
  std::string output_tail() const;  // the last lines ngspice printed, for error messages

 private:
  std::filesystem::path run_dir_;
  long time_points_ = 0;
  bool loaded_ = false;
};

// [run] of CONFIG_DIR/runs.toml: accepted time points at which a run stops and fails
struct RunLimits {
  long time_points = 0;            // runs at the configured steps
  long reference_time_points = 0;  // runs at a 1 ps step
};
RunLimits read_run_limits(const std::filesystem::path& config_dir = "config");

// Number of the libngspice release that this binary was built against.
std::string ngspice_version();

}  // namespace dd::spice
