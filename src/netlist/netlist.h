#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace dd::netlist {

struct Device {
  std::string name;   // as in the netlist, without the leading X or M
  std::string model;  // sg13_lv_nmos, sg13_lv_pmos
  std::string drain, gate, source, bulk;
  double w = 0;  // metres
  double l = 0;  // metres
  double ad = 0, as = 0;  // square metres; 0 where the netlist gives none
  double pd = 0, ps = 0;  // metres
  int ng = 1;
  int m = 1;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  std::vector<std::string> lines;  // the subcircuit as written, .subckt to .ends, continuation lines kept
};

// Each throws dd::Error naming the cell and file when the cell is absent or a line can't be read.
Subckt read_spice_subckt(const std::filesystem::path& spice_file, const std::string& cell);
Subckt read_cdl_subckt(const std::filesystem::path& cdl_file, const std::string& cell);

// Throws dd::Error listing every disagreement: ports, a device missing on one side, terminals, model, w, l, ng, m.
void check_agree(const Subckt& spice, const Subckt& cdl);

// A SPICE value such as 420.00n, 1.12u, 3meg or 1fF, in base units. Letters after the scale factor are
// ignored, as ngspice does, so 1fF is 1e-15 and 10mA is 0.01. Throws dd::Error when no number leads.
double parse_spice_number(const std::string& text);

// How the kit sizes a single-finger device: one channel length, and drain and source areas of
// `diffusion` times w with perimeters of 2 (w + diffusion).
struct DeviceRule {
  double length = 0;     // metres
  double diffusion = 0;  // metres
};

// The rule that every single-finger device of the cell follows; throws dd::Error naming the first
// device that breaks it or lacks ad, as, pd or ps.
DeviceRule device_rule(const Subckt& cell);

// Cell area in square micrometres from the LEF SIZE statement.
double lef_area(const std::filesystem::path& lef_file, const std::string& cell);

}  // namespace dd::netlist
