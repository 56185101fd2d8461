#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "spice/sweep.h"

namespace dd::spice {

// Deck K of a folder for plain ngspice is point K of the points file, and ngspice's printout of it
// is the file of the same name with .log for .sp.
std::string deck_name(size_t k);

// The figures of point K. Throws dd::Error naming the point and the file when they can't be read.
using FigureSource = std::function<Result(size_t k)>;

// Result K of a results file of `drivedelay sweep`. A file that does not hold one result for each
// point of `points_file`, in order, throws at once.
FigureSource sweep_results(const std::filesystem::path& file, const std::vector<Point>& points,
                           const std::filesystem::path& points_file);

// The .meas printouts of plain ngspice in a folder
FigureSource measure_printouts(const std::filesystem::path& folder, const std::vector<Point>& points);

struct Agreement {
  double slew = 0.001;   // figures whose name ends in .slew
  double other = 0.001;  // delays and every other figure
};

struct Gap {
  double relative = 0;  // candidate over reference, less one
  std::string where;    // point label and figure; empty when no figure of the kind was compared
};

struct Comparison {
  int figures = 0;
  Gap delay, slew, other;            // the largest of each kind, by size
  std::vector<std::string> unread;   // points whose figures could not be read
  std::vector<std::string> apart;    // figures beyond their limit
};

// Every requested figure of every point, of the candidate against the reference
Comparison compare_figures(const std::vector<Point>& points, const FigureSource& candidate,
                           const FigureSource& reference, const Agreement& agreement);

}  // namespace dd::spice
