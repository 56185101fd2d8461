#pragma once

#include <string>
#include <vector>

#include "liberty/library.h"

namespace dd::measure {

enum class Edge { rise, fall };

Edge opposite(Edge edge);
const char* edge_name(Edge edge);
Edge parse_edge(const std::string& text);

// Thresholds as fractions of the supply swing, and the derate, from a library header
struct Thresholds {
  double input_rise = 0.5;
  double input_fall = 0.5;
  double output_rise = 0.5;
  double output_fall = 0.5;
  double slew_lower_rise = 0.2;
  double slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2;
  double slew_upper_fall = 0.8;
  double derate = 1.0;

  static Thresholds from_header(const liberty::Header& header);

  // Rail-to-rail time of a straight ramp whose lower-to-upper threshold time is transition * derate
  double full_ramp(double transition, Edge edge) const;
};

struct Waveform {
  std::vector<double> time;
  std::vector<double> value;
};

// Time at which the waveform crosses level in the given direction, by linear interpolation between
// simulator points: the first such crossing at or after `after`, counting `occurrence` from 1.
// A waveform that never gets there throws dd::Error with `what` in the message.
double crossing(const Waveform& wave, double level, Edge edge, double after, int occurrence,
                const std::string& what);

// Every crossing of level in the given direction, in time order.
std::vector<double> crossings(const Waveform& wave, double level, Edge edge);

// Where an edge that crosses its threshold at `threshold_time` left its rail: the last crossing of
// 1 % of the swing (99 % for a fall) at or before that time.
double edge_start(const Waveform& wave, Edge edge, double threshold_time, double vdd, const std::string& what);

struct ArcTiming {
  double delay = 0;    // output threshold crossing less input threshold crossing
  double slew = 0;     // output transition between the slew thresholds, divided by the derate
  double input_time = 0;
  double input_start = 0;  // where the input edge leaves its rail
};

// The n-th input edge of the given direction and the output edge that follows it. The output is
// searched from the start of the input ramp, so an output that crosses before the input's own
// threshold gives a negative delay instead of the next edge.
ArcTiming arc_timing(const Waveform& input, Edge input_edge, int input_occurrence, const Waveform& output,
                     Edge output_edge, double vdd, const Thresholds& thresholds, const std::string& what);

// Integral of the waveform between t0 and t1 by trapezoids, with its values at the ends interpolated
double integral(const Waveform& wave, double t0, double t1);

// Input capacitance by charge over swing: the integral of the current that the pin's source delivers
// between t0 and t1 (trapezoids), divided by the swing.
double charge_capacitance(const Waveform& current, double t0, double t1, double swing);

// Mean of u / |i| over u from `high` down to `low`, where u = |v - reference| and i is the current
// at the same time points: the effective resistance of a device whose drain is swept through that
// range. A sweep that does not cover the range exactly once throws dd::Error with `what`.
double average_resistance(const Waveform& voltage, const Waveform& current, double reference, double low, double high,
                          const std::string& what);

// Integral over time of u = |v - reference| from where u is first at or below `high` to where it
// then falls through `low`
double voltage_integral(const Waveform& voltage, double reference, double low, double high, const std::string& what);

}  // namespace dd::measure
