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

}  // namespace

double rounded_midpoint(double low, double high) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", 0.5 * (low + high));
  double mid = std::stod(text);
  return (mid > low && mid < high) ? mid : 0.0;
}

std::pair<double, double> cell_split(const std::vector<double>& index_1, const std::vector<double>& index_2,
                                     const Tables& tables, const TablePoint& centre,
                                     const std::map<std::string, double>& simulated, const report::Limits& limits,
                                     double fraction) {
  if (index_1.size() < 3 || index_2.size() < 3) throw Error("grid refinement needs three index points on each axis");
  if (centre.transition <= index_1.front() || centre.transition >= index_1.back() || centre.load <= index_2.front() ||
      centre.load >= index_2.back())
    throw Error("grid refinement: the point lies outside the grid");
  size_t i = std::upper_bound(index_1.begin(), index_1.end(), centre.transition) - index_1.begin() - 1;
  size_t j = std::upper_bound(index_2.begin(), index_2.end(), centre.load) - index_2.begin() - 1;
  double worst = 0, along_1 = 0, along_2 = 0;
  for (const auto& [key, value] : simulated) {
    auto found = tables.find(key);
    if (found == tables.end()) throw Error("grid refinement: no table of " + key);
    const auto& values = found->second;
    double model = model::bilinear(index_1, index_2, values, centre.transition, centre.load);
    double allowed = std::max(limits.pct / 100 * std::fabs(value), limits.seconds);
    double ratio = std::fabs(model - value) / allowed;
    if (ratio <= worst) continue;
    worst = ratio;

    // curvature on each axis from the nearest three grid lines, at both sides of the cell
    size_t n1 = index_1.size(), n2 = index_2.size();
    size_t s1 = i + 2 < n1 ? i : i - 1, s2 = j + 2 < n2 ? j : j - 1;
    double h1 = index_1[i + 1] - index_1[i], h2 = index_2[j + 1] - index_2[j];
    along_1 = along_2 = 0;
    for (size_t side : {j, j + 1}) {
      std::vector<double> column;
      for (size_t k = 0; k < n1; ++k) column.push_back(values[k][side]);
      along_1 = std::max(along_1, h1 * h1 / 8 * std::fabs(second_difference(index_1, column, s1)));
    }
    for (size_t side : {i, i + 1})
      along_2 = std::max(along_2, h2 * h2 / 8 * std::fabs(second_difference(index_2, values[side], s2)));
  }
  if (worst <= fraction) return {0.0, 0.0};
  double mid_1 = rounded_midpoint(index_1[i], index_1[i + 1]);
  double mid_2 = rounded_midpoint(index_2[j], index_2[j + 1]);
  if (along_1 >= 0.5 * along_2 && along_2 >= 0.5 * along_1) return {mid_1, mid_2};
  return along_1 > along_2 ? std::make_pair(mid_1, 0.0) : std::make_pair(0.0, mid_2);
}

}  // namespace dd::cell
