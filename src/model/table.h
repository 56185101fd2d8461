#pragma once

#include <vector>

namespace dd::model {

// NLDM table lookup: bilinear inside the grid, linear extrapolation from the edge interval outside it.
// values[i][j] belongs to (index_1[i], index_2[j]).
double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const std::vector<std::vector<double>>& values, double x1, double x2);

}  // namespace dd::model
