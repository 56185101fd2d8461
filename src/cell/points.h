#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace dd::cell {

struct TablePoint {
  double transition = 0;  // library units
  double load = 0;
};

// Uniform number in [0, 1) from the raw 64-bit output, so every standard library gives the same draw
double unit_draw(uint64_t raw);

uint64_t stream_seed(uint64_t seed, const std::string& stream);

// Validation points of one arc, off the grid in both axes. Each coordinate lies in an interval of the
// grid, at least `margin` of the interval away from its ends. The first `last_interval` points lie in
// the last interval of the transition axis, the load axis, or both, in turn.
std::vector<TablePoint> validation_points(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                          int count, uint64_t seed, const std::string& stream, double margin,
                                          int last_interval);

}  // namespace dd::cell
