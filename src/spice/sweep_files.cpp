#include "spice/sweep_files.h"

#include <cstdio>
#include <set>

#include "common/error.h"
#include "common/files.h"
#include "spice/cache.h"

namespace dd::spice {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string exact(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.17g", value);
  return text;
}

// Stepped values by name: missing, extra or unequal to the bit
void compare_parameters(const std::map<std::string, double>& expected, const std::map<std::string, double>& found,
                        std::vector<std::string>* differences) {
  std::set<std::string> names;
  for (const auto& [name, value] : expected) names.insert(name);
  for (const auto& [name, value] : found) names.insert(name);
  for (const auto& name : names) {
    auto want = expected.find(name), have = found.find(name);
    if (have == found.end()) differences->push_back("has no " + name + ", where " + exact(want->second) + " belongs");
    else if (want == expected.end()) differences->push_back("steps " + name + ", which does not belong");
    else if (!(want->second == have->second))
      differences->push_back(name + " = " + exact(have->second) + " where " + exact(want->second) + " belongs");
  }
}

}  // namespace

// POINTS FILE

std::vector<Point> read_points(const fs::path& file) {
  json items = read_json(file);
  if (!items.is_array()) throw Error(file.string() + " is not a list of points");
  std::vector<Point> points;
  for (const auto& item : items) {
    Point point;
    point.label = "point " + std::to_string(points.size());
    try {
      point.label = item.value("label", point.label);
      point.deck = item.at("deck");
      point.fixed = item.value("fixed", std::map<std::string, std::string>{});
      point.parameters = item.value("parameters", std::map<std::string, double>{});
      point.request = item.at("request");
    } catch (const json::exception& error) {
      throw Error(file.string() + ", " + point.label + ": " + error.what());
    }
    points.push_back(point);
  }
  return points;
}

// RESULTS FILE

std::string point_digest(const Point& point) { return sha256_hex(point_to_json(point).dump()); }

void write_results(const fs::path& file, const std::vector<Point>& points, const std::vector<Result>& results) {
  if (results.size() != points.size())
    throw Error("cannot write " + file.string() + ": " + std::to_string(results.size()) + " results for " +
                std::to_string(points.size()) + " points");
  json list = json::array();
  for (size_t k = 0; k < points.size(); ++k)
    list.push_back({{"label", points[k].label},
                    {"parameters", points[k].parameters},
                    {"point_sha256", point_digest(points[k])},
                    {"result", results[k]}});
  write_replacing(file, list.dump(1) + "\n");
}

std::vector<PointResult> read_results(const fs::path& file) {
  json items = read_json(file);
  if (!items.is_array()) throw Error(file.string() + " is not a list of results");
  std::vector<PointResult> results;
  for (const auto& item : items) {
    std::string where = file.string() + ", entry " + std::to_string(results.size());
    PointResult result;
    try {
      if (!item.is_object()) throw Error(where + " is not an object");
      for (const auto& [key, value] : item.items())
        if (key != "label" && key != "parameters" && key != "point_sha256" && key != "result")
          throw Error(where + " holds an unknown key '" + key + "'; an entry holds label, parameters, point_sha256 and result");
      result.label = item.at("label").get<std::string>();
      where += " (" + result.label + ")";
      result.parameters = item.at("parameters").get<std::map<std::string, double>>();
      result.digest = item.at("point_sha256").get<std::string>();
      result.values = item.at("result").get<Result>();
    } catch (const json::exception& error) {
      throw Error(where + ": " + error.what());
    }
    results.push_back(result);
  }
  return results;
}

std::vector<std::string> point_differences(const Point& expected, const Point& found) {
  std::vector<std::string> differences;
  if (found.label != expected.label)
    differences.push_back("is labelled '" + found.label + "' where '" + expected.label + "' belongs");
  if (found.deck != expected.deck)
    differences.push_back("runs deck " + found.deck + " where " + expected.deck + " belongs");

  std::set<std::string> names;
  for (const auto& [name, value] : expected.fixed) names.insert(name);
  for (const auto& [name, value] : found.fixed) names.insert(name);
  for (const auto& name : names) {
    auto want = expected.fixed.find(name), have = found.fixed.find(name);
    if (have == found.fixed.end()) differences.push_back("has no fixed " + name + ", where '" + want->second + "' belongs");
    else if (want == expected.fixed.end()) differences.push_back("fixes " + name + ", which does not belong");
    else if (have->second != want->second)
      differences.push_back("fixes " + name + " = '" + have->second + "' where '" + want->second + "' belongs");
  }

  compare_parameters(expected.parameters, found.parameters, &differences);
  if (found.request.dump() != expected.request.dump())
    differences.push_back("holds another request");
  return differences;
}

std::vector<std::string> result_differences(const Point& point, const PointResult& result) {
  std::vector<std::string> differences;
  if (result.label != point.label)
    differences.push_back("holds the result of '" + result.label + "' where '" + point.label + "' belongs");
  std::vector<std::string> stepped;
  compare_parameters(point.parameters, result.parameters, &stepped);
  for (const auto& line : stepped) differences.push_back("was run with other stepped values: " + line);
  if (differences.empty() && result.digest != point_digest(point))
    differences.push_back("was run with another deck, other fixed values or another request");
  return differences;
}

void check_results(const std::vector<Point>& points, const fs::path& points_file,
                   const std::vector<PointResult>& results, const fs::path& results_file) {
  if (results.size() != points.size())
    throw Error(results_file.string() + " holds " + std::to_string(results.size()) + " results for the " +
                std::to_string(points.size()) + " points of " + points_file.string());
  std::vector<std::string> refused;
  for (size_t k = 0; k < points.size(); ++k)
    for (const auto& line : result_differences(points[k], results[k]))
      refused.push_back(results_file.string() + ", entry " + std::to_string(k) + " (" + points[k].label + "): " + line);
  if (!refused.empty())
    throw Error(refusal_list("the results of " + results_file.string() + " do not belong to the points of " +
                                 points_file.string(),
                             refused));
}

std::string refusal_list(const std::string& opening, const std::vector<std::string>& lines) {
  const size_t shown = 20;
  std::string message = opening + ":";
  for (size_t n = 0; n < lines.size() && n < shown; ++n) message += "\n  " + lines[n];
  if (lines.size() > shown) message += "\n  and " + std::to_string(lines.size() - shown) + " more";
  return message;
}

}  // namespace dd::spice
