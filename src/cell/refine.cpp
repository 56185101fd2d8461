#include "cell/refine.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "common/error.h"
#include "model/table.h"

namespace dd::cell {

namespace {

double second_difference(const std::vector<double>& x, const std::vector<double>& f, size_t s) {
  double left = (f[s + 1] - f[s]) / (x[s + 1] - x[s]);
  double right = (f[s + 2] - f[s + 1]) / (x[s + 2] - x[s + 1]);
  return 2 * (right - left) / (x[s + 2] - x[s]);
}

struct GridCell {
  size_t i = 0, j = 0;  // lower index lines
};

GridCell cell_of(const std::vector<double>& index_1, const std::vector<double>& index_2, const TablePoint& point) {
  if (index_1.size() < 3 || index_2.size() < 3) throw Error("grid refinement needs three index points on each axis");
  if (point.transition <= index_1.front() || point.transition >= index_1.back() || point.load <= index_2.front() ||
      point.load >= index_2.back())
    throw Error("grid refinement: the point lies outside the grid");
  return {static_cast<size_t>(std::upper_bound(index_1.begin(), index_1.end(), point.transition) - index_1.begin() - 1),
          static_cast<size_t>(std::upper_bound(index_2.begin(), index_2.end(), point.load) - index_2.begin() - 1)};
}

// Interpolation error at the middle of the cell that the curvature of each axis explains: h * h / 8
// times the second difference through the nearest three grid lines, the larger of the cell's two sides
std::pair<double, double> axis_bows(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                    const std::vector<std::vector<double>>& values, GridCell cell) {
  size_t i = cell.i, j = cell.j, n1 = index_1.size(), n2 = index_2.size();
  size_t s1 = i + 2 < n1 ? i : i - 1, s2 = j + 2 < n2 ? j : j - 1;
  double h1 = index_1[i + 1] - index_1[i], h2 = index_2[j + 1] - index_2[j];
  double along_1 = 0, along_2 = 0;
  for (size_t side : {j, j + 1}) {
    std::vector<double> column;
    for (size_t k = 0; k < n1; ++k) column.push_back(values[k][side]);
    along_1 = std::max(along_1, h1 * h1 / 8 * std::fabs(second_difference(index_1, column, s1)));
  }
  for (size_t side : {i, i + 1})
    along_2 = std::max(along_2, h2 * h2 / 8 * std::fabs(second_difference(index_2, values[side], s2)));
  return {along_1, along_2};
}

double allowed(double value, const report::Limits& limits) {
  return std::max(limits.pct / 100 * std::fabs(value), limits.seconds);
}

const std::vector<std::vector<double>>& table_of(const Tables& tables, const std::string& key) {
  auto found = tables.find(key);
  if (found == tables.end()) throw Error("grid refinement: no table of " + key);
  return found->second;
}

}  // namespace

double rounded_midpoint(double low, double high) { return rounded_inside(low, high, 0.5); }

double rounded_inside(double low, double high, double share) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", low + share * (high - low));
  double value = std::stod(text);
  return (value > low && value < high) ? value : 0.0;
}

std::pair<double, double> cell_split(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                     const Tables& tables, const TablePoint& point,
                                     const std::map<std::string, double>& simulated, const report::Limits& limits,
                                     double fraction) {
  GridCell cell = cell_of(index_1, index_2, point);
  double worst = 0, along_1 = 0, along_2 = 0;
  for (const auto& [key, value] : simulated) {
    const auto& values = table_of(tables, key);
    double model = model::bilinear(index_1, index_2, values, point.transition, point.load);
    double ratio = std::fabs(model - value) / allowed(value, limits);
    if (ratio <= worst) continue;
    worst = ratio;
    std::tie(along_1, along_2) = axis_bows(index_1, index_2, values, cell);
  }
  if (worst <= fraction) return {0.0, 0.0};
  double mid_1 = rounded_midpoint(index_1[cell.i], index_1[cell.i + 1]);
  double mid_2 = rounded_midpoint(index_2[cell.j], index_2[cell.j + 1]);
  if (along_1 >= 0.5 * along_2 && along_2 >= 0.5 * along_1) return {mid_1, mid_2};
  return along_1 > along_2 ? std::make_pair(mid_1, 0.0) : std::make_pair(0.0, mid_2);
}

CellPrediction predicted_worst(const std::vector<double>& index_1, const std::vector<double>& index_2,
                               const Tables& tables, const TablePoint& centre,
                               const std::map<std::string, double>& simulated, const report::Limits& limits,
                               int steps) {
  if (steps < 2) throw Error("grid refinement: the prediction needs at least two steps across a cell");
  GridCell cell = cell_of(index_1, index_2, centre);
  double low_1 = index_1[cell.i], high_1 = index_1[cell.i + 1];
  double low_2 = index_2[cell.j], high_2 = index_2[cell.j + 1];
  if (std::fabs(centre.transition - 0.5 * (low_1 + high_1)) > 1e-9 * (high_1 - low_1) ||
      std::fabs(centre.load - 0.5 * (low_2 + high_2)) > 1e-9 * (high_2 - low_2))
    throw Error("grid refinement: the prediction needs the figures at the centre of the cell");

  CellPrediction worst;
  for (const auto& [key, value] : simulated) {
    const auto& values = table_of(tables, key);
    double error = value - model::bilinear(index_1, index_2, values, centre.transition, centre.load);
    auto [along_1, along_2] = axis_bows(index_1, index_2, values, cell);
    double share_1 = along_1 + along_2 > 0 ? along_1 / (along_1 + along_2) : 0.5;

    // the quadratic bow of each axis, scaled to meet the centre's own error; the centre itself is known
    for (int p = 1; p < steps; ++p)
      for (int q = 1; q < steps; ++q) {
        if (2 * p == steps && 2 * q == steps) continue;
        double u = static_cast<double>(p) / steps, v = static_cast<double>(q) / steps;
        TablePoint point{rounded_inside(low_1, high_1, u), rounded_inside(low_2, high_2, v)};
        if (point.transition == 0 || point.load == 0) continue;
        u = (point.transition - low_1) / (high_1 - low_1);
        v = (point.load - low_2) / (high_2 - low_2);
        double bow = error * (share_1 * 4 * u * (1 - u) + (1 - share_1) * 4 * v * (1 - v));
        double expected = model::bilinear(index_1, index_2, values, point.transition, point.load) + bow;
        double ratio = std::fabs(bow) / allowed(expected, limits);
        if (ratio <= worst.ratio) continue;
        worst = {point, ratio, key};
      }
  }
  if (worst.figure.empty()) worst.point = centre;
  return worst;
}

}  // namespace dd::cell
