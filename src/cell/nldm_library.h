#pragma once

#include <filesystem>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "cell/config.h"
#include "liberty/library.h"
#include "report/pending.h"

namespace dd::cell {

struct LibraryOptions {
  std::vector<std::string> cells;
  std::string corner = "tt";
  std::filesystem::path config_dir = "config";
  std::filesystem::path pending = "signoff/pending";
  std::filesystem::path data_dir = "build/data/nldm";  // CORNER/CELL.json
  std::filesystem::path lib_dir = "build/lib/nldm";    // CORNER/CELL.lib
  std::string command;                                 // the command line, for the file's comment
};

// Refuses data whose index values were made in other library units than the header's
void check_units(const nlohmann::json& data, const liberty::Header& header, const std::string& source);

// The Liberty cell of one characterised cell, leaving out the arcs that the pending list names.
// Returns false in `whole` when a clock arc is left out, since such a cell is left out whole.
liberty::Cell nldm_cell(const nlohmann::json& data, const CellConfig& config, const liberty::Header& header,
                        const std::vector<report::LeftOutArc>& left_out, bool* whole);

// Writes CORNER/CELL.lib for each cell that keeps its clock arcs; returns the cells written.
std::vector<std::string> write_nldm_libraries(const LibraryOptions& options);

}  // namespace dd::cell
