#include "report/pending.h"

#include <fnmatch.h>

#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/files.h"

namespace dd::report {

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& source) {
  std::vector<PendingRow> rows;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    PendingRow row;
    row.line = number;
    words >> row.key;
    std::getline(words, row.reason);
    size_t first = row.reason.find_first_not_of(" \t");
    row.reason = first == std::string::npos ? "" : row.reason.substr(first);
    if (row.reason.empty())
      throw Error(source + ":" + std::to_string(number) + ": the row " + row.key + " gives no reason");
    rows.push_back(row);
  }
  return rows;
}

std::vector<PendingRow> read_pending(const std::filesystem::path& path) {
  return parse_pending(read_text(path), path.string());
}

std::string arc_key(const std::string& method, const std::string& corner, const std::string& cell,
                    const std::string& related, const std::string& output, const std::string& timing_type,
                    const std::string& when) {
  std::string key = "left-out:" + method + "/" + corner + "/" + cell + "/" + related + "-" + output + "/" +
                    (timing_type.empty() ? "combinational" : timing_type);
  return when.empty() ? key : key + "/" + when;
}

std::string arc_key(const LeftOutArc& arc) {
  return arc_key(arc.method, arc.corner, arc.cell, arc.related, arc.output, arc.timing_type, arc.when);
}

std::vector<LeftOutArc> left_out_arcs(const std::vector<PendingRow>& rows, const std::string& source) {
  static const std::regex key_form(
      R"(left-out:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)-([A-Za-z0-9_]+)/([a-z_]+)(/([A-Za-z0-9_!&|*+^()]+))?)");
  static const std::regex worst_form(R"(worst (-?[0-9]+(\.[0-9]+)?) %)");
  static const std::regex point_form(R"(at ([0-9.eE+-]+) ns, ([0-9.eE+-]+) pF)");
  std::vector<LeftOutArc> arcs;
  for (const auto& row : rows) {
    if (row.key.rfind("left-out:", 0) != 0) continue;
    std::string where = source + ":" + std::to_string(row.line);
    std::smatch match;
    if (!std::regex_match(row.key, match, key_form))
      throw Error(where + ": " + row.key + " is not left-out:METHOD/CORNER/CELL/RELATED-OUTPUT/TIMING_TYPE[/WHEN]");
    LeftOutArc arc;
    arc.method = match[1];
    arc.corner = match[2];
    arc.cell = match[3];
    arc.related = match[4];
    arc.output = match[5];
    arc.timing_type = match[6];
    arc.when = match[8];
    arc.line = row.line;
    std::smatch worst;
    if (!std::regex_search(row.reason, worst, worst_form))
      throw Error(where + ": the row " + row.key + " does not give its measured error as 'worst N.N %'");
    arc.worst_pct = std::stod(worst[1]);
    for (std::sregex_iterator it(row.reason.begin(), row.reason.end(), point_form), end; it != end; ++it) {
      cell::TablePoint point;
      try {
        point.transition = std::stod((*it)[1]);
        point.load = std::stod((*it)[2]);
      } catch (const std::exception&) {
        throw Error(where + ": cannot read the point '" + it->str() + "'");
      }
      arc.points.push_back(point);
    }
    arcs.push_back(arc);
  }
  return arcs;
}

namespace {

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::string part;
  for (char c : text) {
    if (c == separator) {
      parts.push_back(part);
      part.clear();
    } else {
      part += c;
    }
  }
  parts.push_back(part);
  return parts;
}

bool tool_row(const PendingRow& row) { return row.reason.rfind("tool:", 0) == 0; }

}  // namespace

bool tool_capacitance_row(const PendingRow& row) {
  auto parts = split(row.key, ':');
  if (parts.size() != 3 || parts[1] != "arcs" || !tool_row(row)) return false;
  auto item = split(parts[2], '/');
  return item.size() == 4 && item[2] == "capacitance" && !item[0].empty() && !item[1].empty() && !item[3].empty() &&
         item[3].find('*') == std::string::npos;
}

std::vector<PendingRow> rows_naming_accuracy_checks(const std::vector<PendingRow>& rows) {
  static const std::set<std::string> checks{"arcs", "reference", "gate", "unseen", "unseen-points", "paths",
                                            "path", "median", "accuracy", "pending-list"};
  std::vector<PendingRow> found;
  for (const auto& row : rows) {
    if (tool_capacitance_row(row)) continue;
    bool hit = false;
    for (const auto& part : split(row.key, ':'))
      for (const auto& segment : split(part, '/')) hit = hit || checks.count(segment) > 0;
    if (hit) found.push_back(row);
  }
  return found;
}

std::vector<PendingRow> signoff_rows_not_tool(const std::vector<PendingRow>& rows, const std::string& configuration) {
  std::vector<PendingRow> found;
  for (const auto& row : rows) {
    auto parts = split(row.key, ':');
    if (parts.size() < 2 || fnmatch(parts[0].c_str(), configuration.c_str(), 0) != 0) continue;
    if (!tool_row(row)) found.push_back(row);
  }
  return found;
}

}  // namespace dd::report
