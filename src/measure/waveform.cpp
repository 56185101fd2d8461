#include "measure/waveform.h"

#include <algorithm>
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

double integral(const Waveform& wave, double t0, double t1) {
  if (!(t1 > t0)) throw Error("the integration window is empty");
  if (wave.time.size() < 2 || wave.time.front() > t0 || wave.time.back() < t1)
    throw Error("the waveform does not cover the integration window");

  auto value_at = [&](double t) {
    for (size_t i = 1; i < wave.time.size(); ++i) {
      if (wave.time[i] >= t) {
        double span = wave.time[i] - wave.time[i - 1];
        if (span <= 0) return wave.value[i];
        return wave.value[i - 1] + (t - wave.time[i - 1]) * (wave.value[i] - wave.value[i - 1]) / span;
      }
    }
    return wave.value.back();
  };

  double sum = 0.0;
  double previous_t = t0;
  double previous_value = value_at(t0);
  for (size_t i = 0; i < wave.time.size(); ++i) {
    double t = wave.time[i];
    if (t <= t0) continue;
    if (t >= t1) break;
    sum += 0.5 * (previous_value + wave.value[i]) * (t - previous_t);
    previous_t = t;
    previous_value = wave.value[i];
  }
  sum += 0.5 * (previous_value + value_at(t1)) * (t1 - previous_t);
  return sum;
}

double charge_capacitance(const Waveform& current, double t0, double t1, double swing) {
  if (!(swing > 0)) throw Error("swing must be positive");
  return std::fabs(integral(current, t0, t1)) / swing;
}

namespace {

Waveform distance(const Waveform& voltage, double reference) {
  Waveform u{voltage.time, voltage.value};
  for (double& value : u.value) value = std::fabs(value - reference);
  return u;
}

}  // namespace

double average_resistance(const Waveform& voltage, const Waveform& current, double reference, double low, double high,
                          const std::string& what) {
  if (!(high > low && low > 0)) throw Error(what + ": the voltage range must be positive and rising");
  if (current.value.size() != voltage.value.size() || voltage.value.size() < 2)
    throw Error(what + ": voltage and current do not share their time points");
  Waveform u = distance(voltage, reference);
  auto ratio = [&](size_t i) {
    if (current.value[i] == 0) throw Error(what + ": no current through the device");
    return u.value[i] / std::fabs(current.value[i]);
  };

  // both the ratio and u are linear between time points, so each piece is a trapezoid in u
  double area = 0, covered = 0;
  for (size_t i = 1; i < u.value.size(); ++i) {
    double a = u.value[i - 1], b = u.value[i];
    if (a == b) continue;
    double bottom = std::max(std::min(a, b), low), top = std::min(std::max(a, b), high);
    if (top <= bottom) continue;
    double ra = ratio(i - 1), rb = ratio(i);
    auto at = [&](double level) { return ra + (level - a) * (rb - ra) / (b - a); };
    area += 0.5 * (at(bottom) + at(top)) * (top - bottom);
    covered += top - bottom;
  }
  if (std::fabs(covered - (high - low)) > 1e-6 * (high - low)) {
    char text[160];
    std::snprintf(text, sizeof text, ": the sweep covers %.6g V of the %.6g V from %.4g V down to %.4g V", covered,
                  high - low, high, low);
    throw Error(what + text);
  }
  return area / covered;
}

double voltage_integral(const Waveform& voltage, double reference, double low, double high, const std::string& what) {
  if (!(high > low && low > 0)) throw Error(what + ": the voltage range must be positive and rising");
  Waveform u = distance(voltage, reference);
  if (u.value.size() < 2) throw Error(what + ": the waveform has too few points");
  double start = u.value.front() <= high ? u.time.front() : crossing(u, high, Edge::fall, 0.0, 1, what + " start");
  double end = crossing(u, low, Edge::fall, start, 1, what + " end");
  return integral(u, start, end);
}

}  // namespace dd::measure
