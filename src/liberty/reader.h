#pragma once

#include <filesystem>
#include <string>

#include "liberty/library.h"

namespace dd::liberty {

// Reads the header, the lu_table_templates and every cell's timing index grids of a shipped library.
// Table values are skipped. Any syntax error, unknown unit or missing threshold throws dd::Error naming
// the file and line.
ShippedLibrary read_shipped(const std::filesystem::path& path);
ShippedLibrary read_shipped_text(const std::string& text, const std::string& source_name);

// Reads the cells and tables of a library that drivedelay wrote itself, values included.
struct WrittenLibrary {
  Header header;
  std::vector<Cell> cells;
};
WrittenLibrary read_written(const std::filesystem::path& path);

}  // namespace dd::liberty
