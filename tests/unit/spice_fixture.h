#pragma once

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>

#include "common/files.h"
#include "common/kit.h"
#include "netlist/netlist.h"
#include "spice/session.h"

namespace dd::test {

// One ngspice session serves every test of the process, since libngspice allows one.
inline spice::Session& session() {
  static spice::Session instance(std::filesystem::absolute("build/test/session-" + std::to_string(getpid())),
                                 Kit::from_environment(), true);
  return instance;
}

inline std::string subckt_text(const std::string& cell) {
  Kit kit = Kit::from_environment();
  std::string text;
  for (const auto& line : netlist::read_spice_subckt(kit.stdcell_spice(), cell).lines) text += line + "\n";
  return text;
}

// Port order of a cell's subcircuit as the cell decks connect it, node names in lower case
inline std::string port_order(const std::string& cell) {
  Kit kit = Kit::from_environment();
  std::string pins;
  for (const auto& port : netlist::read_spice_subckt(kit.stdcell_spice(), cell).ports) {
    std::string node = port;
    for (char& c : node) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    pins += (pins.empty() ? "" : " ") + node;
  }
  return pins;
}

using dd::read_text;

inline long resident_kib() {
  std::ifstream status("/proc/self/status");
  std::string line;
  while (std::getline(status, line))
    if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
  return -1;
}

}  // namespace dd::test
