#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "cell/config.h"
#include "netlist/netlist.h"
#include "spice/sweep.h"

namespace dd::primitive {

// Bench figures of one device model at one corner, in SI units
struct DeviceFigures {
  std::string model;            // sg13_lv_nmos, sg13_lv_pmos
  double gate_full = 0;         // F/m, gate charge over the full swing
  double gate_half = 0;         // F/m, gate charge to half swing over half the swing
  double fanout_rise = 0;       // F/m, the same as a fan-out inverter's device sees on a rising input
  double fanout_fall = 0;       // F/m, and on a falling input
  double drain_per_width = 0;   // F/m
  double drain_constant = 0;    // F
  double source_per_width = 0;  // F/m
  double source_constant = 0;   // F
  double resistance = 0;        // ohm m, averaged from VDD to VDD/2
};

struct DeviceBench {
  std::string corner;
  DeviceFigures nmos, pmos;
};

// build/data/devices/CORNER.json, written and read only here
void write_device_bench(const std::filesystem::path& file, const DeviceBench& bench);
DeviceBench read_device_bench(const std::filesystem::path& file);

// [devices] of config/primitives.toml, in SI units
struct DeviceSettings {
  std::vector<double> widths;  // two, for the diffusion line
  double width = 0;            // of the gate and resistance benches
  double edge = 0;
  double max_step = 0;
  double sweep = 0;  // drain sweep of the resistance bench
};

DeviceSettings read_device_settings(const std::filesystem::path& file);

// What the bench decks take besides the device model
struct BenchSetup {
  cell::CornerConfig corner;
  netlist::DeviceRule rule;
  DeviceSettings settings;
  std::string subckt;  // subcircuits for the decks, empty for the kit's devices
};

// The corner of CONFIG/corners.toml, [devices] of CONFIG/primitives.toml and the device rule of the
// kit's sg13g2_inv_1
BenchSetup bench_setup(const std::filesystem::path& config_dir, const std::string& corner);

enum class Polarity { n, p };

// The runs of one device model, in the order that device_figures() reads them. The gate run comes
// first, then the fan-out runs for a rising and a falling input, the drain and the source at each
// width of the line, and the resistance run last.
std::vector<spice::Point> device_points(const BenchSetup& setup, const std::string& model, Polarity polarity);

// Throws dd::Error naming the model when a figure is not positive
DeviceFigures device_figures(const BenchSetup& setup, const std::string& model,
                             const std::vector<spice::Result>& results);

// sg13_lv_nmos and sg13_lv_pmos on one pool
DeviceBench run_device_bench(const BenchSetup& setup, const spice::SweepOptions& options,
                             spice::SweepStats* stats = nullptr);

}  // namespace dd::primitive
