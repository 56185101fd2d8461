#include "model/table.h"

#include <algorithm>
#include <string>

#include "common/error.h"

namespace dd::model {

namespace {

void check_axis(const std::vector<double>& index, const char* name) {
  if (index.size() < 2)
    throw Error(std::string("table lookup: ") + name + " has " + std::to_string(index.size()) +
                " points; at least 2 are needed");
  for (size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw Error(std::string("table lookup: ") + name + " does not increase at point " + std::to_string(i));
}

// Interval that holds x, or the edge interval when x lies outside the axis
size_t interval(const std::vector<double>& index, double x) {
  size_t above = std::upper_bound(index.begin(), index.end(), x) - index.begin();
  return std::clamp<size_t>(above == 0 ? 0 : above - 1, 0, index.size() - 2);
}

}  // namespace

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const std::vector<std::vector<double>>& values, double x1, double x2) {
  check_axis(index_1, "index_1");
  check_axis(index_2, "index_2");
  if (values.size() != index_1.size())
    throw Error("table lookup: " + std::to_string(values.size()) + " rows for " + std::to_string(index_1.size()) +
                " index_1 points");
  for (const auto& row : values)
    if (row.size() != index_2.size())
      throw Error("table lookup: a row of " + std::to_string(row.size()) + " values for " +
                  std::to_string(index_2.size()) + " index_2 points");

  size_t i = interval(index_1, x1);
  size_t j = interval(index_2, x2);
  double t1 = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);  // outside [0, 1] when extrapolating
  double t2 = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);

  return (1 - t1) * (1 - t2) * values[i][j] + t1 * (1 - t2) * values[i + 1][j] +
         (1 - t1) * t2 * values[i][j + 1] + t1 * t2 * values[i + 1][j + 1];
}

}  // namespace dd::model
