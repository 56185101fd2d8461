#include "common/kit.h"

#include <cstdlib>

#include "common/error.h"

namespace dd {

namespace fs = std::filesystem;

fs::path Kit::spiceinit() const { return root / "libs.tech/ngspice/.spiceinit"; }
fs::path Kit::models_dir() const { return root / "libs.tech/ngspice/models"; }
fs::path Kit::stdcell_spice() const { return root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
fs::path Kit::stdcell_cdl() const { return root / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"; }
fs::path Kit::stdcell_lef() const { return root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }

fs::path Kit::stdcell_liberty(const std::string& corner_file) const {
  return root / "libs.ref/sg13g2_stdcell/lib" / corner_file;
}

Kit Kit::from_environment() {
  const char* pdk_root = std::getenv("PDK_ROOT");
  if (!pdk_root || !*pdk_root) throw Error("PDK_ROOT is not set; the kit ihp-sg13g2 is needed");
  Kit kit{fs::path(pdk_root) / "ihp-sg13g2"};
  if (!fs::is_directory(kit.root)) throw Error("the kit folder " + kit.root.string() + " does not exist");

  // the kit's .spiceinit finds its OSDI libraries through $PDK, which may name another kit in the caller's shell
  setenv("PDK", "ihp-sg13g2", 1);
  return kit;
}

}  // namespace dd
