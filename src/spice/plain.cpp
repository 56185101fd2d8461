#include "spice/plain.h"

#include <cmath>
#include <cstdio>
#include <memory>

#include "common/error.h"
#include "common/files.h"
#include "spice/sweep_files.h"

namespace dd::spice {

namespace fs = std::filesystem;

std::string deck_name(size_t k) { return "point-" + std::to_string(k) + ".sp"; }

FigureSource sweep_results(const fs::path& file, const std::vector<Point>& points, const fs::path& points_file) {
  auto results = std::make_shared<std::vector<PointResult>>(read_results(file));
  check_results(points, points_file, *results, file);
  return [results](size_t k) { return (*results)[k].values; };
}

FigureSource measure_printouts(const fs::path& folder, const std::vector<Point>& points) {
  return [folder, points](size_t k) {
    fs::path log = folder / fs::path(deck_name(k)).replace_extension(".log");
    std::string where = points[k].label + " (" + log.string() + ")";
    try {
      return read_measure_printout(points[k].request, read_text(log), where);
    } catch (const Error& error) {
      std::string message = error.what();
      throw Error(message.rfind(where, 0) == 0 ? message : where + ": " + message);
    }
  };
}

namespace {

bool ends_with(const std::string& text, const std::string& end) {
  return text.size() > end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

}  // namespace

Comparison compare_figures(const std::vector<Point>& points, const FigureSource& candidate,
                           const FigureSource& reference, const Agreement& agreement) {
  Comparison comparison;
  for (size_t k = 0; k < points.size(); ++k) {
    Result ours, theirs;
    try {
      ours = candidate(k);
      theirs = reference(k);
    } catch (const std::exception& error) {
      comparison.unread.push_back(error.what());
      continue;
    }

    for (const auto& name : requested_values(points[k].request)) {
      auto mine = ours.find(name);
      auto other = theirs.find(name);
      if (mine == ours.end() || other == theirs.end()) {
        comparison.unread.push_back(points[k].label + ": " + name + " is missing from the " +
                                    (mine == ours.end() ? "candidate" : "reference"));
        continue;
      }

      // a zero reference leaves an infinite gap, which no limit passes
      double gap = mine->second == other->second ? 0 : (mine->second - other->second) / std::fabs(other->second);
      bool slew = ends_with(name, ".slew");
      Gap& largest = slew ? comparison.slew : ends_with(name, ".delay") ? comparison.delay : comparison.other;
      double limit = slew ? agreement.slew : agreement.other;
      ++comparison.figures;
      if (largest.where.empty() || std::fabs(gap) > std::fabs(largest.relative))
        largest = {gap, points[k].label + " " + name};
      if (std::fabs(gap) <= limit) continue;
      char text[200];
      std::snprintf(text, sizeof text, ": %s is %.6g in the candidate and %.6g in the reference, %+.3f %% apart",
                    name.c_str(), mine->second, other->second, 100 * gap);
      comparison.apart.push_back(points[k].label + text);
    }
  }
  return comparison;
}

}  // namespace dd::spice
