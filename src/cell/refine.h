#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/points.h"
#include "report/gate.h"

namespace dd::cell {

using Tables = std::map<std::string, std::vector<std::vector<double>>>;  // figure -> values[i][j]

// Index values to add for one grid cell, whose centre was simulated: zero on an axis that keeps its
// grid. Nothing is added when bilinear interpolation of every table meets the centre within
// `fraction` of the bound. Otherwise the cell is split at its midpoint (four significant digits) on
// the axis whose curvature, from the nearest three grid lines, explains more of the error, or on
// both when neither explains twice as much as the other.
std::pair<double, double> cell_split(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                     const Tables& tables, const TablePoint& centre,
                                     const std::map<std::string, double>& simulated, const report::Limits& limits,
                                     double fraction);

// Midpoint of an interval to four significant digits, or zero when that is not strictly inside it
double rounded_midpoint(double low, double high);

}  // namespace dd::cell
