#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/library.h"

namespace dd::liberty {

struct WriteOptions {
  std::string library_name;                // library group name
  std::vector<std::string> generated_by;  // comment lines at the top: command, configuration
  double vdd = 0;                          // volts, for voltage_map VDD
};

// One complete library holding one cell, with the shipped header's units, thresholds, derate,
// nominal conditions and the templates that the cell's tables use.
std::string write_library(const Header& header, const Cell& cell, const WriteOptions& options);
void write_library_file(const std::filesystem::path& path, const Header& header, const Cell& cell,
                        const WriteOptions& options);

}  // namespace dd::liberty
