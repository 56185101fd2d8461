#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "measure/waveform.h"

namespace dd::primitive {

// One edge of the normalised driver waveform. Time is in units of the edge's own 20 % to 80 % span,
// 0 at its 20 % crossing, so the 20 % and 80 % points sit at exactly 0 and 1. Level is the share of
// the swing travelled: 0 at the rail that the edge leaves, 1 at the rail it reaches. Both rise.
struct ShapeEdge {
  std::vector<double> time;
  std::vector<double> level;
};

struct DriverShape {
  ShapeEdge rise;  // output edge of the driver inverter, input falling
  ShapeEdge fall;
};

// The committed shape file. A missing file, a garbled line, levels that do not rise from 0 to 1, or
// an edge without its exact 20 % and 80 % points throws dd::Error naming the file and line.
DriverShape read_driver_shape(const std::filesystem::path& file);

// PWL points, as the inside of PWL( ), of a source that sits at its rail until the deck's .param
// tstart and then follows the edge, scaled in time so that its 20 % to 80 % span is the .param tr.
// The deck's .param vdd sets the swing.
std::string shape_pwl(const ShapeEdge& edge, measure::Edge direction);

// Normalised time from the edge's first point to its last
double shape_length(const ShapeEdge& edge);

}  // namespace dd::primitive
