#include "spice/sweep.h"

#include <poll.h>
#include <sched.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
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

json point_to_json(const Point& point) {
  return json{{"deck", point.deck}, {"fixed", point.fixed}, {"parameters", point.parameters},
              {"request", point.request}, {"label", point.label}};
}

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

std::set<std::string> names_of(const Result& result) {
  std::set<std::string> names;
  for (const auto& [name, value] : result) names.insert(name);
  return names;
}

std::string listed(const std::set<std::string>& names) {
  if (names.empty()) return "no values";
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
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

}  // namespace

fs::path self_executable() { return fs::read_symlink("/proc/self/exe"); }

int usable_cores() {
  cpu_set_t set;
  CPU_ZERO(&set);
  if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
  return static_cast<int>(std::max(1L, sysconf(_SC_NPROCESSORS_ONLN)));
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
    else if (kind == "charge") add(measure.at("current"));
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
    } else if (kind == "charge") {
      names.push_back(name + ".capacitance");
    } else if (kind == "time_points") {
      names.push_back(name + ".time_points");
    } else {
      throw Error(name + ": unknown measure kind " + kind);
    }
  }
  return names;
}

Result measure_run(const json& request, const std::map<std::string, std::vector<double>>& vectors,
                   const std::string& label) {
  Result result;
  double vdd = request.at("vdd");
  measure::Thresholds thresholds = thresholds_from(request);
  for (const auto& item : request.at("measures")) {
    std::string name = item.at("name");
    std::string kind = item.at("kind");
    std::string what = label + " " + name;
    if (kind == "time_points") {
      result[name + ".time_points"] = static_cast<double>(vectors.at("time").size());
      continue;
    }
    measure::Waveform input = waveform(vectors, item.at("input"));
    measure::Edge input_edge = measure::parse_edge(item.at("input_edge"));
    int occurrence = item.at("occurrence");
    if (kind == "arc") {
      measure::Waveform output = waveform(vectors, item.at("output"));
      auto timing = measure::arc_timing(input, input_edge, occurrence, output,
                                        measure::parse_edge(item.at("output_edge")), vdd, thresholds, what);
      result[name + ".delay"] = timing.delay;
      result[name + ".slew"] = timing.slew;
    } else if (kind == "charge") {
      measure::Waveform current = waveform(vectors, item.at("current"));
      double settle = item.at("settle");
      double end_level = input_edge == measure::Edge::rise ? 0.99 * vdd : 0.01 * vdd;
      double end = measure::crossing(input, end_level, input_edge, 0.0, occurrence, what + " input end");
      double start = measure::edge_start(input, input_edge, end, vdd, what);
      // the window opens a little before the ramp, where the pin is still at its rail
      double lead = 0.1 * (end - start);
      result[name + ".capacitance"] = measure::charge_capacitance(current, start - lead, end + settle, vdd);
    } else {
      throw Error(what + ": unknown measure kind " + kind);
    }
  }
  for (const auto& [name, value] : result)
    if (!std::isfinite(value)) throw Error(label + ": " + name + " is not a number");
  return result;
}

// WORKER

int worker_main(const fs::path& jobs_file, int index, int workers, const fs::path& run_dir) {
  std::ifstream in(jobs_file);
  if (!in) {
    std::fprintf(stderr, "worker %d: cannot read %s\n", index, jobs_file.c_str());
    return 2;
  }
  json jobs = json::parse(in);
  FILE* channel = fdopen(3, "w");
  if (!channel) {
    std::fprintf(stderr, "worker %d: descriptor 3 is not open; workers are started by drivedelay sweep\n", index);
    return 2;
  }

  // templates are read before the session moves into its run folder
  std::vector<std::pair<int, Point>> mine;
  std::vector<std::string> keys;
  for (size_t k = static_cast<size_t>(index); k < jobs.size(); k += static_cast<size_t>(workers)) {
    mine.emplace_back(static_cast<int>(k), point_from_json(jobs[k]));
    keys.push_back(jobs[k].value("key", ""));
    deck_template(mine.back().second.deck);
  }
  fs::path cache_dir = jobs.empty() ? fs::path() : fs::path(jobs[0].value("cache_dir", ""));
  CacheContext context;
  std::unique_ptr<Cache> cache;

  Kit kit = Kit::from_environment();
  if (!cache_dir.empty()) {
    context.source_path = {kit.models_dir(), kit.stdcell_spice().parent_path()};
    context.spiceinit = kit.spiceinit();
    context.corner = jobs[0].value("corner", "");
    context.simulator = jobs[0].value("simulator", "");
    cache = std::make_unique<Cache>(cache_dir, context);
  }
  fs::path absolute_run = fs::absolute(run_dir);
  Session session(absolute_run, kit);

  std::string loaded;
  for (size_t n = 0; n < mine.size(); ++n) {
    const auto& [k, point] = mine[n];
    std::fprintf(channel, "start %d\n", k);
    std::fflush(channel);
    try {
      std::string key = load_key(point);
      if (key != loaded) {
        loaded.clear();
        session.load(render_point(point));
        loaded = key;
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
      if (cache && !keys[n].empty()) cache->store(keys[n], requested_values(point.request), result, point.label);
      std::fprintf(channel, "done %d %s\n", k, json(result).dump().c_str());
    } catch (const std::exception& error) {
      loaded.clear();
      std::string message = error.what();
      for (char& c : message)
        if (c == '\n') c = '|';
      std::fprintf(channel, "fail %d %s\n", k, message.c_str());
    }
    std::fflush(channel);
  }
  std::fclose(channel);
  return 0;
}

// CHECKS

void check_transition_and_load(const std::vector<Point>& points) {
  static const std::vector<std::pair<std::string, std::string>> meanings{{"TR", "input transition"}, {"CL", "load"}};
  std::vector<std::string> refused;
  for (const auto& point : points)
    for (const auto& [name, meaning] : meanings) {
      auto found = point.parameters.find(name);
      if (found == point.parameters.end()) continue;
      if (std::isfinite(found->second) && found->second > 0) continue;
      std::string value = std::isnan(found->second) ? "NaN" : format_number(found->second);
      refused.push_back(point.label + ": " + name + " = " + value + " is not a positive " + meaning);
    }
  if (refused.empty()) return;
  std::string message =
      std::to_string(refused.size()) + " stepped values are not positive finite numbers, so nothing ran:";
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

// DRIVER

std::vector<Result> run_sweep(const std::vector<Point>& points, const SweepOptions& options, SweepStats* stats) {
  check_transition_and_load(points);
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

  Kit kit = Kit::from_environment();
  CacheContext context;
  context.source_path = {kit.models_dir(), kit.stdcell_spice().parent_path()};
  context.spiceinit = kit.spiceinit();
  context.corner = options.corner;
  context.simulator = "ngspice " + ngspice_version() + " num_threads=1";

  // FOLDERS
  if (!options.cache_dir.empty()) require_writable_folder(fs::absolute(options.cache_dir), "cache folder");
  require_writable_folder(fs::absolute(options.run_root), "run folder");
  std::unique_ptr<Cache> cache;
  if (!options.cache_dir.empty()) cache = std::make_unique<Cache>(fs::absolute(options.cache_dir), context);

  // CACHE LOOKUP
  json jobs = json::array();
  std::vector<size_t> job_point;
  for (size_t i = 0; i < points.size(); ++i) {
    Point point = points[i];
    point.deck = fs::absolute(point.deck).string();
    std::string text = render_point(point);
    std::string key = cache ? cache->key(text, point.request.dump()) : "";
    if (cache) {
      auto hit = cache->find(key, {expected[i].begin(), expected[i].end()});
      if (hit) {
        results[i] = *hit;
        continue;
      }
    }
    json job = point_to_json(point);
    job["key"] = key;
    job["cache_dir"] = cache ? fs::absolute(options.cache_dir).string() : "";
    job["corner"] = context.corner;
    job["simulator"] = context.simulator;
    jobs.push_back(job);
    job_point.push_back(i);
  }

  int total = static_cast<int>(jobs.size());
  if (stats) {
    stats->points += static_cast<int>(points.size());
    stats->runs += total;
  }
  if (total == 0) return results;

  int workers = options.workers > 0 ? options.workers : usable_cores();
  workers = std::min(workers, total);

  fs::path jobs_file = fs::absolute(options.run_root) / ("jobs-" + std::to_string(getpid()) + ".json");
  {
    std::ofstream out(jobs_file);
    out << jobs.dump();
    if (!out) throw Error("cannot write " + jobs_file.string());
  }

  // START WORKERS
  fs::path executable = options.executable.empty() ? self_executable() : fs::absolute(options.executable);
  struct Worker {
    pid_t pid = 0;
    int fd = -1;
    std::string buffer;
    int current = -1;
    bool open = true;
  };
  std::vector<Worker> pool(static_cast<size_t>(workers));
  for (int w = 0; w < workers; ++w) {
    int pipe_fds[2];
    if (pipe(pipe_fds) != 0) throw Error("cannot open a pipe to a worker");
    fs::path run_dir = fs::absolute(options.run_root) / ("w" + std::to_string(w));
    std::vector<std::string> args{executable.string(), "worker", "--jobs", jobs_file.string(), "--index",
                                  std::to_string(w), "--workers", std::to_string(workers), "--run-dir",
                                  run_dir.string()};
    pid_t pid = fork();
    if (pid < 0) throw Error("cannot start a worker");
    if (pid == 0) {
      // results travel on descriptor 3, so whatever a library prints on stdout can't mix with them
      dup2(pipe_fds[1], 3);
      if (pipe_fds[0] != 3) close(pipe_fds[0]);
      if (pipe_fds[1] != 3) close(pipe_fds[1]);
      std::vector<char*> argv;
      for (auto& arg : args) argv.push_back(arg.data());
      argv.push_back(nullptr);
      execv(argv[0], argv.data());
      std::perror("execv");
      _exit(127);
    }
    close(pipe_fds[1]);
    pool[static_cast<size_t>(w)].pid = pid;
    pool[static_cast<size_t>(w)].fd = pipe_fds[0];
  }

  // COLLECT
  enum class Outcome { none, done, failed };
  std::vector<Outcome> outcome(jobs.size(), Outcome::none);
  std::vector<std::string> failures;
  std::vector<std::string> unreadable;
  auto where = [&](size_t job) {
    return jobs[job]["deck"].get<std::string>() + ", " + jobs[job]["label"].get<std::string>();
  };
  int done = 0;
  int open_workers = workers;
  if (options.progress) print_progress(options.phase, 0, total, false);
  while (open_workers > 0) {
    std::vector<pollfd> fds;
    std::vector<size_t> owners;
    for (size_t w = 0; w < pool.size(); ++w) {
      if (!pool[w].open) continue;
      fds.push_back({pool[w].fd, POLLIN, 0});
      owners.push_back(w);
    }
    if (poll(fds.data(), fds.size(), -1) < 0) {
      if (errno == EINTR) continue;
      throw Error("poll on the workers failed");
    }
    for (size_t f = 0; f < fds.size(); ++f) {
      if (!(fds[f].revents & (POLLIN | POLLHUP | POLLERR))) continue;
      Worker& worker = pool[owners[f]];
      char chunk[65536];
      ssize_t count = read(worker.fd, chunk, sizeof chunk);
      if (count <= 0) {
        if (!worker.buffer.empty())
          unreadable.push_back("worker " + std::to_string(owners[f]) + " left an unfinished line: " + worker.buffer);
        close(worker.fd);
        worker.open = false;
        --open_workers;
        continue;
      }
      worker.buffer.append(chunk, static_cast<size_t>(count));
      size_t newline;
      while ((newline = worker.buffer.find('\n')) != std::string::npos) {
        std::string line = worker.buffer.substr(0, newline);
        worker.buffer.erase(0, newline + 1);
        std::istringstream words(line);
        std::string tag;
        int k = -1;
        words >> tag >> k;
        bool known = words && (tag == "start" || tag == "done" || tag == "fail") && k >= 0 && k < total &&
                     static_cast<size_t>(k % workers) == owners[f];
        if (!known) {
          unreadable.push_back("worker " + std::to_string(owners[f]) + " sent a line that is not one of its points: " +
                               line);
          continue;
        }
        size_t job = static_cast<size_t>(k);
        std::string rest;
        std::getline(words, rest);
        if (tag == "start") {
          worker.current = k;
          continue;
        }
        worker.current = -1;
        if (outcome[job] != Outcome::none) {
          unreadable.push_back("worker " + std::to_string(owners[f]) + " answered " + where(job) + " twice");
          continue;
        }
        size_t i = job_point[job];
        if (tag == "done") {
          std::string problem;
          try {
            Result result = json::parse(rest).get<Result>();
            if (names_of(result) == expected[i]) {
              results[i] = result;
              outcome[job] = Outcome::done;
            } else {
              problem =
                  " the run gave " + listed(names_of(result)) + " but the request asks for " + listed(expected[i]);
            }
          } catch (const json::exception& error) {
            problem = " the result cannot be read (" + std::string(error.what()) + ")";
          }
          if (!problem.empty()) {
            failures.push_back(where(job) + ":" + problem);
            outcome[job] = Outcome::failed;
          }
        } else {
          failures.push_back(where(job) + ":" + rest);
          outcome[job] = Outcome::failed;
        }
        ++done;
        if (options.progress) print_progress(options.phase, done, total, false);
      }
    }
  }
  if (options.progress) print_progress(options.phase, done, total, true);

  // REAP
  std::vector<std::string> endings;
  for (size_t w = 0; w < pool.size(); ++w) {
    const Worker& worker = pool[w];
    int status = 0;
    rusage usage{};
    if (wait4(worker.pid, &status, 0, &usage) < 0) {
      endings.push_back("worker " + std::to_string(w) + " could not be waited for (" + std::strerror(errno) + ")");
      continue;
    }
    if (stats)
      stats->cpu_seconds += usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec +
                            usage.ru_stime.tv_usec * 1e-6;
    int own = 0;
    int missing = 0;
    for (size_t job = w; job < jobs.size(); job += pool.size()) {
      ++own;
      if (outcome[job] == Outcome::none) ++missing;
    }
    bool clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    if (clean && missing == 0) continue;
    std::string ending = "worker " + std::to_string(w);
    if (missing > 0)
      ending += " (" + std::to_string(missing) + " of its " + std::to_string(own) + " points without a result)";
    ending += " " + describe_status(status);
    if (worker.current >= 0) ending += " while on " + where(static_cast<size_t>(worker.current));
    else if (!clean) ending += missing > 0 ? " between points" : " after its last point";
    endings.push_back(ending);
  }
  fs::remove(jobs_file);

  // REPORT
  std::vector<size_t> unanswered;
  for (size_t job = 0; job < jobs.size(); ++job)
    if (outcome[job] == Outcome::none) unanswered.push_back(job);
  if (failures.empty() && unanswered.empty() && endings.empty() && unreadable.empty()) return results;

  const size_t shown = 20;
  std::string message = std::to_string(failures.size()) + " of " + std::to_string(total) + " runs failed and " +
                        std::to_string(unanswered.size()) + " points got no result";
  if (!options.phase.empty()) message = options.phase + ": " + message;
  for (const auto& line : endings) message += "\n  " + line;
  for (const auto& line : unreadable) message += "\n  " + line;
  for (size_t n = 0; n < failures.size() && n < shown; ++n) message += "\n  " + failures[n];
  if (failures.size() > shown) message += "\n  and " + std::to_string(failures.size() - shown) + " more failed runs";
  if (!unanswered.empty()) {
    message += "\n  points without a result:";
    for (size_t n = 0; n < unanswered.size() && n < shown; ++n)
      message += "\n    " + jobs[unanswered[n]]["label"].get<std::string>();
    if (unanswered.size() > shown)
      message += "\n    and " + std::to_string(unanswered.size() - shown) + " more";
  }
  throw Error(message);
}

}  // namespace dd::spice
