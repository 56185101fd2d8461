#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "spice/sweep.h"

namespace dd::spice {

// POINTS FILE

// The points file of `drivedelay sweep`, `decks` and `compare`, a JSON list of point_to_json() items.
// An item without a label is named "point K". Throws dd::Error naming the file and the point when an
// item lacks its deck or request or holds a value of the wrong kind.
std::vector<Point> read_points(const std::filesystem::path& file);

// RESULTS FILE

// One entry of the results file of `drivedelay sweep`. The entry names the point that ran: its label,
// its stepped values and the SHA-256 of its item in the points file, which covers the deck, the fixed
// values and the request as well. No waveform is kept.
struct PointResult {
  std::string label;
  std::map<std::string, double> parameters;
  std::string digest;  // point_digest() of the point that ran
  Result values;
};

// SHA-256 of point_to_json(point), hex
std::string point_digest(const Point& point);

// One entry a point, in point order, written to a new file that then replaces `file`
void write_results(const std::filesystem::path& file, const std::vector<Point>& points,
                   const std::vector<Result>& results);

// Throws dd::Error naming the file, and the entry with its label, when the file is missing or garbled
std::vector<PointResult> read_results(const std::filesystem::path& file);

// Every way in which `found` differs from `expected`: label, deck, each fixed and stepped value by
// name, and the request. Stepped values must agree to the bit. Empty when the two are the same point.
std::vector<std::string> point_differences(const Point& expected, const Point& found);

// Every way in which a result does not belong to `point`: label, stepped values and digest
std::vector<std::string> result_differences(const Point& point, const PointResult& result);

// Refuses results that do not hold one entry for each point in order, or an entry of another point.
// The message names each such point with its entry and the results file, the first 20 of them.
void check_results(const std::vector<Point>& points, const std::filesystem::path& points_file,
                   const std::vector<PointResult>& results, const std::filesystem::path& results_file);

// A list of refusals as one message: the opening, the first 20 lines and the number left out
std::string refusal_list(const std::string& opening, const std::vector<std::string>& lines);

}  // namespace dd::spice
