#include "cell/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <memory>
#include <numeric>
#include <nlohmann/json.hpp>
#include <set>

#include "cell/config.h"
#include "cell/deck_point.h"
#include "cell/points.h"
#include "cell/refine.h"
#include "cell/side_state.h"
#include "cell/stimulus.h"
#include "common/error.h"
#include "common/files.h"
#include "common/kit.h"
#include "liberty/reader.h"
#include "measure/waveform.h"
#include "model/table.h"
#include "netlist/netlist.h"
#include "report/gate.h"
#include "report/pending.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "spice/sweep.h"

namespace dd::cell {

namespace fs = std::filesystem;
using nlohmann::json;
using spice::format_number;

namespace {

struct Context {
  Kit kit;
  DeckSettings settings;
  liberty::ShippedLibrary shipped;
  std::unique_ptr<spice::WorkerPool> pool;  // serves every phase
};

// One transient kind of one arc: the arc, the output pin that it loads, and its grid
struct ArcJob {
  const CellConfig* cell = nullptr;
  const ArcConfig* arc = nullptr;
  std::string output;
  std::string subckt;
  std::string pins;
  std::vector<double> index_1;  // library units
  std::vector<double> index_2;
  std::string template_name;
  std::vector<Levels> states;
  SideChoice choice;
  std::vector<std::vector<Figures>> probe;  // [state][probe]
  std::map<std::pair<double, double>, std::vector<Figures>> sims;  // grid points, by run state
  std::set<std::pair<double, double>> centre_seen;
  std::vector<TablePoint> centres;
  std::vector<std::vector<Figures>> centre_figures;
  std::vector<TablePoint> probes;  // predicted worst points of cells whose centres passed
  std::vector<std::vector<Figures>> probe_figures;
  std::vector<double> added_1, added_2;
  std::vector<TablePoint> validation;
  std::vector<std::string> validation_sources;  // drawn, pending row or case NAME
  std::vector<std::vector<Figures>> validation_figures;
  std::string label() const {
    return cell->name + " " + arc->related + " to " + output + " (" + arc->timing_type +
           (arc->when.empty() ? "" : ", when " + arc->when) + ")";
  }
};

void print_phase(const std::string& phase, const spice::SweepStats& stats) {
  std::printf("phase %-22s %5d points %5d runs %8.1f s CPU\n", phase.c_str(), stats.points, stats.runs,
              stats.cpu_seconds);
  std::fflush(stdout);
}

std::string pin_order(const netlist::Subckt& subckt) {
  std::string pins;
  for (const auto& port : subckt.ports) pins += (pins.empty() ? "" : " ") + node(port);
  return pins;
}

std::string join_lines(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  if (!text.empty()) text.pop_back();
  return text;
}

spice::Point make_point(const Context& context, const ArcJob& job, const Stimulus& stimulus, const std::string& title,
                        double transition, double load, const std::string& label) {
  return deck_point(context.settings, job.cell->name, job.subckt, job.pins, stimulus, title, transition, load, label);
}

Context make_context(const fs::path& config_dir, const std::string& corner) {
  Context context;
  context.kit = Kit::from_environment();
  context.settings = load_settings(config_dir, corner);
  context.shipped = liberty::read_shipped(context.kit.stdcell_liberty(context.settings.corner.liberty));
  return context;
}

netlist::Subckt checked_subckt(const Context& context, const std::string& cell) {
  netlist::Subckt spice = netlist::read_spice_subckt(context.kit.stdcell_spice(), cell);
  netlist::check_agree(spice, netlist::read_cdl_subckt(context.kit.stdcell_cdl(), cell));
  return spice;
}

void find_grid(const Context& context, ArcJob& job) {
  auto cell = context.shipped.cells.find(job.cell->name);
  if (cell == context.shipped.cells.end())
    throw Error("the shipped library " + context.settings.corner.liberty + " has no cell " + job.cell->name);
  std::string type = job.arc->timing_type;
  for (const auto& table : cell->second.tables) {
    std::string shipped_type = table.timing_type.empty() ? "combinational" : table.timing_type;
    if (table.pin != job.output || table.related_pin != job.arc->related || shipped_type != type) continue;
    if (table.when != job.arc->when) continue;
    if (table.table != "cell_rise" && table.table != "cell_fall") continue;
    auto tmpl = context.shipped.header.templates.find(table.template_name);
    if (tmpl == context.shipped.header.templates.end())
      throw Error(job.label() + ": template " + table.template_name + " is not in the shipped header");
    if (tmpl->second.variable_1 != "input_net_transition" || tmpl->second.variable_2 != "total_output_net_capacitance")
      throw Error(job.label() + ": template " + table.template_name + " is not transition by load");
    job.index_1 = table.index_1;
    job.index_2 = table.index_2;
    job.template_name = table.template_name;
    return;
  }
  throw Error("the shipped library gives no " + type + " arc from " + job.arc->related + " to " + job.output + " of " +
              job.cell->name);
}

// One job an arc and output pin, on the shipped grid, with the legal side states
std::vector<ArcJob> arc_jobs(const Context& context, const CellConfig& cell, const netlist::Subckt& spice) {
  std::vector<ArcJob> jobs;
  for (const auto& arc : cell.arcs) {
    for (const auto& output : arc.outputs) {
      ArcJob job;
      job.cell = &cell;
      job.arc = &arc;
      job.output = output;
      job.subckt = join_lines(spice.lines);
      job.pins = pin_order(spice);
      find_grid(context, job);
      job.states = legal_side_states(arc, job.label());
      jobs.push_back(job);
    }
  }
  return jobs;
}

std::vector<TablePoint> probe_points(const ArcJob& job) {
  size_t last_1 = job.index_1.size() - 1, last_2 = job.index_2.size() - 1;
  return {{job.index_1[0], job.index_2[0]},
          {job.index_1[0], job.index_2[last_2]},
          {job.index_1[last_1], job.index_2[0]},
          {job.index_1[last_1], job.index_2[last_2]},
          {job.index_1[last_1 / 2], job.index_2[last_2 / 2]}};
}

// The title leaves out the measured output, so the transients of the outputs of one arc share a deck
std::string title_of(const ArcJob& job, const Levels& state, const std::string& corner) {
  return job.cell->name + " from " + job.arc->related + ", side state " + state_name(state) + ", " + corner;
}


std::pair<double, double> key_of(const TablePoint& point) { return {point.transition, point.load}; }

struct Request {
  ArcJob* job;
  TablePoint point;
  std::string kind;
};

// The runs that answer a list of requests, sorted by deck
struct Runs {
  std::vector<spice::Point> points;
  std::vector<std::pair<size_t, size_t>> owner;  // request and run state, one entry each
  std::vector<size_t> run_of;                     // the point that serves each entry
};

Runs plan_runs(const Context& context, const std::vector<Request>& requests) {
  std::vector<spice::Point> points;
  std::vector<std::pair<size_t, size_t>> owner;  // request, state
  for (size_t n = 0; n < requests.size(); ++n) {
    const ArcJob& job = *requests[n].job;
    for (size_t s = 0; s < job.choice.run.size(); ++s) {
      const Levels& state = job.states[job.choice.run[s]];
      Stimulus stimulus = arc_stimulus(*job.cell, *job.arc, job.output, state, context.settings.stimulus.start);
      char where[96];
      std::snprintf(where, sizeof where, " %s at %.5g ns, %.5g pF", requests[n].kind.c_str(), requests[n].point.transition,
                    requests[n].point.load);
      points.push_back(make_point(context, job, stimulus, title_of(job, state, context.settings.corner.name),
                                  requests[n].point.transition, requests[n].point.load,
                                  job.label() + " " + state_name(state) + where));
      owner.emplace_back(n, s);
    }
  }
  // one run serves every request with the same deck and point, measuring all of their outputs
  std::map<std::string, size_t> runs_by_deck;
  std::vector<spice::Point> unique;
  std::vector<size_t> run_of(points.size());
  for (size_t i = 0; i < points.size(); ++i) {
    std::string key = nlohmann::json(points[i].fixed).dump() + nlohmann::json(points[i].parameters).dump();
    auto found = runs_by_deck.find(key);
    if (found == runs_by_deck.end()) {
      found = runs_by_deck.emplace(key, unique.size()).first;
      unique.push_back(points[i]);
    } else {
      auto& measures = unique[found->second].request["measures"];
      for (const auto& measure : points[i].request.at("measures"))
        if (std::find(measures.begin(), measures.end(), measure) == measures.end()) measures.push_back(measure);
    }
    run_of[i] = found->second;
  }

  // the pool's hand-out keeps the points of one deck on one worker
  Runs runs;
  runs.points = unique;
  runs.owner = owner;
  runs.run_of = run_of;
  return runs;
}

// Every run state of each request's arc at its point; figures[request][state]
std::vector<std::vector<Figures>> run_requests(Context& context, const std::vector<Request>& requests,
                                               const std::string& phase, spice::SweepStats* stats) {
  Runs runs = plan_runs(context, requests);
  auto results = context.pool->run(runs.points, phase, stats);

  std::vector<std::vector<Figures>> figures(requests.size());
  std::vector<std::vector<std::pair<size_t, Figures>>> by_state(requests.size());
  for (size_t i = 0; i < runs.owner.size(); ++i) {
    // each request keeps the figures of its own output
    Figures own;
    auto [request, state] = runs.owner[i];
    std::string prefix = requests[request].job->output + ".";
    for (const auto& [name, value] : results[runs.run_of[i]])
      if (name.compare(0, prefix.size(), prefix) == 0) own[name] = value;
    by_state[request].emplace_back(state, own);
  }
  for (size_t n = 0; n < requests.size(); ++n) {
    std::sort(by_state[n].begin(), by_state[n].end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    for (auto& item : by_state[n]) figures[n].push_back(item.second);
  }
  return figures;
}

// Table of one figure (such as Q.rise.delay) on the job's present grid
std::vector<std::vector<double>> table_values(const ArcJob& job, const std::string& key) {
  std::vector<std::vector<double>> values(job.index_1.size(), std::vector<double>(job.index_2.size()));
  for (size_t i = 0; i < job.index_1.size(); ++i)
    for (size_t j = 0; j < job.index_2.size(); ++j) values[i][j] = slowest(job.sims.at({job.index_1[i], job.index_2[j]})).at(key);
  return values;
}

std::pair<double, double> split_axes(const ArcJob& job, const TablePoint& centre, const Figures& simulated,
                                     const report::Limits& limits, double fraction) {
  std::map<std::string, std::vector<std::vector<double>>> tables;
  for (const auto& [key, value] : simulated) tables[key] = table_values(job, key);
  return cell_split(job.index_1, job.index_2, tables, centre, simulated, limits, fraction);
}

CellPrediction predict_worst(const ArcJob& job, const TablePoint& centre, const Figures& simulated,
                             const report::Limits& limits, int steps) {
  std::map<std::string, std::vector<std::vector<double>>> tables;
  for (const auto& [key, value] : simulated) tables[key] = table_values(job, key);
  return predicted_worst(job.index_1, job.index_2, tables, centre, simulated, limits, steps);
}

bool case_matches(const ValidationCase& item, const ArcJob& job) {
  return item.cell == job.cell->name && item.related == job.arc->related && item.output == job.output &&
         item.timing_type == job.arc->timing_type && item.when == job.arc->when;
}

// The configured cases of one arc in library units. A case must lie inside the arc's grid, where the
// table interpolates.
std::vector<std::pair<std::string, TablePoint>> case_points(const Context& context, const ArcJob& job) {
  std::vector<std::pair<std::string, TablePoint>> points;
  for (const auto& item : context.settings.stimulus.cases) {
    if (!case_matches(item, job)) continue;
    TablePoint point{item.transition / context.settings.time_unit, item.load / context.settings.capacitance_unit};
    if (point.transition <= job.index_1.front() || point.transition >= job.index_1.back() ||
        point.load <= job.index_2.front() || point.load >= job.index_2.back())
      throw Error("validation case " + item.name + " lies outside the grid of " + job.label());
    points.emplace_back(item.name, point);
  }
  return points;
}

// SIDE-STATE PROBES
void choose_side_states(Context& context, std::vector<ArcJob>& jobs) {
  std::vector<Request> probes;
  for (auto& job : jobs) {
    job.choice.run.clear();
    for (size_t state = 0; state < job.states.size(); ++state) job.choice.run.push_back(state);
    if (job.states.size() < 2) continue;
    for (const auto& probe : probe_points(job)) probes.push_back({&job, probe, "probe"});
  }
  spice::SweepStats stats;
  auto figures = run_requests(context, probes, "side-state probes", &stats);
  print_phase("side-state probes", stats);
  for (size_t n = 0; n < probes.size(); ++n) {
    auto& probe = probes[n].job->probe;
    probe.resize(figures[n].size());
    for (size_t state = 0; state < figures[n].size(); ++state) probe[state].push_back(figures[n][state]);
  }
  for (auto& job : jobs) {
    if (job.states.size() < 2) {
      job.choice.groups = {{0}};
      job.choice.single = true;
      continue;
    }
    job.choice = pick_side_states(job.probe, context.settings.stimulus.side_state_band,
                                  context.settings.stimulus.side_state_floor);
  }
}

}  // namespace

std::vector<spice::Point> grid_points(const CharacteriseOptions& options, const std::string& cell_name,
                                      const std::string& related) {
  Context context = make_context(options.config_dir, options.corner);
  auto cells = read_cells(options.config_dir / "cells.toml");
  const CellConfig& cell = find_cell(cells, cell_name);
  std::vector<ArcJob> jobs;
  for (const auto& job : arc_jobs(context, cell, checked_subckt(context, cell.name)))
    if (job.arc->related == related) jobs.push_back(job);
  if (jobs.empty())
    throw Error(cell.name + " has no arc from " + related + " in " + (options.config_dir / "cells.toml").string());

  std::vector<Request> requests;
  for (auto& job : jobs) {
    for (size_t state = 0; state < job.states.size(); ++state) job.choice.run.push_back(state);
    for (double x1 : job.index_1)
      for (double x2 : job.index_2) requests.push_back({&job, {x1, x2}, "grid"});
  }
  return plan_runs(context, requests).points;
}

void characterise(const CharacteriseOptions& options) {
  Context context = make_context(options.config_dir, options.corner);

  auto cells = read_cells(options.config_dir / "cells.toml");
  for (const auto& name : options.cells) find_cell(cells, name);
  fs::path folder = options.out_dir / options.corner;
  require_writable_folder(folder, "the folder of the measured figures");
  if (!options.cache_dir.empty()) require_writable_folder(options.cache_dir, "the cache");
  auto pending_rows = report::read_pending(options.pending);
  auto left_out = report::left_out_arcs(pending_rows, options.pending.string());
  spice::SweepOptions sweep;
  sweep.workers = options.workers;
  sweep.time_points = spice::read_run_limits(options.config_dir).time_points;
  sweep.cache_dir = options.cache_dir;
  sweep.run_root = options.run_root;
  sweep.corner = options.corner;
  context.pool = std::make_unique<spice::WorkerPool>(sweep);

  // NETLISTS AND ARCS
  std::vector<ArcJob> jobs;
  std::map<std::string, netlist::Subckt> subckts;
  for (const auto& name : options.cells) {
    subckts[name] = checked_subckt(context, name);
    for (const auto& job : arc_jobs(context, find_cell(cells, name), subckts[name])) jobs.push_back(job);
  }

  for (const auto& item : context.settings.stimulus.cases) {
    if (std::find(options.cells.begin(), options.cells.end(), item.cell) == options.cells.end()) continue;
    if (std::none_of(jobs.begin(), jobs.end(), [&](const ArcJob& job) { return case_matches(item, job); }))
      throw Error("validation case " + item.name + " names no arc of " + item.cell);
  }
  choose_side_states(context, jobs);

  // GRID
  report::Limits limits = report::read_limits(options.limits);
  std::vector<Request> requests;
  for (auto& job : jobs)
    for (double x1 : job.index_1)
      for (double x2 : job.index_2) requests.push_back({&job, {x1, x2}, "grid"});
  spice::SweepStats grid_stats;
  auto figures = run_requests(context, requests, "cell grids", &grid_stats);
  for (size_t n = 0; n < requests.size(); ++n) requests[n].job->sims[key_of(requests[n].point)] = figures[n];
  print_phase("cell grids", grid_stats);

  // GRID REFINEMENT
  // The centre of every grid cell is simulated. Where bilinear interpolation misses it by more than the
  // refinement share of the bound, the cell is split on the axis whose curvature explains more of the
  // error, keeping every shipped index point. The bound follows the figure, so a cell whose centre
  // passes can still miss near its small end: where the centre's error, spread over the cell, comes
  // near the bound, the predicted worst point is simulated too and splits the cell the same way.
  const auto& refinement = context.settings.stimulus;
  spice::SweepStats centre_stats, probe_stats, line_stats;
  // the round after the last split only checks the new cells, for the gate
  for (int round = 0; round <= refinement.refine_rounds; ++round) {
    std::vector<Request> centres;
    for (auto& job : jobs)
      for (size_t i = 0; i + 1 < job.index_1.size(); ++i)
        for (size_t j = 0; j + 1 < job.index_2.size(); ++j) {
          TablePoint centre{0.5 * (job.index_1[i] + job.index_1[i + 1]), 0.5 * (job.index_2[j] + job.index_2[j + 1])};
          if (job.centre_seen.insert(key_of(centre)).second) centres.push_back({&job, centre, "centre"});
        }
    if (centres.empty()) break;
    auto centre_figures = run_requests(context, centres, "grid refinement centres", &centre_stats);
    bool last = round == refinement.refine_rounds;

    std::map<ArcJob*, std::pair<std::set<double>, std::set<double>>> additions;
    auto add_split = [&](ArcJob& job, std::pair<double, double> split) {
      if (split.first > 0) additions[&job].first.insert(split.first);
      if (split.second > 0) additions[&job].second.insert(split.second);
      return split.first > 0 || split.second > 0;
    };
    std::vector<Request> probes;
    for (size_t n = 0; n < centres.size(); ++n) {
      ArcJob& job = *centres[n].job;
      job.centres.push_back(centres[n].point);
      job.centre_figures.push_back(centre_figures[n]);
      Figures simulated = slowest(centre_figures[n]);
      if (!last && add_split(job, split_axes(job, centres[n].point, simulated, limits, refinement.refine_fraction)))
        continue;
      auto prediction = predict_worst(job, centres[n].point, simulated, limits, refinement.probe_steps);
      if (prediction.ratio > refinement.probe_fraction) probes.push_back({&job, prediction.point, "probe"});
    }
    auto probe_figures = run_requests(context, probes, "grid refinement probes", &probe_stats);
    for (size_t n = 0; n < probes.size(); ++n) {
      ArcJob& job = *probes[n].job;
      job.probes.push_back(probes[n].point);
      job.probe_figures.push_back(probe_figures[n]);
      if (!last)
        add_split(job, split_axes(job, probes[n].point, slowest(probe_figures[n]), limits, refinement.refine_fraction));
    }
    if (additions.empty()) break;

    std::vector<Request> new_points;
    for (auto& [job, added] : additions) {
      for (double x1 : added.first) {
        job->index_1.push_back(x1);
        job->added_1.push_back(x1);
      }
      for (double x2 : added.second) {
        job->index_2.push_back(x2);
        job->added_2.push_back(x2);
      }
      std::sort(job->index_1.begin(), job->index_1.end());
      std::sort(job->index_2.begin(), job->index_2.end());
      for (double x1 : job->index_1)
        for (double x2 : job->index_2)
          if (!job->sims.count(key_of({x1, x2}))) new_points.push_back({job, {x1, x2}, "grid"});
    }
    auto new_figures = run_requests(context, new_points, "grid refinement lines", &line_stats);
    for (size_t n = 0; n < new_points.size(); ++n) new_points[n].job->sims[key_of(new_points[n].point)] = new_figures[n];
  }
  print_phase("refinement centres", centre_stats);
  print_phase("refinement probes", probe_stats);
  print_phase("refinement lines", line_stats);
  spice::SweepStats refine_stats{centre_stats.points + probe_stats.points + line_stats.points,
                                 centre_stats.runs + probe_stats.runs + line_stats.runs,
                                 centre_stats.cpu_seconds + probe_stats.cpu_seconds + line_stats.cpu_seconds};
  print_phase("grid refinement", refine_stats);

  // VALIDATION POINTS
  std::vector<Request> validation;
  for (auto& job : jobs) {
    std::string stream = job.cell->name + "/" + options.corner + "/" + job.arc->related + "-" + job.output;
    job.validation = validation_points(job.index_1, job.index_2, context.settings.stimulus.validation_points,
                                       context.settings.stimulus.validation_seed, stream, context.settings.stimulus.interval_margin,
                                       context.settings.stimulus.last_interval_points);
    job.validation_sources.assign(job.validation.size(), "drawn");
    std::string key = report::arc_key("nldm", options.corner, job.cell->name, job.arc->related, job.output,
                                      job.arc->timing_type, job.arc->when);
    for (const auto& row : left_out)
      if (report::arc_key(row) == key)
        for (const auto& point : row.points) {
          job.validation.push_back(point);
          job.validation_sources.push_back("pending row");
        }
    for (const auto& item : case_points(context, job)) {
      job.validation.push_back(item.second);
      job.validation_sources.push_back("case " + item.first);
    }
    for (const auto& point : job.validation) validation.push_back({&job, point, "validation"});
  }
  spice::SweepStats validation_stats;
  auto validation_figures = run_requests(context, validation, "cell validation points", &validation_stats);
  for (size_t n = 0; n < validation.size(); ++n) validation[n].job->validation_figures.push_back(validation_figures[n]);
  print_phase("cell validation points", validation_stats);

  // PIN CAPACITANCE
  // Every legal state of the other inputs runs. A pin's written value comes from the states in which the
  // cell operates, with its asynchronous controls deasserted; for such a control itself every state counts.
  struct CapacitanceJob {
    std::string cell, pin;
    std::vector<Levels> states;
    std::vector<bool> operating;
  };
  std::vector<CapacitanceJob> capacitance_jobs;
  std::vector<spice::Point> capacitance_points;
  for (const auto& name : options.cells) {
    const CellConfig& cell = find_cell(cells, name);
    const ArcJob* first = nullptr;
    for (const auto& job : jobs)
      if (job.cell->name == name && !first) first = &job;
    if (!first) throw Error(name + " has no arc, so no grid gives the capacitance transition");
    size_t index = static_cast<size_t>(context.settings.stimulus.capacitance_transition_index);
    if (index >= first->index_1.size())
      throw Error("capacitance.transition_index " + std::to_string(index) + " is past the transition grid of " + name);
    double transition = first->index_1[index];
    auto controls = deasserted_controls(cell);
    for (const auto& pin : cell.inputs) {
      std::vector<std::string> others;
      for (const auto& other : cell.inputs)
        if (other != pin) others.push_back(other);
      CapacitanceJob cap{name, pin, side_states(others), {}};
      for (const auto& state : cap.states) {
        bool operating = true;
        for (const auto& [control, level] : controls)
          if (control != pin && state.at(control) != level) operating = false;
        cap.operating.push_back(operating);
        Stimulus stimulus = capacitance_stimulus(cell, pin, state, context.settings.stimulus.capacitance_settle,
                                                 context.settings.stimulus.start);
        capacitance_points.push_back(capacitance_point(
            context.settings, name, join_lines(subckts.at(name).lines), pin_order(subckts.at(name)), stimulus,
            name + " capacitance of " + pin + ", " + state_name(state) + ", " + options.corner, transition,
            name + " capacitance of " + pin + " " + state_name(state)));
      }
      capacitance_jobs.push_back(cap);
    }
  }
  spice::SweepStats capacitance_stats;
  auto capacitance_results = context.pool->run(capacitance_points, "pin capacitance", &capacitance_stats);
  print_phase("pin capacitance", capacitance_stats);
  context.pool->finish();

  // WRITE
  size_t next_capacitance = 0;
  for (const auto& name : options.cells) {
    json out;
    out["cell"] = name;
    out["corner"] = options.corner;
    out["vdd"] = context.settings.corner.vdd;
    out["temperature"] = context.settings.corner.temperature;
    out["area_um2"] = netlist::lef_area(context.kit.stdcell_lef(), name);
    out["units"] = {{"time", "s"},
                    {"capacitance", "F"},
                    {"index_1", "library time unit"},
                    {"index_2", "library capacitance unit"},
                    {"library_time_unit_s", context.settings.time_unit},
                    {"library_capacitance_unit_f", context.settings.capacitance_unit}};
    out["arcs"] = json::array();
    for (const auto& job : jobs) {
      if (job.cell->name != name) continue;
      json arc;
      arc["related"] = job.arc->related;
      arc["output"] = job.output;
      arc["timing_type"] = job.arc->timing_type;
      arc["timing_sense"] = job.arc->timing_sense;
      arc["when"] = job.arc->when;
      arc["template"] = job.template_name;

      json side;
      side["free"] = job.arc->free;
      side["states"] = json::array();
      for (const auto& state : job.states) side["states"].push_back(state_name(state));
      side["groups"] = json::array();
      for (const auto& group : job.choice.groups) {
        json names = json::array();
        for (size_t s : group) names.push_back(state_name(job.states[s]));
        side["groups"].push_back(names);
      }
      side["run"] = json::array();
      for (size_t s : job.choice.run) side["run"].push_back(state_name(job.states[s]));
      side["rule"] = job.states.size() < 2 ? "no free side pin"
                     : job.choice.single
                         ? "one state gives the largest delay and slew at all five probes"
                         : "the fewest state groups that give the largest delay and slew at every probe run at every point";
      if (!job.probe.empty()) {
        side["probes"] = json::array();
        for (const auto& point : probe_points(job)) side["probes"].push_back({point.transition, point.load});
        side["probe_figures"] = json::array();
        for (const auto& by_probe : job.probe) {
          json row = json::array();
          for (const auto& figures : by_probe) row.push_back(json(figures));
          side["probe_figures"].push_back(row);
        }
      }
      arc["side_states"] = side;

      // slowest state at every point, edge by edge
      json tables;
      json chosen = json::array();
      for (double x1 : job.index_1)
        for (double x2 : job.index_2) {
          std::map<std::string, size_t> which;
          slowest(job.sims.at({x1, x2}), &which);
          json names;
          for (const auto& [edge, s] : which) names[edge] = state_name(job.states[job.choice.run[s]]);
          chosen.push_back(names);
        }
      for (const char* edge : {"rise", "fall"}) {
        std::string key = job.output + "." + edge;
        if (!job.sims.begin()->second.front().count(key + ".delay")) continue;
        tables[edge] = {{"delay", table_values(job, key + ".delay")}, {"slew", table_values(job, key + ".slew")}};
      }
      arc["index_1"] = job.index_1;
      arc["index_2"] = job.index_2;
      arc["added_index_1"] = job.added_1;
      arc["added_index_2"] = job.added_2;
      arc["tables"] = tables;
      arc["grid_state"] = chosen;

      auto points_json = [&](const std::vector<TablePoint>& points, const std::vector<std::vector<Figures>>& by_point,
                             const std::vector<std::string>& sources) {
        json list = json::array();
        for (size_t v = 0; v < points.size(); ++v) {
          Figures figures = slowest(by_point[v]);
          json item = {{"transition", points[v].transition}, {"load", points[v].load}};
          for (const char* edge : {"rise", "fall"}) {
            std::string key = job.output + "." + edge;
            if (figures.count(key + ".delay"))
              item[edge] = {{"delay", figures.at(key + ".delay")}, {"slew", figures.at(key + ".slew")}};
          }
          item["source"] = sources.at(v);
          list.push_back(item);
        }
        return list;
      };
      arc["centres"] = points_json(job.centres, job.centre_figures, std::vector<std::string>(job.centres.size(), "centre"));
      arc["probes"] = points_json(job.probes, job.probe_figures, std::vector<std::string>(job.probes.size(), "probe"));
      arc["validation"] = points_json(job.validation, job.validation_figures, job.validation_sources);
      out["arcs"].push_back(arc);
    }

    json capacitance;
    for (const auto& cap : capacitance_jobs) {
      if (cap.cell != name) continue;
      json per_state = json::array();
      double rise = 0, fall = 0;
      int operating = 0;
      for (size_t s = 0; s < cap.states.size(); ++s) {
        const auto& result = capacitance_results[next_capacitance++];
        double r = result.at(cap.pin + ".rise.capacitance");
        double f = result.at(cap.pin + ".fall.capacitance");
        if (cap.operating[s]) {
          rise += r;
          fall += f;
          ++operating;
        }
        per_state.push_back({{"state", state_name(cap.states[s])}, {"rise", r}, {"fall", f}, {"operating", bool(cap.operating[s])}});
      }
      if (operating == 0) throw Error(name + ": no state of the other pins leaves " + cap.pin + " operating");
      capacitance[cap.pin] = {{"rise", rise / operating}, {"fall", fall / operating}, {"states", per_state}};
    }
    out["capacitance"] = capacitance;

    fs::path path = folder / (name + ".json");
    fs::path temporary = path;
    temporary += ".tmp";
    std::ofstream file(temporary);
    file << out.dump(1) << "\n";
    if (!file) throw Error("cannot write " + temporary.string());
    file.close();
    fs::rename(temporary, path);
    std::printf("wrote %s\n", path.c_str());
  }
}

// TRANSIENT STEPS

namespace {

std::string setting_text(const StepSetting& setting) {
  if (setting.empty()) return "as configured";
  std::string text;
  for (const auto& [key, value] : setting) text += (text.empty() ? "" : ",") + key + "=" + format_number(value);
  return text;
}

}  // namespace

void transient_steps(const StepsOptions& options) {
  Context context = make_context(options.config_dir, options.corner);
  spice::SweepOptions sweep_options;
  sweep_options.workers = options.workers;
  sweep_options.time_points = spice::read_run_limits(options.config_dir).reference_time_points;  // 1 ps references
  sweep_options.cache_dir = options.cache_dir;
  sweep_options.run_root = options.run_root;
  sweep_options.corner = options.corner;
  auto cells = read_cells(options.config_dir / "cells.toml");
  for (const auto& name : options.cells) find_cell(cells, name);
  require_writable_folder(fs::absolute(options.out_file).parent_path(), "the folder of the step study");
  context.pool = std::make_unique<spice::WorkerPool>(sweep_options);
  std::vector<ArcJob> jobs;
  for (const auto& name : options.cells)
    for (const auto& job : arc_jobs(context, find_cell(cells, name), checked_subckt(context, name))) jobs.push_back(job);
  choose_side_states(context, jobs);
  context.pool->finish();

  // RUNS
  // the outputs of one arc share a deck, so one run serves them all
  struct Member {
    const ArcJob* job;
    const Levels* state;
  };
  struct Run {
    std::vector<Member> members;
    TablePoint point;
    std::string label;
  };
  std::vector<Run> runs;
  {
    std::map<std::string, size_t> by_deck;
    for (const auto& job : jobs)
      for (size_t s : job.choice.run) {
        const Levels& state = job.states[s];
        Stimulus stimulus = arc_stimulus(*job.cell, *job.arc, job.output, state, context.settings.stimulus.start);
        for (const auto& probe : probe_points(job)) {
          spice::Point point = make_point(context, job, stimulus, title_of(job, state, options.corner), probe.transition,
                                          probe.load, "");
          std::string key = json(point.fixed).dump() + json(point.parameters).dump();
          auto [found, fresh] = by_deck.emplace(key, runs.size());
          char where[64];
          std::snprintf(where, sizeof where, " at %.5g ns, %.5g pF", probe.transition, probe.load);
          if (fresh) runs.push_back({{}, probe, job.cell->name + " from " + job.arc->related + " " + state_name(state) + where});
          runs[found->second].members.push_back({&job, &state});
        }
      }
    std::stable_sort(runs.begin(), runs.end(), [](const Run& a, const Run& b) { return a.label < b.label; });
  }

  auto sweep = [&](const StepSetting& setting, const std::string& phase, bool cached, spice::SweepStats* stats) {
    DeckSettings settings = context.settings;
    settings.stimulus = read_stimulus(options.config_dir / "characterisation.toml", setting);
    std::vector<spice::Point> points;
    for (const auto& run : runs) {
      spice::Point merged;
      for (const auto& member : run.members) {
        const ArcJob& job = *member.job;
        Stimulus stimulus = arc_stimulus(*job.cell, *job.arc, job.output, *member.state, settings.stimulus.start);
        spice::Point point = deck_point(settings, job.cell->name, job.subckt, job.pins, stimulus,
                                        title_of(job, *member.state, options.corner), run.point.transition,
                                        run.point.load, run.label);
        if (merged.deck.empty()) {
          merged = point;
          merged.request["measures"].push_back({{"name", "run"}, {"kind", "time_points"}});
        } else {
          auto& measures = merged.request["measures"];
          for (const auto& measure : point.request.at("measures"))
            if (std::find(measures.begin(), measures.end(), measure) == measures.end()) measures.push_back(measure);
        }
      }
      points.push_back(merged);
    }
    spice::SweepOptions sweep = sweep_options;
    if (!cached) sweep.cache_dir.clear();
    sweep.phase = phase;
    return spice::run_sweep(points, sweep, stats);
  };

  // REFERENCE
  spice::SweepStats reference_stats;
  auto reference = sweep(options.reference, "step reference", true, &reference_stats);

  // CANDIDATES
  json report = json::array();
  auto record = [&](const StepSetting& setting, const std::vector<spice::Result>& results, const spice::SweepStats& stats,
                    bool is_reference) {
    std::vector<double> counts;
    double worst_delay = 0, worst_slew = 0;
    std::string delay_at = "-", slew_at = "-";
    json figures = json::array();
    for (size_t r = 0; r < runs.size(); ++r) {
      counts.push_back(results[r].at("run.time_points"));
      figures.push_back({{"run", runs[r].label}, {"figures", results[r]}});
      for (const auto& [name, value] : reference[r]) {
        bool delay = name.size() > 6 && name.compare(name.size() - 6, 6, ".delay") == 0;
        bool slew = name.size() > 5 && name.compare(name.size() - 5, 5, ".slew") == 0;
        if (!delay && !slew) continue;
        double gap = results[r].at(name) / value - 1;
        double& worst = delay ? worst_delay : worst_slew;
        if (std::fabs(gap) <= std::fabs(worst)) continue;
        worst = gap;
        (delay ? delay_at : slew_at) = runs[r].label + " " + name;
      }
    }
    std::vector<double> sorted = counts;
    std::sort(sorted.begin(), sorted.end());
    double mean = std::accumulate(counts.begin(), counts.end(), 0.0) / static_cast<double>(counts.size());
    double median = 0.5 * (sorted[(sorted.size() - 1) / 2] + sorted[sorted.size() / 2]);
    double cpu = stats.runs > 0 ? stats.cpu_seconds / stats.runs : 0;
    std::printf("%-60s %5zu runs %8.0f mean %8.0f median time points  delay %+7.3f %%  slew %+7.3f %%  %s\n",
                setting_text(setting).c_str(), runs.size(), mean, median, 100 * worst_delay, 100 * worst_slew,
                stats.runs > 0 ? (format_number(std::round(cpu * 1000) / 1000) + " s CPU a run").c_str() : "cached");
    if (!is_reference) std::printf("    worst delay: %s\n    worst slew:  %s\n", delay_at.c_str(), slew_at.c_str());
    std::fflush(stdout);
    report.push_back({{"setting", setting}, {"reference", is_reference}, {"mean_time_points", mean},
                      {"median_time_points", median}, {"worst_delay_gap", worst_delay}, {"worst_slew_gap", worst_slew},
                      {"worst_delay_at", delay_at}, {"worst_slew_at", slew_at}, {"runs", stats.runs},
                      {"cpu_seconds", stats.cpu_seconds}, {"figures", figures}});
  };
  record(options.reference, reference, reference_stats, true);
  for (size_t c = 0; c < options.candidates.size(); ++c) {
    spice::SweepStats stats;
    auto results = sweep(options.candidates[c], "step candidate " + std::to_string(c + 1), false, &stats);
    record(options.candidates[c], results, stats, false);
  }

  std::ofstream out(options.out_file);
  out << report.dump(1) << "\n";
  if (!out) throw Error("cannot write " + options.out_file.string());
  std::printf("wrote %s\n", options.out_file.c_str());
}

}  // namespace dd::cell
