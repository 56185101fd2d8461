#pragma once

#include <filesystem>
#include <string>

namespace dd::primitive {

// Bench figures of one device model at one corner, in SI units
struct DeviceFigures {
  std::string model;            // sg13_lv_nmos, sg13_lv_pmos
  double gate_full = 0;         // F/m, gate charge over the full swing
  double gate_half = 0;         // F/m, gate charge to half swing over half the swing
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

}  // namespace dd::primitive
