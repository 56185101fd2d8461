#include "primitive/shape.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "common/files.h"
#include "common/toml_file.h"
#include "spice/deck.h"

namespace dd::primitive {

namespace fs = std::filesystem;

namespace {

// Times are kept to 6 decimals, so a whole number of millionths is exact
long long millionths(double time) { return std::llround(time * 1e6); }

double round_to_6(double value) { return std::round(value * 1e6) / 1e6 + 0.0; }

std::string exact_6(long long count) {
  char text[48];
  std::snprintf(text, sizeof text, "%s%lld.%06lld", count < 0 ? "-" : "", std::llabs(count) / 1000000,
                std::llabs(count) % 1000000);
  return text;
}

bool parse_number(const std::string& text, double* value) {
  if (text.empty() || std::isspace(static_cast<unsigned char>(text[0]))) return false;
  char* end = nullptr;
  errno = 0;
  *value = std::strtod(text.c_str(), &end);
  return errno == 0 && end == text.c_str() + text.size() && std::isfinite(*value);
}

void check_edge(const ShapeEdge& edge, const std::string& where) {
  if (edge.time.size() < 3) throw Error(where + " has fewer than three points");
  if (edge.level.front() != 0 || edge.level.back() != 1) throw Error(where + " does not run from level 0 to level 1");
  bool low = false, high = false;
  for (size_t i = 0; i < edge.time.size(); ++i) {
    if (i > 0 && !(edge.level[i] > edge.level[i - 1])) throw Error(where + ": the levels do not rise at point " + std::to_string(i + 1));
    if (i > 0 && !(edge.time[i] > edge.time[i - 1])) throw Error(where + ": the times do not rise at point " + std::to_string(i + 1));
    low = low || (edge.level[i] == 0.2 && edge.time[i] == 0);
    high = high || (edge.level[i] == 0.8 && edge.time[i] == 1);
  }
  if (!low || !high) throw Error(where + " lacks its 20 % point at time 0 or its 80 % point at time 1");
}

}  // namespace

// SHAPE FILE
DriverShape read_driver_shape(const fs::path& file) {
  std::istringstream lines(read_text(file));
  DriverShape shape;
  bool header = false;
  std::string line;
  for (int number = 1; std::getline(lines, line); ++number) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    if (line.empty() || line[0] == '#') continue;
    std::string where = file.string() + ", line " + std::to_string(number);
    if (!header) {
      if (line != "edge,time,level") throw Error(where + ": the header is not 'edge,time,level'");
      header = true;
      continue;
    }

    std::vector<std::string> fields;
    std::stringstream row(line);
    for (std::string field; std::getline(row, field, ',');) fields.push_back(field);
    double time = 0, level = 0;
    if (fields.size() != 3 || line.back() == ',' || (fields[0] != "rise" && fields[0] != "fall") ||
        !parse_number(fields[1], &time) || !parse_number(fields[2], &level))
      throw Error(where + ": '" + line + "' is not an edge, a time and a level");
    ShapeEdge& edge = fields[0] == "rise" ? shape.rise : shape.fall;
    edge.time.push_back(time);
    edge.level.push_back(level);
  }
  if (!header) throw Error(file.string() + " has no 'edge,time,level' header");
  check_edge(shape.rise, file.string() + ": the rise edge");
  check_edge(shape.fall, file.string() + ": the fall edge");
  return shape;
}

std::string shape_pwl(const ShapeEdge& edge, measure::Edge direction) {
  check_edge(edge, "the shape's edge");
  auto volts = [&](double level) {
    char text[64];
    if (direction == measure::Edge::rise) std::snprintf(text, sizeof text, "{vdd*%.15g}", level);
    else std::snprintf(text, sizeof text, "{vdd*(1-%.15g)}", level);
    return std::string(text);
  };

  std::string text = "0 " + volts(0);
  long long first = millionths(edge.time.front());
  for (size_t i = 0; i < edge.time.size(); ++i)
    text += " {tstart+tr*" + exact_6(millionths(edge.time[i]) - first) + "} " + volts(edge.level[i]);
  return text;
}

double shape_length(const ShapeEdge& edge) {
  if (edge.time.empty()) throw Error("the shape's edge has no points");
  return edge.time.back() - edge.time.front();
}

// SETTINGS
ShapeSettings read_shape_settings(const fs::path& file) {
  const toml::table table = toml_file::parse(file);
  toml_file::View view = toml_file::View(table)["shape"];
  std::string where = file.string() + ": [shape]";
  toml_file::known_keys(toml_file::table_at(view, where),
                        {"nmos_um", "pmos_um", "load_ff", "input_ps", "max_step_ps", "corner"}, where);
  ShapeSettings settings;
  settings.nmos_width = 1e-6 * toml_file::in_range(view["nmos_um"], where + " nmos_um", 0, 100, true);
  settings.pmos_width = 1e-6 * toml_file::in_range(view["pmos_um"], where + " pmos_um", 0, 100, true);
  settings.load = 1e-15 * toml_file::in_range(view["load_ff"], where + " load_ff", 0, 1000, true);
  settings.input_transition = 1e-12 * toml_file::in_range(view["input_ps"], where + " input_ps", 0, 10000, true);
  settings.max_step = 1e-12 * toml_file::in_range(view["max_step_ps"], where + " max_step_ps", 0, 100, true);
  settings.corner = toml_file::required<std::string>(view["corner"], where + " corner");
  return settings;
}

// GENERATOR
spice::Point driver_shape_point(const ShapeSettings& settings, const cell::CornerConfig& corner,
                                const netlist::DeviceRule& rule, const std::string& deck) {
  spice::Point point;
  point.deck = deck;
  point.fixed = {{"CORNER", corner.section},
                 {"TEMPERATURE", spice::format_number(corner.temperature)},
                 {"MAXSTEP", spice::format_number(settings.max_step)}};
  point.parameters = {{"VDD", corner.vdd},
                      {"TR", settings.input_transition},
                      {"CL", settings.load},
                      {"WN", settings.nmos_width},
                      {"WP", settings.pmos_width},
                      {"LEN", rule.length},
                      {"DIFFUSION", rule.diffusion}};
  point.label = "driver shape at corner " + corner.name;
  return point;
}

std::vector<double> shape_levels() {
  std::vector<double> levels{0.001, 0.01, 0.025, 0.05};
  for (int k = 2; k <= 19; ++k) levels.push_back(k / 20.0);
  for (double level : {0.975, 0.99, 0.999}) levels.push_back(level);
  return levels;
}

ShapeEdge edge_shape(const measure::Waveform& output, measure::Edge direction, double vdd, const std::string& what) {
  using measure::Edge;
  measure::Waveform share{output.time, {}};
  for (double v : output.value) share.value.push_back(direction == Edge::rise ? v / vdd : 1 - v / vdd);

  // The Miller bump before the edge goes past the rail, so the edge starts at its last crossing of
  // 0.1 % of the swing before 20 % and ends at its first crossing of 99.9 %
  std::vector<double> levels = shape_levels();
  double low = measure::crossing(share, 0.2, Edge::rise, 0, 1, what + " 20 %");
  double start = -1;
  for (double t : measure::crossings(share, levels.front(), Edge::rise))
    if (t <= low) start = t;
  if (start < 0) throw Error(what + ": the edge does not leave its rail before its 20 % crossing");

  // crossings in level order
  std::vector<double> times;
  double after = start;
  for (double level : levels) {
    after = measure::crossing(share, level, Edge::rise, after, 1, what + " at level " + spice::format_number(level));
    times.push_back(after);
  }

  // normalise to the 20 % to 80 % span
  size_t at_20 = 0, at_80 = 0;
  for (size_t i = 0; i < levels.size(); ++i) {
    if (levels[i] == 0.2) at_20 = i;
    if (levels[i] == 0.8) at_80 = i;
  }
  double span = times[at_80] - times[at_20];
  if (!(span > 0)) throw Error(what + ": the edge has no 20 % to 80 % span");
  ShapeEdge edge;
  for (size_t i = 0; i < levels.size(); ++i) {
    edge.time.push_back(round_to_6((times[i] - times[at_20]) / span));
    edge.level.push_back(levels[i]);
  }
  edge.time[at_20] = 0;
  edge.time[at_80] = 1;
  edge.level.front() = 0;
  edge.level.back() = 1;
  check_edge(edge, what);
  return edge;
}

DriverShape run_driver_shape(spice::Session& session, const spice::Point& point, double vdd) {
  session.load(spice::render_point(point));
  session.run();
  auto vectors = session.vectors({"time", "v(y)"});
  session.destroy_plots();
  measure::Waveform output{vectors.at("time"), vectors.at("v(y)")};

  DriverShape shape;
  shape.rise = edge_shape(output, measure::Edge::rise, vdd, point.label + ", rising output");
  shape.fall = edge_shape(output, measure::Edge::fall, vdd, point.label + ", falling output");
  return shape;
}

ShapeGeneration generate_driver_shape(spice::Session& session, const Kit& kit, const fs::path& config_dir,
                                      const std::string& deck) {
  fs::path settings_file = config_dir / "primitives.toml";
  fs::path corners_file = config_dir / "corners.toml";
  ShapeSettings settings = read_shape_settings(settings_file);
  auto corners = cell::read_corners(corners_file);
  auto corner = corners.find(settings.corner);
  if (corner == corners.end())
    throw Error(settings_file.string() + ": [shape] corner " + settings.corner + " is not in " + corners_file.string());
  netlist::DeviceRule rule = netlist::device_rule(netlist::read_spice_subckt(kit.stdcell_spice(), "sg13g2_inv_1"));

  ShapeGeneration generation;
  generation.shape = run_driver_shape(session, driver_shape_point(settings, corner->second, rule, deck), corner->second.vdd);

  char text[640];
  std::snprintf(text, sizeof text,
                " Generated by drivedelay shape from %s with [shape] of %s (nmos_um %g, pmos_um %g, load_ff %g, "
                "input_ps %g, max_step_ps %g) at corner %s of %s (%s, %g V, %g C), the output of the fourth inverter of "
                "the chain. Each edge runs from its last "
                "0.1 %% crossing before 20 %% to its first 99.9 %% crossing. Do not edit.",
                deck.c_str(), settings_file.c_str(), settings.nmos_width * 1e6, settings.pmos_width * 1e6,
                settings.load * 1e15, settings.input_transition * 1e12, settings.max_step * 1e12,
                settings.corner.c_str(), corners_file.c_str(), corner->second.section.c_str(), corner->second.vdd,
                corner->second.temperature);
  generation.origin = text;
  return generation;
}

void write_driver_shape(const fs::path& file, const ShapeGeneration& generation) {
  std::ostringstream text;
  text << "#" << generation.origin << "\n" << "edge,time,level\n";
  for (auto [name, edge] : {std::pair{"rise", &generation.shape.rise}, std::pair{"fall", &generation.shape.fall}}) {
    for (size_t i = 0; i < edge->time.size(); ++i) {
      char row[96];
      std::snprintf(row, sizeof row, "%s,%s,%.6g\n", name, exact_6(millionths(edge->time[i])).c_str(), edge->level[i]);
      text << row;
    }
  }
  std::ofstream out(file);
  out << text.str();
  if (!out) throw Error("cannot write " + file.string());
}

}  // namespace dd::primitive
