#pragma once

#include <filesystem>
#include <string>

namespace dd {

// Paths into the process kit, all below $PDK_ROOT/ihp-sg13g2.
struct Kit {
  std::filesystem::path root;  // $PDK_ROOT/ihp-sg13g2

  std::filesystem::path spiceinit() const;
  std::filesystem::path models_dir() const;
  std::filesystem::path stdcell_spice() const;
  std::filesystem::path stdcell_cdl() const;
  std::filesystem::path stdcell_lef() const;
  std::filesystem::path stdcell_liberty(const std::string& corner_file) const;

  // Reads $PDK_ROOT and checks that the kit folder exists.
  static Kit from_environment();
};

}  // namespace dd
