#pragma once

#include <gtest/gtest.h>
#include <sys/wait.h>

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <unistd.h>

#include "common/files.h"
#include "helpers.h"
#include "common/kit.h"
#include "netlist/netlist.h"
#include "spice/session.h"
#include "spice/sweep.h"

namespace dd::test {

// One ngspice session serves every test of the process, since libngspice allows one.
inline spice::Session& session() {
  static spice::Session instance(std::filesystem::absolute("build/test/session-" + std::to_string(getpid())),
                                 Kit::from_environment(), spice::read_run_limits().time_points, true);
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

// A pool of this build's drivedelay as workers, in a run folder of its own and without a cache
inline spice::SweepOptions sweep_options(int workers, const std::string& name) {
  spice::SweepOptions options;
  options.workers = workers;
  options.time_points = spice::read_run_limits().time_points;
  options.cache_dir.clear();
  options.run_root = "build/test/sweep-" + name + "-" + std::to_string(getpid());
  options.executable = DD_BINARY;
  options.progress = false;
  options.phase = "test " + name;
  std::filesystem::remove_all(options.run_root);
  return options;
}

// The same for runs at a 1 ps step, under their own limit of time points
inline spice::SweepOptions reference_sweep_options(int workers, const std::string& name) {
  spice::SweepOptions options = sweep_options(workers, name);
  options.time_points = spice::read_run_limits().reference_time_points;
  return options;
}

// What plain ngspice -b prints for the point's deck with its .meas statements, in a folder that
// holds the kit's .spiceinit and sets one thread, as the worker's session starts
inline std::string run_plain(const spice::Point& point, const std::string& name,
                             long time_points = spice::read_run_limits().time_points) {
  namespace fs = std::filesystem;
  fs::path folder = fs::absolute("build/test/plain-" + name + "-" + std::to_string(getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  fs::copy_file(Kit::from_environment().spiceinit(), folder / ".spiceinit");
  std::ofstream(folder / ".spiceinit", std::ios::app) << "set num_threads=1\n";
  std::ofstream(folder / "deck.sp") << spice::render_point_with_measures(point, time_points);

  std::string command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 ngspice -b deck.sp";
  int status = 0;
  std::string output = run_command(command, &status);
  EXPECT_EQ(status, 0) << command << "\n" << output;
  return output;
}

inline long resident_kib() {
  std::ifstream status("/proc/self/status");
  std::string line;
  while (std::getline(status, line))
    if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
  return -1;
}

}  // namespace dd::test
