#include "measure/waveform.h"

#include <cmath>
#include <cstdio>

#include "common/error.h"

namespace dd::measure {

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }
const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

Edge parse_edge(const std::string& text) {
  if (text == "rise") return Edge::rise;
  if (text == "fall") return Edge::fall;
  throw Error("an edge is rise or fall, not '" + text + "'");
}

Thresholds Thresholds::from_header(const liberty::Header& header) {
  Thresholds t;
  t.input_rise = header.input_threshold_pct_rise / 100;
  t.input_fall = header.input_threshold_pct_fall / 100;
  t.output_rise = header.output_threshold_pct_rise / 100;
  t.output_fall = header.output_threshold_pct_fall / 100;
  t.slew_lower_rise = header.slew_lower_threshold_pct_rise / 100;
  t.slew_upper_rise = header.slew_upper_threshold_pct_rise / 100;
  t.slew_lower_fall = header.slew_lower_threshold_pct_fall / 100;
  t.slew_upper_fall = header.slew_upper_threshold_pct_fall / 100;
  t.derate = header.slew_derate_from_library;
  if (!(t.derate > 0)) throw Error("slew_derate_from_library must be positive");
  if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall))
    throw Error("slew thresholds are not in order");
  return t;
}

double Thresholds::full_ramp(double transition, Edge edge) const {
  double span = edge == Edge::rise ? slew_upper_rise - slew_lower_rise : slew_upper_fall - slew_lower_fall;
  return transition * derate / span;
}

std::vector<double> crossings(const Waveform& wave, double level, Edge edge) {
  std::vector<double> times;
  for (size_t i = 1; i < wave.time.size() && i < wave.value.size(); ++i) {
    double v0 = wave.value[i - 1];
    double v1 = wave.value[i];
    bool crosses = edge == Edge::rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
    if (crosses) times.push_back(wave.time[i - 1] + (level - v0) * (wave.time[i] - wave.time[i - 1]) / (v1 - v0));
  }
  return times;
}

double edge_start(const Waveform& wave, Edge edge, double threshold_time, double vdd, const std::string& what) {
  double level = edge == Edge::rise ? 0.01 * vdd : 0.99 * vdd;
  double start = -1;
  for (double t : crossings(wave, level, edge))
    if (t <= threshold_time) start = t;
  if (start < 0) throw Error(what + ": the edge has no start on its rail");
  return start;
}

double crossing(const Waveform& wave, double level, Edge edge, double after, int occurrence,
                const std::string& what) {
  if (wave.time.size() != wave.value.size() || wave.time.size() < 2)
    throw Error(what + ": the waveform has too few points");
  int seen = 0;
  for (double t : crossings(wave, level, edge)) {
    if (t < after) continue;
    if (++seen == occurrence) return t;
  }
  char text[200];
  std::snprintf(text, sizeof text, ": no %s crossing of %.4g V (number %d after %.4g ns)", edge_name(edge),
                level, occurrence, after * 1e9);
  throw Error(what + text);
}

ArcTiming arc_timing(const Waveform& input, Edge input_edge, int input_occurrence, const Waveform& output,
                     Edge output_edge, double vdd, const Thresholds& thresholds, const std::string& what) {
  ArcTiming timing;
  double in_level = (input_edge == Edge::rise ? thresholds.input_rise : thresholds.input_fall) * vdd;
  timing.input_time = crossing(input, in_level, input_edge, 0.0, input_occurrence, what + " input");

  timing.input_start = edge_start(input, input_edge, timing.input_time, vdd, what + " input");
  double start = timing.input_start;

  bool rise = output_edge == Edge::rise;
  double out_level = (rise ? thresholds.output_rise : thresholds.output_fall) * vdd;
  double lower = (rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * vdd;
  double upper = (rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * vdd;

  double out_time = crossing(output, out_level, output_edge, start, 1, what + " output");
  double first = crossing(output, rise ? lower : upper, output_edge, start, 1, what + " output slew");
  double second = crossing(output, rise ? upper : lower, output_edge, first, 1, what + " output slew");
  if (first > out_time || second < out_time)
    throw Error(what + ": the output crosses its slew thresholds out of order around the delay threshold");

  timing.delay = out_time - timing.input_time;
  timing.slew = (second - first) / thresholds.derate;
  return timing;
}

double charge_capacitance(const Waveform& current, double t0, double t1, double swing) {
  if (!(t1 > t0)) throw Error("charge window is empty");
  if (!(swing > 0)) throw Error("swing must be positive");
  if (current.time.size() < 2 || current.time.front() > t0 || current.time.back() < t1)
    throw Error("the current waveform does not cover the charge window");

  auto value_at = [&](double t) {
    for (size_t i = 1; i < current.time.size(); ++i) {
      if (current.time[i] >= t) {
        double span = current.time[i] - current.time[i - 1];
        if (span <= 0) return current.value[i];
        return current.value[i - 1] + (t - current.time[i - 1]) * (current.value[i] - current.value[i - 1]) / span;
      }
    }
    return current.value.back();
  };

  double charge = 0.0;
  double previous_t = t0;
  double previous_i = value_at(t0);
  for (size_t i = 0; i < current.time.size(); ++i) {
    double t = current.time[i];
    if (t <= t0) continue;
    if (t >= t1) break;
    charge += 0.5 * (previous_i + current.value[i]) * (t - previous_t);
    previous_t = t;
    previous_i = current.value[i];
  }
  charge += 0.5 * (previous_i + value_at(t1)) * (t1 - previous_t);
  return std::fabs(charge) / swing;
}

}  // namespace dd::measure
