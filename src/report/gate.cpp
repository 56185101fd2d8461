#include "report/gate.h"

#include <cmath>
#include <map>
#include <cstdio>
#include <fstream>
#include <nlohmann/json.hpp>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "common/files.h"
#include "liberty/reader.h"
#include "model/table.h"

namespace dd::report {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string format(const char* pattern, double a, double b = 0, double c = 0, double d = 0) {
  char text[256];
  std::snprintf(text, sizeof text, pattern, a, b, c, d);
  return text;
}

const liberty::TimingGroup* written_group(const liberty::WrittenLibrary& library, const std::string& cell,
                                          const std::string& output, const std::string& related,
                                          const std::string& type, const std::string& when) {
  const liberty::TimingGroup* found = nullptr;
  for (const auto& written : library.cells) {
    if (written.name != cell) continue;
    for (const auto& pin : written.pins) {
      if (pin.name != output) continue;
      for (const auto& timing : pin.timing) {
        if (timing.related_pin != related || timing.when != when) continue;
        if ((timing.timing_type.empty() ? "combinational" : timing.timing_type) != type) continue;
        if (found) throw Error(cell + ": two timing groups of " + output + " from " + related + " are alike");
        found = &timing;
      }
    }
  }
  return found;
}

}  // namespace

Limits read_limits(const fs::path& limits_file) {
  toml::table file;
  try {
    file = toml::parse_file(limits_file.string());
  } catch (const toml::parse_error& error) {
    throw Error(limits_file.string() + ": " + std::string(error.description()));
  }
  auto pct = file["limits"]["arc_error_pct"].value<double>();
  auto ps = file["limits"]["arc_error_ps"].value<double>();
  if (!pct || !ps) throw Error(limits_file.string() + ": [limits] needs arc_error_pct and arc_error_ps");
  Limits limits;
  limits.pct = *pct;
  limits.seconds = *ps * 1e-12;
  return limits;
}

bool within(double model, double simulated, const Limits& limits) {
  double allowed = std::max(limits.pct / 100 * std::fabs(simulated), limits.seconds);
  return std::fabs(model - simulated) <= allowed;
}

Verdict judge_arc(const std::string& key, const std::vector<Sample>& samples, const Limits& limits) {
  if (samples.empty()) throw Error(key + ": no sample to judge");
  Verdict verdict;
  verdict.key = key;
  double worst_ratio = -1;
  for (const auto& sample : samples) {
    if (!std::isfinite(sample.model) || !std::isfinite(sample.simulated))
      throw Error(key + ": a sample is not a number (" + sample.quantity + ")");
    double error = std::fabs(sample.model - sample.simulated);
    double allowed = std::max(limits.pct / 100 * std::fabs(sample.simulated), limits.seconds);
    double ratio = error / allowed;
    ++verdict.samples;
    if (!within(sample.model, sample.simulated, limits)) {
      verdict.miss = true;
      ++verdict.misses;
    }
    if (ratio > worst_ratio) {
      worst_ratio = ratio;
      verdict.worst_pct = sample.simulated != 0 ? 100 * error / std::fabs(sample.simulated) : INFINITY;
      verdict.worst_ps = error * 1e12;
      verdict.worst_where = sample.quantity + format(" at %.4g ns, %.4g pF", sample.transition, sample.load) + " (" +
                            sample.source + format(": model %.2f ps, ngspice %.2f ps)", sample.model * 1e12,
                                                   sample.simulated * 1e12);
    }
  }
  return verdict;
}

std::vector<std::string> compare_with_pending(const std::vector<Verdict>& verdicts, const std::vector<LeftOutArc>& rows,
                                              const std::string& method, const std::string& corner,
                                              const Limits& limits) {
  std::vector<std::string> failures;
  std::set<std::string> modelled;
  for (const auto& verdict : verdicts) {
    modelled.insert(verdict.key);
    const LeftOutArc* row = nullptr;
    for (const auto& candidate : rows)
      if (arc_key(candidate) == verdict.key)
        row = &candidate;
    std::string figure = format("worst %.1f %% (%.2f ps) ", verdict.worst_pct, verdict.worst_ps) + verdict.worst_where;
    if (verdict.miss && !row) {
      failures.push_back("unlisted miss: " + verdict.key + " " + figure);
    } else if (!verdict.miss && row) {
      failures.push_back("stale row: " + verdict.key + " (pending line " + std::to_string(row->line) +
                         ") no longer misses; " + figure);
    } else if (verdict.miss && row && std::fabs(row->worst_pct - verdict.worst_pct) > limits.band_pct) {
      failures.push_back("changed miss: " + verdict.key + " (pending line " + std::to_string(row->line) + ") says worst " +
                         format("%.1f %%", row->worst_pct) + ", measured " + figure);
    }
  }
  for (const auto& row : rows) {
    if (row.method != method || row.corner != corner) continue;
    std::string key = arc_key(row);
    if (!modelled.count(key))
      failures.push_back("stale row: " + key + " (pending line " + std::to_string(row.line) + ") names no modelled arc");
  }
  return failures;
}

std::vector<std::string> compare_cell_lists(const std::vector<std::string>& configured,
                                            const std::vector<std::string>& written) {
  std::set<std::string> a(configured.begin(), configured.end());
  std::set<std::string> b(written.begin(), written.end());
  std::vector<std::string> failures;
  for (const auto& cell : a)
    if (!b.count(cell)) failures.push_back("signoff lists " + cell + ", which is not written");
  for (const auto& cell : b)
    if (!a.count(cell)) failures.push_back(cell + " is written but signoff does not list it");
  if (a.size() != configured.size()) failures.push_back("signoff lists a cell twice");
  return failures;
}

std::vector<std::string> signoff_cells(const fs::path& configuration) {
  toml::table file;
  try {
    file = toml::parse_file(configuration.string());
  } catch (const toml::parse_error& error) {
    throw Error(configuration.string() + ": " + std::string(error.description()));
  }
  const toml::array* cells = file["library"]["cells"].as_array();
  if (!cells) throw Error(configuration.string() + ": [library] cells is missing");
  std::vector<std::string> out;
  for (const auto& cell : *cells) {
    auto name = cell.value<std::string>();
    if (!name) throw Error(configuration.string() + ": [library] cells holds something that is not a name");
    out.push_back(*name);
  }
  return out;
}

int run_gate(const GateOptions& options) {
  if (options.cells.empty()) throw Error("the gate has no cell to judge");
  Limits limits = read_limits(options.signoff_dir / (options.method + ".limits.toml"));
  auto rows = read_pending(options.pending);
  auto left_out = left_out_arcs(rows, options.pending.string());
  std::vector<std::string> failures;

  // PENDING LIST
  for (const auto& row : rows_naming_accuracy_checks(rows))
    failures.push_back("pending line " + std::to_string(row.line) + " names an accuracy check: " + row.key);
  for (const auto& row : signoff_rows_not_tool(rows, options.method))
    failures.push_back("pending line " + std::to_string(row.line) + " holds a signoff item open without a 'tool:' reason: " +
                       row.key);

  // UNSEEN POINTS
  std::vector<Verdict> verdicts;
  std::vector<std::string> written_cells;
  json report = json::array();
  for (const auto& cell : options.cells) {
    json data = read_json(options.data_dir / options.corner / (cell + ".json"));
    fs::path lib_path = options.lib_dir / options.corner / (cell + ".lib");
    std::unique_ptr<liberty::WrittenLibrary> library;
    if (fs::exists(lib_path)) library = std::make_unique<liberty::WrittenLibrary>(liberty::read_written(lib_path));
    for (const auto& arc : data.at("arcs")) {
      std::string related = arc.at("related");
      std::string output = arc.at("output");
      std::string type = arc.at("timing_type");
      std::string when = arc.value("when", "");
      std::string key = arc_key(options.method, options.corner, cell, related, output, type, when);
      auto index_1 = arc.at("index_1").get<std::vector<double>>();
      auto index_2 = arc.at("index_2").get<std::vector<double>>();
      const liberty::TimingGroup* group =
          library ? written_group(*library, cell, output, related, type, when) : nullptr;
      double time_unit = library ? library->header.time_unit : 1e-9;

      std::vector<Sample> samples;
      for (const auto& [edge, tables] : arc.at("tables").items()) {
        for (const char* quantity : {"delay", "slew"}) {
          std::string table_name = std::string(quantity) == "delay" ? "cell_" + edge : edge + "_transition";
          std::vector<std::vector<double>> values;
          std::vector<double> grid_1 = index_1, grid_2 = index_2;
          double scale = 1.0;
          if (group) {
            auto found = group->tables.find(table_name);
            if (found == group->tables.end()) throw Error(lib_path.string() + ": " + key + " has no " + table_name);
            values = found->second.values;
            grid_1 = found->second.index_1;
            grid_2 = found->second.index_2;
            scale = time_unit;
          } else {
            values = tables.at(quantity).get<std::vector<std::vector<double>>>();
          }
          std::string name = std::string(quantity) + " " + edge;
          const auto& simulated_grid = tables.at(quantity);
          for (size_t i = 0; i < index_1.size(); ++i)
            for (size_t j = 0; j < index_2.size(); ++j)
              samples.push_back({name, index_1[i], index_2[j],
                                 model::bilinear(grid_1, grid_2, values, index_1[i], index_2[j]) * scale,
                                 simulated_grid.at(i).at(j).get<double>(), "grid"});
          std::vector<json> off_grid;
          for (const char* list : {"validation", "centres", "probes"}) {
            if (!arc.contains(list)) throw Error(key + ": the data has no list of " + list);
            for (const auto& point : arc.at(list)) off_grid.push_back(point);
          }
          for (const auto& point : off_grid) {
            if (!point.contains(edge)) throw Error(key + ": a point off the grid lacks the " + edge + " edge");
            double transition = point.at("transition");
            double load = point.at("load");
            samples.push_back({name, transition, load, model::bilinear(grid_1, grid_2, values, transition, load) * scale,
                               point.at(edge).at(quantity).get<double>(), point.at("source")});
          }
        }
      }
      // a row's points are judged only once characterise has simulated them
      for (const auto& row : left_out) {
        if (arc_key(row) != key) continue;
        for (const auto& point : row.points) {
          bool simulated = false;
          for (const auto& item : arc.value("validation", json::array()))
            simulated = simulated || (item.value("source", "") == "pending row" &&
                                      std::fabs(item.at("transition").get<double>() - point.transition) <= 1e-9 * point.transition &&
                                      std::fabs(item.at("load").get<double>() - point.load) <= 1e-9 * point.load);
          if (!simulated)
            failures.push_back(key + format(": the point at %.6g ns, %.6g pF of pending line ", point.transition, point.load) +
                               std::to_string(row.line) + " has not been simulated; characterise again");
        }
      }
      Verdict verdict = judge_arc(key, samples, limits);
      verdicts.push_back(verdict);
      std::printf("%-44s %-5s worst %6.2f %% %7.2f ps over %3d samples  %s\n", key.substr(key.find(':') + 1).c_str(),
                  verdict.miss ? "MISS" : "pass", verdict.worst_pct, verdict.worst_ps, verdict.samples,
                  verdict.worst_where.c_str());
      // named cases, each judged on its own as well
      std::map<std::string, std::vector<Sample>> cases;
      for (const auto& sample : samples)
        if (sample.source.rfind("case ", 0) == 0) cases[sample.source].push_back(sample);
      for (const auto& [name, case_samples] : cases) {
        Verdict judged = judge_arc(key, case_samples, limits);
        std::printf("  %-42s %-5s worst %6.2f %% %7.2f ps  %s\n", name.c_str(), judged.miss ? "MISS" : "pass",
                    judged.worst_pct, judged.worst_ps, judged.worst_where.c_str());
      }
      report.push_back({{"key", key}, {"miss", verdict.miss}, {"worst_pct", verdict.worst_pct},
                        {"worst_ps", verdict.worst_ps}, {"where", verdict.worst_where}, {"samples", verdict.samples},
                        {"misses", verdict.misses}, {"written", group != nullptr}});
      if (library && !group && !verdict.miss)
        failures.push_back(key + " passes but is not in " + lib_path.string());
    }
  }
  for (const auto& failure : compare_with_pending(verdicts, left_out, options.method, options.corner, limits))
    failures.push_back(failure);

  // SIGNOFF CELL LIST
  // signoff reads every library in the folder, so every file there counts as written
  fs::path folder = options.lib_dir / options.corner;
  if (fs::is_directory(folder))
    for (const auto& entry : fs::directory_iterator(folder))
      if (entry.path().extension() == ".lib") written_cells.push_back(entry.path().stem().string());
  fs::path configuration = options.signoff_dir / (options.method + ".toml");
  for (const auto& failure : compare_cell_lists(signoff_cells(configuration), written_cells))
    failures.push_back(configuration.string() + ": " + failure);

  fs::create_directories(options.report);
  std::ofstream out(options.report / (options.method + "-" + options.corner + ".json"));
  out << json{{"method", options.method}, {"corner", options.corner}, {"arcs", report}, {"failures", failures}}.dump(1)
      << "\n";

  for (const auto& failure : failures) std::printf("GATE FAIL %s\n", failure.c_str());
  std::printf("gate %s %s: %zu arcs, %zu failures\n", options.method.c_str(), options.corner.c_str(), verdicts.size(),
              failures.size());
  return static_cast<int>(failures.size());
}

}  // namespace dd::report
