#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "cell/points.h"
#include "report/gate.h"

namespace dd::cell {

using Tables = std::map<std::string, std::vector<std::vector<double>>>;  // figure -> values[i][j]

// Index values to add for the grid cell that holds `point`, whose figures were simulated: zero on an
// axis that keeps its grid. Nothing is added when bilinear interpolation of every table meets the point
// within `fraction` of the bound. Otherwise the cell is split at its midpoint (four significant digits)
// on the axis whose curvature, from the nearest three grid lines, explains more of the error, or on
// both when neither explains twice as much as the other.
std::pair<double, double> cell_split(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                     const Tables& tables, const TablePoint& point,
                                     const std::map<std::string, double>& simulated, const report::Limits& limits,
                                     double fraction);

struct CellPrediction {
  TablePoint point;   // library units, four significant digits
  double ratio = 0;   // predicted interpolation error over the bound there
  std::string figure;
};

// Where bilinear interpolation of a grid cell is expected to err most against the bound, from the
// figures simulated at the cell's centre. Inside a cell the error of a smooth table goes nearly as
// 4 u (1 - u) A + 4 v (1 - v) B at the share (u, v) of each interval. The centre's error gives A + B,
// and the curvature of each axis on the grid splits it. The bound follows the figure, so the ratio can
// peak far from the centre where the figure is small. Points `steps` to an interval are searched,
// all but the centre.
CellPrediction predicted_worst(const std::vector<double>& index_1, const std::vector<double>& index_2,
                               const Tables& tables, const TablePoint& centre,
                               const std::map<std::string, double>& simulated, const report::Limits& limits,
                               int steps);

// Midpoint of an interval to four significant digits, or zero when that is not strictly inside it
double rounded_midpoint(double low, double high);
// The point `share` of the way through an interval, likewise
double rounded_inside(double low, double high, double share);

}  // namespace dd::cell
