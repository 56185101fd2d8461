#include "report/pending.h"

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
                    const std::string& related, const std::string& output) {
  return "left-out:" + method + "/" + corner + "/" + cell + "/" + related + "-" + output;
}

std::vector<LeftOutArc> left_out_arcs(const std::vector<PendingRow>& rows, const std::string& source) {
  static const std::regex key_form(R"(left-out:([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)-([A-Za-z0-9_]+))");
  static const std::regex worst_form(R"(worst (-?[0-9]+(\.[0-9]+)?) %)");
  static const std::regex point_form(R"(at ([0-9.eE+-]+) ns, ([0-9.eE+-]+) pF)");
  std::vector<LeftOutArc> arcs;
  for (const auto& row : rows) {
    if (row.key.rfind("left-out:", 0) != 0) continue;
    std::string where = source + ":" + std::to_string(row.line);
    std::smatch match;
    if (!std::regex_match(row.key, match, key_form))
      throw Error(where + ": " + row.key + " is not left-out:METHOD/CORNER/CELL/RELATED-OUTPUT");
    LeftOutArc arc;
    arc.method = match[1];
    arc.corner = match[2];
    arc.cell = match[3];
    arc.related = match[4];
    arc.output = match[5];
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

std::vector<PendingRow> rows_naming_accuracy_checks(const std::vector<PendingRow>& rows) {
  static const std::set<std::string> checks{"arcs", "reference", "gate", "unseen", "unseen-points", "paths",
                                            "path", "median", "accuracy", "pending-list"};
  std::vector<PendingRow> found;
  for (const auto& row : rows) {
    std::string segment;
    bool hit = false;
    for (size_t i = 0; i <= row.key.size(); ++i) {
      if (i == row.key.size() || row.key[i] == ':' || row.key[i] == '/') {
        hit = hit || checks.count(segment) > 0;
        segment.clear();
      } else {
        segment += row.key[i];
      }
    }
    if (hit) found.push_back(row);
  }
  return found;
}

}  // namespace dd::report
