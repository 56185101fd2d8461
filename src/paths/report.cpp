#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "common/files.h"
#include "paths/paths.h"

namespace dd::paths {

namespace fs = std::filesystem;

namespace {

const char* const paths_header = "group,start_pin,start_edge,start_time_ns,end_pin,end_edge,end_time_ns,arrival_ns";
const char* const conditions_header = "port,direction,transition_ns,load_pf";
const char* const clocks_header = "clock,port,period_ns,rise_ns,fall_ns";

std::string where(const std::string& source, int line) { return source + ":" + std::to_string(line) + ": "; }

std::vector<std::string> split_row(const std::string& row) {
  std::vector<std::string> fields;
  std::string field;
  std::istringstream stream(row);
  while (std::getline(stream, field, ',')) fields.push_back(field);
  if (!row.empty() && row.back() == ',') fields.push_back("");
  return fields;
}

double number(const std::string& text, const std::string& source, int line, const char* column) {
  const char* begin = text.c_str();
  char* end = nullptr;
  double value = std::strtod(begin, &end);
  if (text.empty() || end != begin + text.size() || !std::isfinite(value))
    throw Error(where(source, line) + column + " '" + text + "' is not a number");
  return value;
}

measure::Edge edge(const std::string& text, const std::string& source, int line, const char* column) {
  if (text == "rise") return measure::Edge::rise;
  if (text == "fall") return measure::Edge::fall;
  throw Error(where(source, line) + column + " '" + text + "' is neither rise nor fall");
}

// Rows of a CSV whose first line must be `header`, each split into exactly as many fields
std::vector<std::pair<int, std::vector<std::string>>> rows_of(const std::string& text, const std::string& source,
                                                              const std::string& header, bool may_be_empty = false) {
  std::istringstream lines(text);
  std::string line;
  int line_number = 0;
  if (!std::getline(lines, line)) throw Error(source + ": empty table");
  ++line_number;
  if (!line.empty() && line.back() == '\r') line.pop_back();
  if (line != header) throw Error(where(source, 1) + "header is '" + line + "', expected '" + header + "'");
  size_t columns = split_row(header).size();

  std::vector<std::pair<int, std::vector<std::string>>> rows;
  while (std::getline(lines, line)) {
    ++line_number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty()) continue;
    auto fields = split_row(line);
    if (fields.size() != columns)
      throw Error(where(source, line_number) + std::to_string(fields.size()) + " fields, expected " +
                  std::to_string(columns));
    for (size_t i = 0; i < fields.size(); ++i)
      if (fields[i].empty()) throw Error(where(source, line_number) + "field " + std::to_string(i + 1) + " is empty");
    rows.emplace_back(line_number, std::move(fields));
  }
  if (rows.empty() && !may_be_empty) throw Error(source + ": no rows below the header");
  return rows;
}

}  // namespace

std::string StaPath::name() const {
  return start_pin + " " + measure::edge_name(start_edge) + " -> " + end_pin + " " + measure::edge_name(end_edge);
}

// STA TABLE

std::vector<StaPath> read_sta_paths_text(const std::string& text, const std::string& source) {
  std::vector<StaPath> paths;
  for (const auto& [line, fields] : rows_of(text, source, paths_header)) {
    StaPath path;
    path.group = fields[0];
    path.start_pin = fields[1];
    path.start_edge = edge(fields[2], source, line, "start_edge");
    path.start_time = number(fields[3], source, line, "start_time_ns") * 1e-9;
    path.end_pin = fields[4];
    path.end_edge = edge(fields[5], source, line, "end_edge");
    path.end_time = number(fields[6], source, line, "end_time_ns") * 1e-9;
    path.arrival = number(fields[7], source, line, "arrival_ns") * 1e-9;

    // the table is rounded to 1 fs, so its columns agree to a few of those
    if (std::fabs(path.end_time - path.start_time - path.arrival) > 5e-15)
      throw Error(where(source, line) + "arrival_ns is not end_time_ns less start_time_ns");
    if (path.arrival < 0) throw Error(where(source, line) + "negative arrival");
    paths.push_back(path);
  }
  return paths;
}

std::vector<StaPath> read_sta_paths(const fs::path& csv) { return read_sta_paths_text(read_text(csv), csv.string()); }

std::vector<PortCondition> read_conditions_text(const std::string& text, const std::string& source) {
  std::vector<PortCondition> conditions;
  for (const auto& [line, fields] : rows_of(text, source, conditions_header)) {
    PortCondition condition;
    condition.port = fields[0];
    condition.direction = fields[1];
    if (condition.direction != "input" && condition.direction != "output")
      throw Error(where(source, line) + "direction '" + condition.direction + "' is neither input nor output");
    condition.transition = number(fields[2], source, line, "transition_ns") * 1e-9;
    condition.load = number(fields[3], source, line, "load_pf") * 1e-12;
    if (condition.transition < 0 || condition.load < 0) throw Error(where(source, line) + "negative value");
    if (condition.direction == "input" && condition.transition <= 0)
      throw Error(where(source, line) + "input " + condition.port + " has no transition");
    conditions.push_back(condition);
  }
  return conditions;
}

std::vector<PortCondition> read_conditions(const fs::path& csv) {
  return read_conditions_text(read_text(csv), csv.string());
}

std::vector<ClockWave> read_clocks_text(const std::string& text, const std::string& source) {
  std::vector<ClockWave> clocks;
  // a design timed against a virtual clock only has no clock port
  for (const auto& [line, fields] : rows_of(text, source, clocks_header, true)) {
    ClockWave clock;
    clock.clock = fields[0];
    clock.port = fields[1];
    clock.period = number(fields[2], source, line, "period_ns") * 1e-9;
    clock.rise = number(fields[3], source, line, "rise_ns") * 1e-9;
    clock.fall = number(fields[4], source, line, "fall_ns") * 1e-9;
    if (clock.period <= 0) throw Error(where(source, line) + "clock " + clock.clock + " has no period");
    clocks.push_back(clock);
  }
  return clocks;
}

std::vector<ClockWave> read_clocks(const fs::path& csv) { return read_clocks_text(read_text(csv), csv.string()); }

bool never_high_together(const ClockWave& a, const ClockWave& b) {
  if (std::fabs(a.period - b.period) > 1e-15) return false;
  double period = a.period;
  auto start = [&](const ClockWave& clock) { return std::fmod(std::fmod(clock.rise, period) + period, period); };
  auto width = [&](const ClockWave& clock) {
    return std::fmod(std::fmod(clock.fall - clock.rise, period) + period, period);
  };
  for (int shift = -1; shift <= 1; ++shift) {
    double b_start = start(b) + shift * period;
    if (std::max(start(a), b_start) < std::min(start(a) + width(a), b_start + width(b))) return false;
  }
  return true;
}

// COMPARISON

bool within_tolerance(double sta, double spice, double tolerance) {
  if (!std::isfinite(sta) || !std::isfinite(spice)) return false;
  return std::fabs(sta - spice) <= tolerance * std::fabs(spice);
}

}  // namespace dd::paths
