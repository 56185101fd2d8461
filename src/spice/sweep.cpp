#include "spice/sweep.h"

#include <fcntl.h>
#include <poll.h>
#include <sched.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/socket.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include "common/error.h"
#include "common/files.h"
#include "measure/waveform.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"

namespace dd::spice {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const DeckTemplate& deck_template(const std::string& path) {
  static std::map<std::string, DeckTemplate> loaded;
  auto found = loaded.find(path);
  if (found == loaded.end()) found = loaded.emplace(path, DeckTemplate::from_file(path)).first;
  return found->second;
}

std::map<std::string, std::string> all_values(const Point& point) {
  std::map<std::string, std::string> values = point.fixed;
  for (const auto& [name, value] : point.parameters) {
    if (!std::isfinite(value)) throw Error(point.label + ": parameter " + name + " is not a number");
    values[name] = format_number(value);
  }
  return values;
}

std::string load_key(const Point& point) { return point.deck + "\n" + json(point.fixed).dump(); }

Point point_from_json(const json& item) {
  Point point;
  point.deck = item.at("deck").get<std::string>();
  point.fixed = item.at("fixed").get<std::map<std::string, std::string>>();
  point.parameters = item.at("parameters").get<std::map<std::string, double>>();
  point.request = item.at("request");
  point.label = item.at("label").get<std::string>();
  return point;
}

measure::Thresholds thresholds_from(const json& request) {
  measure::Thresholds t;
  const json& item = request.at("thresholds");
  t.input_rise = item.at("input_rise");
  t.input_fall = item.at("input_fall");
  t.output_rise = item.at("output_rise");
  t.output_fall = item.at("output_fall");
  t.slew_lower_rise = item.at("slew_lower_rise");
  t.slew_upper_rise = item.at("slew_upper_rise");
  t.slew_lower_fall = item.at("slew_lower_fall");
  t.slew_upper_fall = item.at("slew_upper_fall");
  t.derate = item.at("derate");
  return t;
}

measure::Waveform waveform(const std::map<std::string, std::vector<double>>& vectors, const std::string& name) {
  auto found = vectors.find(name);
  if (found == vectors.end()) throw Error("vector " + name + " was not read");
  return {vectors.at("time"), found->second};
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// a bare node name is its voltage
std::string voltage(const std::string& vector) {
  return vector.find('(') == std::string::npos ? "v(" + vector + ")" : vector;
}

std::string describe_status(int status) {
  if (WIFSIGNALED(status)) {
    int signal = WTERMSIG(status);
    return "was killed by signal " + std::to_string(signal) + " (" + strsignal(signal) + ")";
  }
  if (WIFEXITED(status)) return "exited with status " + std::to_string(WEXITSTATUS(status));
  return "ended with wait status " + std::to_string(status);
}

void print_progress(const std::string& phase, int done, int total, bool final) {
  static int last_tenth = -1;
  bool terminal = isatty(STDERR_FILENO);
  int tenth = total > 0 ? done * 10 / total : 10;
  if (terminal) {
    std::fprintf(stderr, "\r%s: %d/%d runs%s", phase.c_str(), done, total, final ? "\n" : "");
  } else if (final || tenth != last_tenth) {
    std::fprintf(stderr, "%s: %d/%d runs\n", phase.c_str(), done, total);
  }
  last_tenth = final ? -1 : tenth;
  std::fflush(stderr);
}

double cpu_seconds() {
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
}

// False when the worker's end is closed; MSG_NOSIGNAL keeps that from raising SIGPIPE in the driver
bool send_line(int fd, const std::string& line) {
  size_t sent = 0;
  while (sent < line.size()) {
    ssize_t count = send(fd, line.data() + sent, line.size() - sent, MSG_NOSIGNAL);
    if (count < 0 && errno == EINTR) continue;
    if (count < 0) return false;
    sent += static_cast<size_t>(count);
  }
  return true;
}

void check_costs(const std::vector<Point>& points) {
  std::vector<std::string> refused;
  for (const auto& point : points)
    if (!std::isfinite(point.cost) || point.cost < 0)
      refused.push_back(point.label + ": cost " + (std::isnan(point.cost) ? "NaN" : format_number(point.cost)) +
                        " is not a finite number of zero or more");
  if (refused.empty()) return;
  std::string message = std::to_string(refused.size()) + " points have no usable cost, so nothing ran:";
  for (const auto& line : refused) message += "\n  " + line;
  throw Error(message);
}

}  // namespace

fs::path self_executable() { return fs::read_symlink("/proc/self/exe"); }

int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  return static_cast<int>(std::max(1L, sysconf(_SC_NPROCESSORS_ONLN)));
}

json point_to_json(const Point& point) {
  return json{{"deck", point.deck}, {"fixed", point.fixed}, {"parameters", point.parameters},
              {"request", point.request}, {"label", point.label}};
}

std::string render_point(const Point& point) {
  const DeckTemplate& deck = deck_template(point.deck);
  for (const auto& [name, value] : point.parameters)
    if (!deck.parameters().count(name))
      throw Error(point.deck + ": {" + name + "} is stepped but sets no .param of its own name");
  return deck.render(all_values(point));
}

std::vector<std::string> requested_vectors(const json& request) {
  std::vector<std::string> names{"time"};
  auto add = [&](const std::string& name) {
    if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
  };
  for (const auto& measure : request.at("measures")) {
    std::string kind = measure.at("kind");
    if (kind == "time_points") continue;
    add(measure.at("input"));
    if (kind == "arc") add(measure.at("output"));
    else if (kind == "charge" || kind == "charge_to" || kind == "resistance") add(measure.at("current"));
  }
  return names;
}

std::vector<std::string> requested_values(const json& request) {
  std::vector<std::string> names;
  for (const auto& measure : request.at("measures")) {
    std::string name = measure.at("name");
    std::string kind = measure.at("kind");
    if (kind == "arc") {
      names.push_back(name + ".delay");
      names.push_back(name + ".slew");
      if (measure.contains("start")) names.push_back(name + ".from_start");
    } else if (kind == "charge" || kind == "charge_to") {
      names.push_back(name + ".capacitance");
    } else if (kind == "resistance") {
      names.push_back(name + ".resistance");
    } else if (kind == "integral") {
      names.push_back(name + ".integral");
    } else if (kind == "time_points") {
      names.push_back(name + ".time_points");
    } else {
      throw Error(name + ": unknown measure kind " + kind);
    }
  }
  return names;
}

std::vector<std::string> measure_statements(const json& request) {
  double vdd = request.at("vdd");
  measure::Thresholds t = thresholds_from(request);
  std::vector<std::string> lines;
  for (const auto& item : request.at("measures")) {
    std::string name = item.at("name");
    std::string kind = item.at("kind");
    static const std::set<std::string> other_kinds{"charge", "charge_to", "resistance", "integral", "time_points"};
    if (other_kinds.count(kind)) throw Error(name + ": " + kind + " measures are not written as .meas statements");
    if (kind != "arc") throw Error(name + ": unknown measure kind " + kind);
    measure::Edge input_edge = measure::parse_edge(item.at("input_edge"));
    measure::Edge output_edge = measure::parse_edge(item.at("output_edge"));
    int occurrence = item.at("occurrence");
    if (occurrence < 1) throw Error(name + ": the occurrence counts from 1");
    bool rise = output_edge == measure::Edge::rise;
    double input_level = (input_edge == measure::Edge::rise ? t.input_rise : t.input_fall) * vdd;
    double output_level = (rise ? t.output_rise : t.output_fall) * vdd;
    double first = (rise ? t.slew_lower_rise : t.slew_upper_fall) * vdd;
    double second = (rise ? t.slew_upper_rise : t.slew_lower_fall) * vdd;
    std::string input = voltage(item.at("input"));
    std::string output = voltage(item.at("output"));
    std::string out_edge = measure::edge_name(output_edge);

    // rise=1 and fall=1 count output edges from the start of the transient, which finds the measured
    // edge only in decks where each output edge happens once. A derated slew needs a param measure.
    lines.push_back(".meas tran " + name + ".delay trig " + input + " val=" + format_number(input_level) + " " +
                    measure::edge_name(input_edge) + "=" + std::to_string(occurrence) + " targ " + output +
                    " val=" + format_number(output_level) + " " + out_edge + "=1");
    lines.push_back(".meas tran " + name + ".slew_span trig " + output + " val=" + format_number(first) + " " +
                    out_edge + "=1 targ " + output + " val=" + format_number(second) + " " + out_edge + "=1");
    lines.push_back(".meas tran " + name + ".slew param='" + name + ".slew_span/" + format_number(t.derate) + "'");
    if (item.contains("start")) {
      lines.push_back(".meas tran " + name + ".output_time when " + output + "=" + format_number(output_level) + " " +
                      out_edge + "=1");
      lines.push_back(".meas tran " + name + ".from_start param='" + name + ".output_time-" +
                      format_number(item.at("start").get<double>()) + "'");
    }
  }
  return lines;
}

std::string render_point_with_measures(const Point& point, long time_points) {
  if (time_points < 1) throw Error(point.label + ": a plain deck needs a limit of one or more time points");
  std::string text = render_point(point);
  size_t end_line = std::string::npos;
  for (size_t start = 0; start < text.size();) {
    size_t stop = std::min(text.find('\n', start), text.size());
    std::istringstream words(text.substr(start, stop - start));
    std::string word, extra;
    if (words >> word && !(words >> extra) && lower(word) == ".end") end_line = start;
    start = stop + 1;
  }
  if (end_line == std::string::npos) throw Error(point.deck + ": no .end line to put the .meas statements before");
  std::string statements;
  for (const auto& line : measure_statements(point.request)) statements += line + "\n";
  // a batch run with a control block of its own runs only what that block says, and quit keeps the
  // analysis that the breakpoint paused from resuming
  statements += ".control\nstop after " + std::to_string(time_points) + "\nrun\nquit\n.endc\n";
  return text.insert(end_line, statements);
}

Result read_measure_printout(const json& request, const std::string& printout, const std::string& label) {
  std::vector<std::string> names = requested_values(request);
  if (printout.find("condition met: stop") != std::string::npos)
    throw Error(label + ": the run reached the limit of time points of its deck and was stopped");
  std::map<std::string, std::string> wanted;  // ngspice prints names in lower case
  for (const auto& name : names) wanted[lower(name)] = name;

  // PRINTED VALUES
  Result result;
  std::map<std::string, std::string> problems;
  std::istringstream lines(printout);
  std::string line;
  while (std::getline(lines, line)) {
    size_t equals = line.find('=');
    if (equals == std::string::npos) continue;
    std::istringstream before(line.substr(0, equals));
    std::istringstream after(line.substr(equals + 1));
    std::string name, extra, value;
    if (!(before >> name) || before >> extra || !(after >> value)) continue;
    auto found = wanted.find(lower(name));
    if (found == wanted.end()) continue;
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(number)) {
      problems[found->second] = "failed";
      continue;
    }
    auto [place, fresh] = result.emplace(found->second, number);
    if (!fresh && place->second != number) problems[found->second] = "is printed twice with different values";
  }
  for (const auto& name : names)
    if (!result.count(name) && !problems.count(name)) problems[name] = "is missing";
  if (problems.empty()) return result;

  // MESSAGE
  std::string message = label + ":";
  for (const auto& [name, problem] : problems) message += " " + name + " " + problem + ",";
  message.pop_back();
  std::istringstream again(printout);
  int quoted = 0;
  while (std::getline(again, line) && quoted < 12) {
    bool mentions = false;
    for (const auto& [name, problem] : problems)
      if (lower(line).find(lower(name)) != std::string::npos) mentions = true;
    if (!mentions) continue;
    message += "\n  " + line;
    ++quoted;
  }
  throw Error(message);
}

Result measure_run(const json& request, const std::map<std::string, std::vector<double>>& vectors,
                   const std::string& label) {
  Result result;
  double vdd = request.at("vdd");
  for (const auto& item : request.at("measures")) {
    std::string name = item.at("name");
    std::string kind = item.at("kind");
    std::string what = label + " " + name;
    if (kind == "time_points") {
      result[name + ".time_points"] = static_cast<double>(vectors.at("time").size());
      continue;
    }
    measure::Waveform input = waveform(vectors, item.at("input"));

    // VOLTAGE RANGES
    if (kind == "resistance" || kind == "integral") {
      double reference = item.at("reference");
      double from = item.at("from");
      double to = item.at("to");
      if (kind == "resistance")
        result[name + ".resistance"] =
            measure::average_resistance(input, waveform(vectors, item.at("current")), reference, to, from, what);
      else
        result[name + ".integral"] = measure::voltage_integral(input, reference, to, from, what);
      continue;
    }

    // EDGES
    measure::Edge input_edge = measure::parse_edge(item.at("input_edge"));
    int occurrence = item.at("occurrence");
    if (kind == "arc") {
      measure::Waveform output = waveform(vectors, item.at("output"));
      auto timing = measure::arc_timing(input, input_edge, occurrence, output,
                                        measure::parse_edge(item.at("output_edge")), vdd, thresholds_from(request),
                                        what);
      result[name + ".delay"] = timing.delay;
      result[name + ".slew"] = timing.slew;
      if (item.contains("start"))
        result[name + ".from_start"] = timing.input_time + timing.delay - item.at("start").get<double>();
    } else if (kind == "charge") {
      measure::Waveform current = waveform(vectors, item.at("current"));
      double settle = item.at("settle");
      double end_level = input_edge == measure::Edge::rise ? 0.99 * vdd : 0.01 * vdd;
      double end = measure::crossing(input, end_level, input_edge, 0.0, occurrence, what + " input end");
      double start = measure::edge_start(input, input_edge, end, vdd, what);
      // the window opens a little before the ramp, where the pin is still at its rail
      double lead = 0.1 * (end - start);
      result[name + ".capacitance"] = measure::charge_capacitance(current, start - lead, end + settle, vdd);
    } else if (kind == "charge_to") {
      measure::Waveform current = waveform(vectors, item.at("current"));
      double share = item.at("share");
      if (!(share >= 0.05 && share <= 0.95)) throw Error(what + ": the share of the swing lies outside [0.05, 0.95]");
      double level = input_edge == measure::Edge::rise ? share * vdd : (1 - share) * vdd;
      double end = measure::crossing(input, level, input_edge, 0.0, occurrence, what + " input level");
      double start = measure::edge_start(input, input_edge, end, vdd, what);
      double lead = 0.1 * (end - start);
      result[name + ".capacitance"] = measure::charge_capacitance(current, start - lead, end, share * vdd);
    } else {
      throw Error(what + ": unknown measure kind " + kind);
    }
  }
  for (const auto& [name, value] : result)
    if (!std::isfinite(value)) throw Error(label + ": " + name + " is not a number");
  return result;
}

// WORKER

namespace {

std::vector<std::string> worker_arguments(const fs::path& executable, const WorkerSettings& settings) {
  std::vector<std::string> args{executable.string(), "worker", "--index", std::to_string(settings.index), "--run-dir",
                                settings.run_dir.string(), "--corner", settings.corner, "--simulator", settings.simulator,
                                "--loads", std::to_string(settings.loads), "--time-points",
                                std::to_string(settings.time_points)};
  if (!settings.cache_dir.empty()) {
    args.push_back("--cache");
    args.push_back(settings.cache_dir.string());
  }
  char reported[32];
  std::snprintf(reported, sizeof reported, "%.6f", settings.reported);
  args.push_back("--reported");
  args.push_back(reported);
  return args;
}

}  // namespace

int worker_main(const WorkerSettings& settings) {
  int index = settings.index;
  int command_fd = dup(3);
  FILE* commands = command_fd < 0 ? nullptr : fdopen(command_fd, "r");
  FILE* answers = commands ? fdopen(3, "w") : nullptr;
  if (!answers) {
    std::fprintf(stderr, "worker %d: descriptor 3 is not open; workers are started by a worker pool\n", index);
    return 2;
  }

  Kit kit = Kit::from_environment();
  std::unique_ptr<Cache> cache;
  if (!settings.cache_dir.empty()) {
    CacheContext context;
    context.source_path = {kit.models_dir(), kit.stdcell_spice().parent_path()};
    context.spiceinit = kit.spiceinit();
    context.corner = settings.corner;
    context.simulator = settings.simulator;
    cache = std::make_unique<Cache>(settings.cache_dir, context);
  }
  Session session(fs::absolute(settings.run_dir), kit, settings.time_points);

  std::string loaded;
  int loads = 0;
  double reported = settings.reported;
  char* buffer = nullptr;
  size_t capacity = 0;
  ssize_t length;
  while ((length = getline(&buffer, &capacity, commands)) > 0) {
    std::string line(buffer, static_cast<size_t>(length));
    if (line.back() == '\n') line.pop_back();
    if (line == "cpu") {
      double now = cpu_seconds();
      std::fprintf(answers, "cpu %.6f\n", now - reported);
      std::fflush(answers);
      reported = now;
      continue;
    }

    std::istringstream words(line);
    std::string tag;
    long k = -1;
    words >> tag >> k;
    if (tag != "run" || !words || k < 0) {
      std::fprintf(stderr, "worker %d: '%.80s' is neither run K {point} nor cpu\n", index, line.c_str());
      return 2;
    }
    std::string text;
    std::getline(words, text);
    try {
      json item = json::parse(text);
      Point point = point_from_json(item);
      std::string key = item.at("key");
      std::string deck = load_key(point);
      if (deck != loaded) {
        loaded.clear();
        session.load(render_point(point));
        loaded = deck;
        ++loads;
      } else {
        for (const auto& [name, value] : point.parameters) {
          std::string lower = name;
          for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
          session.alter_param(lower, value);
        }
        session.reset();
      }
      session.run();
      auto vectors = session.vectors(requested_vectors(point.request));
      session.destroy_plots();
      Result result = measure_run(point.request, vectors, point.label);
      if (cache && !key.empty()) cache->store(key, requested_values(point.request), result, point.label);
      std::fprintf(answers, "done %ld %s\n", k, json(result).dump().c_str());
    } catch (const std::exception& error) {
      loaded.clear();
      std::string message = error.what();
      for (char& c : message)
        if (c == '\n') c = '|';
      std::fprintf(answers, "fail %ld %s\n", k, message.c_str());
    }
    std::fflush(answers);

    // FRESH IMAGE
    // The driver sends the next command only after this answer, so nothing is buffered unread here.
    if (settings.loads > 0 && loads >= settings.loads) {
      WorkerSettings next = settings;
      next.reported = reported;
      std::vector<std::string> args = worker_arguments(self_executable(), next);
      std::vector<char*> argv;
      for (auto& arg : args) argv.push_back(arg.data());
      argv.push_back(nullptr);
      close(command_fd);
      execv(argv[0], argv.data());
      std::fprintf(stderr, "worker %d: cannot start afresh (%s)\n", index, std::strerror(errno));
      return 2;
    }
  }
  std::free(buffer);
  std::fclose(commands);
  std::fclose(answers);
  return 0;
}

// CHECKS

void check_stepped_values(const std::vector<Point>& points) {
  auto shown = [](double value) { return std::isnan(value) ? std::string("NaN") : format_number(value); };
  std::vector<std::string> refused;
  for (const auto& point : points) {
    std::string named = point.label + ": ";
    for (const auto& [name, value] : point.parameters) {
      std::string meaning = name == "TR" ? "input transition" : name == "CL" ? "load" : "";
      if (name.rfind('W', 0) == 0) meaning = "width";
      if (meaning.empty() || (std::isfinite(value) && value > 0)) continue;
      refused.push_back(named + name + " = " + shown(value) + " is not a positive " + meaning);
    }

    // TRANSIENT WINDOW
    auto start = point.parameters.find("TSTART"), stop = point.parameters.find("TSTOP");
    double earliest = 0;
    std::string after = "time 0";
    if (start != point.parameters.end()) {
      if (std::isfinite(start->second) && start->second >= 0) {
        earliest = start->second;
        after = "TSTART = " + shown(earliest);
      } else {
        refused.push_back(named + "TSTART = " + shown(start->second) + " is not a finite time of zero or more");
      }
    }
    if (stop != point.parameters.end() && !(std::isfinite(stop->second) && stop->second > earliest))
      refused.push_back(named + "TSTOP = " + shown(stop->second) +
                        (std::isfinite(stop->second) ? " does not lie after " + after : " is not a finite time"));
  }
  if (refused.empty()) return;
  std::string message = std::to_string(refused.size()) + " stepped values cannot be run, so nothing ran:";
  for (const auto& line : refused) message += "\n  " + line;
  throw Error(message);
}

void check_sweep_files(const fs::path& points_file, const fs::path& out_file) {
  std::error_code error;
  if (!fs::is_regular_file(points_file, error))
    throw Error("the points file " + points_file.string() + " is not a file");
  if (out_file.empty()) throw Error("no output file is given");

  if (fs::exists(out_file, error)) {
    bool same = fs::equivalent(points_file, out_file, error);
    if (error)
      throw Error("cannot tell whether " + out_file.string() + " is the points file " + points_file.string() + " (" +
                  error.message() + ")");
    if (same)
      throw Error("the output file " + out_file.string() + " is the points file " + points_file.string() +
                  ", which the results would overwrite");
    if (fs::is_directory(out_file)) throw Error("the output file " + out_file.string() + " is a folder");
  }
  require_writable_folder(fs::absolute(out_file).parent_path(), "sweep output folder");
}

// HAND-OUT

std::optional<size_t> next_point(const std::vector<double>& costs, const std::vector<int>& decks,
                                 const std::vector<bool>& taken, int loaded, const std::set<int>& held) {
  if (decks.size() != costs.size() || taken.size() != costs.size())
    throw Error("the hand-out needs a cost, a deck and a taken flag for every point");
  std::optional<size_t> costliest, own, unheld;
  auto costlier = [&](size_t i, const std::optional<size_t>& best) { return !best || costs[i] > costs[*best]; };
  for (size_t i = 0; i < costs.size(); ++i) {
    if (taken[i]) continue;
    if (costlier(i, costliest)) costliest = i;
    if (decks[i] == loaded && costlier(i, own)) own = i;
    if (!held.count(decks[i]) && costlier(i, unheld)) unheld = i;
  }
  if (own) return own;
  if (unheld && 2 * costs[*unheld] >= costs[*costliest]) return unheld;
  return costliest;
}

// DRIVER

struct WorkerPool::State {
  struct Worker {
    int index = 0;
    pid_t pid = 0;
    int fd = -1;
    std::string buffer;
    std::string loaded;  // load key of the deck it holds

    // within a batch
    bool open = true;
    int current = -1;
    bool reporting = false;
    bool unreachable = false;  // a command could not be sent, so it is waited for to end
  };

  SweepOptions options;
  fs::path executable;
  fs::path run_root;
  fs::path cache_dir;
  CacheContext context;
  std::unique_ptr<Cache> cache;
  int limit = 1;
  int started = 0;
  std::vector<Worker> workers;
  bool finished = false;

  void start_worker();
  std::vector<std::string> end_workers();
};

void WorkerPool::State::start_worker() {
  int index = started++;
  WorkerSettings settings;
  settings.index = index;
  settings.run_dir = run_root / ("w" + std::to_string(index));
  settings.cache_dir = cache_dir;
  settings.corner = context.corner;
  settings.simulator = context.simulator;
  settings.loads = options.loads_per_worker;
  settings.time_points = options.time_points;
  std::vector<std::string> args = worker_arguments(executable, settings);
  std::vector<char*> argv;
  for (auto& arg : args) argv.push_back(arg.data());
  argv.push_back(nullptr);

  // close-on-exec keeps every other worker's socket out of this one, so each sees its own end
  int fds[2];
  if (socketpair(AF_UNIX, SOCK_STREAM | SOCK_CLOEXEC, 0, fds) != 0)
    throw Error(std::string("cannot open a socket to a worker (") + std::strerror(errno) + ")");
  pid_t driver = getpid();
  pid_t pid = fork();
  if (pid < 0) {
    close(fds[0]);
    close(fds[1]);
    throw Error(std::string("cannot start a worker (") + std::strerror(errno) + ")");
  }
  if (pid == 0) {
    // A worker busy in a long run reads no commands, so it would outlive a killed driver. The kernel
    // kills it with its driver instead, and the setting holds across the worker's own fresh images.
    // The signal comes when the forking thread ends, and the driver forks from its one thread. A
    // driver that died before the setting took leaves the worker under another parent.
    if (prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || getppid() != driver) _exit(126);

    // commands and results travel on descriptor 3, so whatever a library prints on stdout can't mix with them
    if (fds[1] == 3) fcntl(3, F_SETFD, 0);
    else dup2(fds[1], 3);
    execv(argv[0], argv.data());
    std::perror("execv");
    _exit(127);
  }
  close(fds[1]);
  Worker worker;
  worker.index = index;
  worker.pid = pid;
  worker.fd = fds[0];
  workers.push_back(worker);
}

std::vector<std::string> WorkerPool::State::end_workers() {
  for (auto& worker : workers) close(worker.fd);
  std::vector<std::string> endings;
  for (const auto& worker : workers) {
    int status = 0;
    if (waitpid(worker.pid, &status, 0) < 0)
      endings.push_back("worker " + std::to_string(worker.index) + " could not be waited for (" + std::strerror(errno) +
                        ")");
    else if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
      endings.push_back("worker " + std::to_string(worker.index) + " " + describe_status(status) +
                        " after its last batch");
  }
  workers.clear();
  return endings;
}

WorkerPool::WorkerPool(const SweepOptions& options) : state_(std::make_unique<State>()) {
  State& state = *state_;
  if (options.time_points < 1) throw Error("the workers need a limit of one or more time points a run");
  state.options = options;
  Kit kit = Kit::from_environment();
  state.context.source_path = {kit.models_dir(), kit.stdcell_spice().parent_path()};
  state.context.spiceinit = kit.spiceinit();
  state.context.corner = options.corner;
  state.context.simulator = "ngspice " + ngspice_version() + " num_threads=1";

  // FOLDERS
  if (!options.cache_dir.empty()) require_writable_folder(fs::absolute(options.cache_dir), "cache folder");
  require_writable_folder(fs::absolute(options.run_root), "run folder");
  state.run_root = fs::absolute(options.run_root);
  if (!options.cache_dir.empty()) {
    state.cache_dir = fs::absolute(options.cache_dir);
    state.cache = std::make_unique<Cache>(state.cache_dir, state.context);
  }
  state.limit = options.workers > 0 ? options.workers : usable_cores();
  state.executable = options.executable.empty() ? self_executable() : fs::absolute(options.executable);
}

WorkerPool::~WorkerPool() {
  if (state_ && !state_->finished) state_->end_workers();
}

void WorkerPool::finish() {
  State& state = *state_;
  if (state.finished) return;
  state.finished = true;
  std::vector<std::string> endings = state.end_workers();
  if (endings.empty()) return;
  std::string message = std::to_string(endings.size()) + " workers did not end cleanly:";
  for (const auto& line : endings) message += "\n  " + line;
  throw Error(message);
}

std::vector<int> WorkerPool::worker_processes() const {
  std::vector<int> ids;
  for (const auto& worker : state_->workers) ids.push_back(static_cast<int>(worker.pid));
  return ids;
}

std::vector<Result> WorkerPool::run(const std::vector<Point>& points, const std::string& phase, SweepStats* stats) {
  State& state = *state_;
  if (state.finished) throw Error(phase + ": the worker pool has ended");
  check_stepped_values(points);
  check_costs(points);
  std::vector<std::set<std::string>> expected;
  for (const auto& point : points) {
    try {
      std::vector<std::string> names = requested_values(point.request);
      expected.emplace_back(names.begin(), names.end());
    } catch (const std::exception& error) {
      throw Error(point.label + ": the request cannot be read (" + error.what() + ")");
    }
  }
  std::vector<Result> results(points.size());

  // CACHE LOOKUP
  struct Job {
    size_t point;
    std::string text;  // the point as the worker reads it
    std::string deck;  // load key
    std::string where;
  };
  std::vector<Job> jobs;
  std::vector<double> costs;
  std::vector<int> decks;
  std::map<std::string, int> deck_numbers;
  for (size_t i = 0; i < points.size(); ++i) {
    Point point = points[i];
    point.deck = fs::absolute(point.deck).string();
    std::string text = render_point(point);
    std::string key = state.cache ? state.cache->key(text, point.request.dump()) : "";
    if (state.cache) {
      auto hit = state.cache->find(key, {expected[i].begin(), expected[i].end()});
      if (hit) {
        results[i] = *hit;
        continue;
      }
    }
    json item = point_to_json(point);
    item["key"] = key;
    std::string deck = load_key(point);
    int number = deck_numbers.emplace(deck, static_cast<int>(deck_numbers.size())).first->second;
    jobs.push_back({i, item.dump(), deck, point.deck + ", " + point.label});
    costs.push_back(point.cost);
    decks.push_back(number);
  }

  int total = static_cast<int>(jobs.size());
  if (stats) {
    stats->points += static_cast<int>(points.size());
    stats->runs += total;
  }
  if (total == 0) return results;

  // START WORKERS
  while (static_cast<int>(state.workers.size()) < std::min(state.limit, total)) state.start_worker();
  for (auto& worker : state.workers) {
    worker.open = true;
    worker.current = -1;
    worker.reporting = false;
    worker.unreachable = false;
  }

  // HAND OUT AND COLLECT
  enum class Outcome { none, done, failed };
  std::vector<Outcome> outcome(jobs.size(), Outcome::none);
  std::vector<bool> taken(jobs.size(), false);
  std::map<size_t, std::string> failures;  // by point, so the message does not depend on the hand-out
  std::vector<std::string> unreadable;
  std::map<int, std::string> endings;  // by worker
  double cpu = 0;
  int done = 0;
  using Worker = State::Worker;
  auto name_of = [](const Worker& worker) { return "worker " + std::to_string(worker.index); };

  auto deck_of = [&](const Worker& worker) {
    auto found = deck_numbers.find(worker.loaded);
    return found == deck_numbers.end() ? -1 : found->second;
  };

  // a free worker takes the next point, or reports its CPU time when none is left
  auto hand_out = [&](Worker& worker) {
    std::set<int> held;
    for (const auto& other : state.workers)
      if (&other != &worker && other.open) held.insert(deck_of(other));
    auto next = next_point(costs, decks, taken, deck_of(worker), held);
    std::string line = next ? "run " + std::to_string(*next) + " " + jobs[*next].text + "\n" : "cpu\n";
    if (!send_line(worker.fd, line)) {
      worker.unreachable = true;
      return;
    }
    if (next) {
      taken[*next] = true;
      worker.current = static_cast<int>(*next);
      worker.loaded = jobs[*next].deck;
    } else {
      worker.reporting = true;
    }
  };
  auto waiting = [](const Worker& worker) {
    return worker.open && (worker.current >= 0 || worker.reporting || worker.unreachable);
  };

  if (state.options.progress) print_progress(phase, 0, total, false);
  for (auto& worker : state.workers) hand_out(worker);
  while (true) {
    std::vector<pollfd> fds;
    std::vector<size_t> owners;
    for (size_t w = 0; w < state.workers.size(); ++w) {
      if (!waiting(state.workers[w])) continue;
      fds.push_back({state.workers[w].fd, POLLIN, 0});
      owners.push_back(w);
    }
    if (fds.empty()) break;
    if (poll(fds.data(), fds.size(), -1) < 0) {
      if (errno == EINTR) continue;
      throw Error("poll on the workers failed");
    }
    for (size_t f = 0; f < fds.size(); ++f) {
      if (!(fds[f].revents & (POLLIN | POLLHUP | POLLERR))) continue;
      Worker& worker = state.workers[owners[f]];
      char chunk[65536];
      ssize_t count = read(worker.fd, chunk, sizeof chunk);
      if (count < 0 && errno == EINTR) continue;

      // ENDED WORKER
      if (count <= 0) {
        if (!worker.buffer.empty())
          unreadable.push_back(name_of(worker) + " left an unfinished line: " + worker.buffer);
        close(worker.fd);
        worker.open = false;
        int status = 0;
        std::string ending = name_of(worker);
        if (waitpid(worker.pid, &status, 0) < 0) ending += " could not be waited for (" + std::string(std::strerror(errno)) + ")";
        else ending += " " + describe_status(status);
        if (worker.current >= 0) ending += " while on " + jobs[static_cast<size_t>(worker.current)].where;
        else if (worker.reporting) ending += " before it reported its CPU time";
        else ending += " between points";
        endings[worker.index] = ending;
        continue;
      }

      worker.buffer.append(chunk, static_cast<size_t>(count));
      size_t newline;
      while ((newline = worker.buffer.find('\n')) != std::string::npos) {
        std::string line = worker.buffer.substr(0, newline);
        worker.buffer.erase(0, newline + 1);
        std::istringstream words(line);
        std::string tag;
        words >> tag;

        // CPU REPORT
        if (tag == "cpu" && worker.reporting) {
          double seconds = -1;
          words >> seconds;
          std::string rest;
          if (!words || (words >> rest) || !std::isfinite(seconds) || seconds < 0) {
            unreadable.push_back(name_of(worker) + " reported a CPU time that cannot be read: " + line);
          } else {
            cpu += seconds;
            worker.reporting = false;
          }
          continue;
        }

        // ANSWER
        long k = -1;
        words >> k;
        bool answer = (tag == "done" || tag == "fail") && words && k >= 0 && k == worker.current;
        if (!answer) {
          if ((tag == "done" || tag == "fail") && k >= 0 && k < total && outcome[static_cast<size_t>(k)] != Outcome::none)
            unreadable.push_back(name_of(worker) + " answered " + jobs[static_cast<size_t>(k)].where + " again");
          else
            unreadable.push_back(name_of(worker) + " sent a line that answers no command of its own: " + line);
          continue;
        }
        const Job& job = jobs[static_cast<size_t>(k)];
        size_t i = job.point;
        std::string rest;
        std::getline(words, rest);
        if (tag == "done") {
          std::string problem;
          try {
            Result result = json::parse(rest).get<Result>();
            if (names_of(result) == expected[i]) {
              results[i] = result;
              outcome[static_cast<size_t>(k)] = Outcome::done;
            } else {
              problem =
                  " the run gave " + listed(names_of(result)) + " but the request asks for " + listed(expected[i]);
            }
          } catch (const json::exception& error) {
            problem = " the result cannot be read (" + std::string(error.what()) + ")";
          }
          if (!problem.empty()) {
            failures[i] = job.where + ":" + problem;
            outcome[static_cast<size_t>(k)] = Outcome::failed;
          }
        } else {
          worker.loaded.clear();
          failures[i] = job.where + ":" + rest;
          outcome[static_cast<size_t>(k)] = Outcome::failed;
        }
        worker.current = -1;
        ++done;
        if (state.options.progress) print_progress(phase, done, total, false);
        hand_out(worker);
      }
    }
  }
  if (state.options.progress) print_progress(phase, done, total, true);
  if (stats) stats->cpu_seconds += cpu;
  state.workers.erase(std::remove_if(state.workers.begin(), state.workers.end(),
                                     [](const Worker& worker) { return !worker.open; }),
                      state.workers.end());

  // REPORT
  std::vector<size_t> unanswered;
  for (size_t job = 0; job < jobs.size(); ++job)
    if (outcome[job] == Outcome::none) unanswered.push_back(job);
  if (failures.empty() && unanswered.empty() && endings.empty() && unreadable.empty()) return results;

  const size_t shown = 20;
  std::string message = std::to_string(failures.size()) + " of " + std::to_string(total) + " runs failed and " +
                        std::to_string(unanswered.size()) + " points got no result";
  if (!phase.empty()) message = phase + ": " + message;
  for (const auto& [index, line] : endings) message += "\n  " + line;
  for (const auto& line : unreadable) message += "\n  " + line;
  size_t listed_failures = 0;
  for (const auto& [point, line] : failures)
    if (listed_failures++ < shown) message += "\n  " + line;
  if (failures.size() > shown) message += "\n  and " + std::to_string(failures.size() - shown) + " more failed runs";
  if (!unanswered.empty()) {
    message += "\n  points without a result:";
    for (size_t n = 0; n < unanswered.size() && n < shown; ++n)
      message += "\n    " + points[jobs[unanswered[n]].point].label;
    if (unanswered.size() > shown)
      message += "\n    and " + std::to_string(unanswered.size() - shown) + " more";
  }
  throw Error(message);
}

std::vector<Result> run_sweep(const std::vector<Point>& points, const SweepOptions& options, SweepStats* stats) {
  // refused points leave no run folder behind
  check_stepped_values(points);
  WorkerPool pool(options);
  std::vector<Result> results = pool.run(points, options.phase, stats);
  pool.finish();
  return results;
}

}  // namespace dd::spice
