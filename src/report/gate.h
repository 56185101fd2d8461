#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "report/pending.h"

namespace dd::report {

// The specification's bound on a delay or slew: at most arc_error_pct of the simulated value or
// arc_error_ps, whichever is larger. A row's figure may differ from the measured one by band_pct.
struct Limits {
  double pct = 0;
  double seconds = 0;
  double band_pct = 0.1;
};

Limits read_limits(const std::filesystem::path& limits_file);

bool within(double model, double simulated, const Limits& limits);

struct Sample {
  std::string quantity;  // such as "delay rise"
  double transition = 0;  // library units
  double load = 0;
  double model = 0;      // seconds
  double simulated = 0;  // seconds
  std::string source;    // grid, drawn, pending row
};

struct Verdict {
  std::string key;  // as arc_key() names it
  bool miss = false;
  double worst_pct = 0;  // relative error of the sample furthest past its bound, or nearest to it
  double worst_ps = 0;
  std::string worst_where;
  int samples = 0;
  int misses = 0;
};

Verdict judge_arc(const std::string& key, const std::vector<Sample>& samples, const Limits& limits);

// Every unlisted miss, every listed row that no longer misses or names no modelled arc, and every
// listed figure that is no longer what was measured
std::vector<std::string> compare_with_pending(const std::vector<Verdict>& verdicts,
                                              const std::vector<LeftOutArc>& rows, const std::string& method,
                                              const std::string& corner, const Limits& limits);

// The cells of a signoff configuration's [library] against the cells written
std::vector<std::string> compare_cell_lists(const std::vector<std::string>& configured,
                                            const std::vector<std::string>& written);
std::vector<std::string> signoff_cells(const std::filesystem::path& configuration);

struct GateOptions {
  std::string method = "nldm";
  std::string corner = "tt";
  std::vector<std::string> cells;
  std::filesystem::path pending = "signoff/pending";
  std::filesystem::path data_dir = "build/data/nldm";
  std::filesystem::path lib_dir = "build/lib/nldm";
  std::filesystem::path signoff_dir = "signoff";
  std::filesystem::path report = "build/gate";
};

// Runs the unseen-point gate and the pending-list gate; returns the number of failures.
int run_gate(const GateOptions& options);

}  // namespace dd::report
