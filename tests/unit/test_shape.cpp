#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <sstream>
#include <unistd.h>

#include "cell/config.h"
#include "common/error.h"
#include "measure/waveform.h"
#include "primitive/shape.h"
#include "report/pending.h"
#include "spice/deck.h"
#include "spice/sweep.h"
#include "helpers.h"
#include "spice_fixture.h"

using namespace dd;
using measure::Edge;
namespace fs = std::filesystem;

namespace {

const cell::CornerConfig& corner() {
  static const cell::CornerConfig tt = cell::read_corners("config/corners.toml").at("tt");
  return tt;
}

const primitive::DriverShape& committed_shape() {
  static const primitive::DriverShape shape = primitive::read_driver_shape("decks/driver_shape.csv");
  return shape;
}

const primitive::ShapeEdge& edge_of(Edge direction) {
  return direction == Edge::rise ? committed_shape().rise : committed_shape().fall;
}

// PWL TEXT
struct PwlPoint {
  double time = 0;
  double volts = 0;
};

// Evaluates the times {tstart+tr*D} and levels {vdd*L} or {vdd*(1-L)} of shape_pwl()'s text
std::vector<PwlPoint> evaluate_pwl(const std::string& text, double tstart, double tr, double vdd) {
  auto value = [&](const std::string& token, bool time) {
    if (token == "0") return 0.0;
    std::string head = time ? "{tstart+tr*" : "{vdd*";
    if (token.rfind(head, 0) != 0 || token.back() != '}') {
      ADD_FAILURE() << "unexpected PWL token " << token;
      return std::nan("");
    }
    std::string inside = token.substr(head.size(), token.size() - head.size() - 1);
    if (time) return tstart + tr * std::stod(inside);
    if (inside.rfind("(1-", 0) == 0) return vdd * (1 - std::stod(inside.substr(3, inside.size() - 4)));
    return vdd * std::stod(inside);
  };
  std::istringstream words(text);
  std::vector<PwlPoint> points;
  std::string time, volts;
  while (words >> time >> volts) points.push_back({value(time, true), value(volts, false)});
  return points;
}

double time_at(const std::vector<PwlPoint>& points, double volts) {
  for (const auto& point : points)
    if (std::fabs(point.volts - volts) < 1e-12) return point.time;
  ADD_FAILURE() << "no PWL point at " << volts << " V";
  return std::nan("");
}

// Normalised time of a PWL point in whole millionths, as printed
long long printed_millionths(const std::string& text, const std::string& level_token) {
  size_t at = text.find(" " + level_token);
  if (at == std::string::npos) {
    ADD_FAILURE() << level_token << " is not in the PWL text";
    return 0;
  }
  size_t open = text.rfind("{tstart+tr*", at);
  std::string digits = text.substr(open + 11, at - 1 - open - 11);
  size_t dot = digits.find('.');
  EXPECT_EQ(digits.size() - dot, 7u) << digits;
  return std::stoll(digits.substr(0, dot)) * 1000000 + std::stoll(digits.substr(dot + 1));
}

// DECKS
spice::Point shaped_point(Edge direction, double transition, double load) {
  const primitive::ShapeEdge& edge = edge_of(direction);
  spice::Point point;
  point.deck = "tests/cases/shape/shaped_inverter.sp";
  point.fixed = {{"CORNER", corner().section},
                 {"TEMPERATURE", spice::format_number(corner().temperature)},
                 {"SUBCKT", test::subckt_text("sg13g2_inv_1")},
                 {"PWL", primitive::shape_pwl(edge, direction)},
                 {"LENGTH", spice::format_number(primitive::shape_length(edge))}};
  point.parameters = {{"VDD", corner().vdd}, {"TR", transition}, {"CL", load}};
  point.label = std::string("shaped ") + measure::edge_name(direction) + " input";
  return point;
}

spice::Point driven_point(double input_transition, double load, double extra_load) {
  spice::Point point;
  point.deck = "tests/cases/shape/driven_inverter.sp";
  point.fixed = {{"CORNER", corner().section},
                 {"TEMPERATURE", spice::format_number(corner().temperature)},
                 {"SUBCKT", test::subckt_text("sg13g2_inv_1")}};
  point.parameters = {{"VDD", corner().vdd}, {"TR", input_transition}, {"CL", load}, {"CX", extra_load}};
  point.label = "real driver";
  return point;
}

struct Waves {
  measure::Waveform input, output;
};

Waves run_loaded() {
  auto& session = test::session();
  session.run();
  auto vectors = session.vectors({"time", "v(a)", "v(y)"});
  session.destroy_plots();
  return {{vectors.at("time"), vectors.at("v(a)")}, {vectors.at("time"), vectors.at("v(y)")}};
}

// 20 % to 80 % time of the first edge of the given direction
double span_20_80(const measure::Waveform& wave, Edge edge, double vdd, const std::string& what) {
  double first = measure::crossing(wave, (edge == Edge::rise ? 0.2 : 0.8) * vdd, edge, 0, 1, what);
  return measure::crossing(wave, (edge == Edge::rise ? 0.8 : 0.2) * vdd, edge, first, 1, what) - first;
}

double inverter_delay(const Waves& run, Edge input_edge, const std::string& what) {
  return measure::arc_timing(run.input, input_edge, 1, run.output, measure::opposite(input_edge), corner().vdd,
                             measure::Thresholds{}, what)
      .delay;
}

}  // namespace

// SHAPE FILE
TEST(Shape, CommittedFileHoldsBothEdges) {
  for (Edge direction : {Edge::rise, Edge::fall}) {
    const primitive::ShapeEdge& edge = edge_of(direction);
    EXPECT_EQ(edge.time.size(), primitive::shape_levels().size());
    EXPECT_EQ(edge.level.front(), 0);
    EXPECT_EQ(edge.level.back(), 1);
    EXPECT_LT(edge.time.front(), 0);
    EXPECT_GT(edge.time.back(), 1);
    std::printf("%s edge: %zu points, first point %.6f and last point %.6f from its 20 %% point, length %.6f\n",
                measure::edge_name(direction), edge.time.size(), edge.time.front(), edge.time.back(),
                primitive::shape_length(edge));
  }
}

TEST(Shape, ReaderRefusesBrokenFiles) {
  std::string message = test::error_of([] { primitive::read_driver_shape("tests/cases/shape/missing.csv"); });
  EXPECT_TRUE(test::contains(message, "cannot read tests/cases/shape/missing.csv")) << message;

  message = test::error_of([] { primitive::read_driver_shape("tests/cases/shape/garbled.csv"); });
  EXPECT_TRUE(test::contains(message, "tests/cases/shape/garbled.csv, line 8")) << message;
  EXPECT_TRUE(test::contains(message, "rise,-0.271217,0.1,0.4")) << message;

  message = test::error_of([] { primitive::read_driver_shape("tests/cases/shape/not_rising.csv"); });
  EXPECT_TRUE(test::contains(message, "tests/cases/shape/not_rising.csv, line 39: the fall edge")) << message;
  EXPECT_TRUE(test::contains(message, "has level 0.45 where drivedelay shape writes level 0.4")) << message;

  message = test::error_of([] { primitive::read_driver_shape("tests/cases/shape/no_exact_points.csv"); });
  EXPECT_TRUE(test::contains(message, "tests/cases/shape/no_exact_points.csv, line 35: the fall edge")) << message;
  EXPECT_TRUE(test::contains(message, "has level 0.25 where drivedelay shape writes level 0.2")) << message;
}

namespace {

// Reads the committed file after `edit` has changed its lines (line 1 at index 0), in a folder of its own
std::string edited_shape_error(const std::string& name, const std::function<void(std::vector<std::string>&)>& edit) {
  std::vector<std::string> lines;
  std::istringstream text(test::read_text("decks/driver_shape.csv"));
  for (std::string line; std::getline(text, line);) lines.push_back(line);
  edit(lines);
  fs::path folder = fs::temp_directory_path() / ("dd_shape_" + std::to_string(getpid()));
  fs::create_directories(folder);
  fs::path file = folder / (name + ".csv");
  std::ofstream out(file);
  for (const auto& line : lines) out << line << "\n";
  out.close();
  try {
    primitive::read_driver_shape(file);
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_TRUE(test::contains(message, file.string() + ", line ")) << message;
    return message;
  }
  return "";
}

// Line index of an edge's row at a level, as the committed file holds them
size_t row_of(const std::vector<std::string>& lines, const std::string& edge, const std::string& level) {
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].rfind(edge + ",", 0) == 0 && lines[i].substr(lines[i].rfind(',') + 1) == level) return i;
  ADD_FAILURE() << "no " << edge << " row at level " << level;
  return 0;
}

void set_time(std::vector<std::string>& lines, const std::string& edge, const std::string& level, const std::string& time) {
  lines[row_of(lines, edge, level)] = edge + "," + time + "," + level;
}

}  // namespace

TEST(Shape, ReaderRefusesADamagedCommittedFile) {
  EXPECT_EQ(edited_shape_error("unchanged", [](auto&) {}), "");

  // LEVELS
  std::string message = edited_shape_error("missing-level", [](auto& lines) {
    lines.erase(lines.begin() + static_cast<long>(row_of(lines, "rise", "0.5")));
  });
  EXPECT_TRUE(test::contains(message, ", line 15: the rise edge has level 0.55 where drivedelay shape writes level 0.5"))
      << message;

  message = edited_shape_error("cut-fall", [](auto& lines) { lines.resize(lines.size() - 3); });
  EXPECT_TRUE(test::contains(message, ", line 49: the fall edge ends at level 0.95, after 22 of the 25 levels"))
      << message;

  message = edited_shape_error("cut-rise", [](auto& lines) {
    size_t last = row_of(lines, "rise", "1");
    lines.erase(lines.begin() + static_cast<long>(last) - 2, lines.begin() + static_cast<long>(last) + 1);
  });
  EXPECT_TRUE(test::contains(message, ", line 24: the rise edge ends at level 0.95, after 22 of the 25 levels"))
      << message;

  message = edited_shape_error("fall-first", [](auto& lines) {
    std::rotate(lines.begin() + 2, lines.begin() + 2 + 25, lines.end());
  });
  EXPECT_TRUE(test::contains(message, ", line 28: a rise row follows the fall edge")) << message;

  // SPAN
  message = edited_shape_error("end-1e12", [](auto& lines) { set_time(lines, "rise", "1", "1000000000000.000000"); });
  EXPECT_TRUE(test::contains(message, ", line 27: the rise edge has its last point at time 1e+12, outside 1.160242 to "
                                      "4.821928"))
      << message;

  message = edited_shape_error("start-far-before", [](auto& lines) { set_time(lines, "fall", "0", "-1000.000000"); });
  EXPECT_TRUE(test::contains(message, ", line 28: the fall edge has its first point at time -1000, outside -3.821928 "
                                      "to -0.160242"))
      << message;

  // COMMENT LINE
  message = edited_shape_error("other-load", [](auto& lines) {
    size_t at = lines[0].find("load_ff 3.9,");
    ASSERT_NE(at, std::string::npos);
    lines[0].replace(at, 12, "load_ff 5,");
  });
  EXPECT_TRUE(test::contains(message, ", line 1: the file was made with other settings than [shape] of "
                                      "config/primitives.toml and its corner in config/corners.toml (load_ff 5 "
                                      "against 3.9); run drivedelay shape"))
      << message;

  message = edited_shape_error("other-corner", [](auto& lines) {
    size_t at = lines[0].find("(mos_tt, 1.2 V, 25 C)");
    ASSERT_NE(at, std::string::npos);
    lines[0].replace(at, 21, "(mos_ff, 1.32 V, -40 C)");
  });
  EXPECT_TRUE(test::contains(message, "(section mos_ff against mos_tt, vdd 1.32 against 1.2, temperature -40 against 25)"))
      << message;

  message = edited_shape_error("other-text", [](auto& lines) { lines[0] += " Edited."; });
  EXPECT_TRUE(test::contains(message, ", line 1: the comment line differs from the one that drivedelay shape writes"))
      << message;

  message = edited_shape_error("empty", [](auto& lines) { lines.clear(); });
  EXPECT_TRUE(test::contains(message, ", line 1: the file is empty")) << message;

  message = edited_shape_error("no-comment", [](auto& lines) { lines.erase(lines.begin()); });
  EXPECT_TRUE(test::contains(message, ", line 1: 'edge,time,level' is not the comment line of drivedelay shape"))
      << message;
}

// Each bound holds a point on it and refuses one a millionth past it. The rows between the moved point
// and the 20 % or 80 % point are squeezed in beside it so that the times still rise.
TEST(Shape, SpanBoundsHoldTheirEdges) {
  using primitive::shape_first_earliest, primitive::shape_first_latest, primitive::shape_last_earliest,
      primitive::shape_last_latest;
  auto first_at = [](const std::string& time, bool squeeze) {
    return [=](std::vector<std::string>& lines) {
      set_time(lines, "rise", "0", time);
      if (!squeeze) return;
      const char* levels[] = {"0.01", "0.025", "0.05", "0.1", "0.15"};
      for (int k = 0; k < 5; ++k) set_time(lines, "rise", levels[k], "-0.1" + std::to_string(5 - k) + "0000");
    };
  };
  auto last_at = [](const std::string& time, bool squeeze) {
    return [=](std::vector<std::string>& lines) {
      set_time(lines, "fall", "1", time);
      if (!squeeze) return;
      const char* levels[] = {"0.85", "0.9", "0.95", "0.975", "0.99"};
      for (int k = 0; k < 5; ++k) set_time(lines, "fall", levels[k], "1.1" + std::to_string(k + 1) + "0000");
    };
  };
  char text[32];
  auto six = [&](double value) {
    std::snprintf(text, sizeof text, "%.6f", value);
    return std::string(text);
  };
  EXPECT_EQ(edited_shape_error("first-earliest", first_at(six(shape_first_earliest), false)), "");
  EXPECT_TRUE(test::contains(edited_shape_error("past-first-earliest", first_at(six(shape_first_earliest - 1e-6), false)),
                             "first point at time -3.82193"));
  EXPECT_EQ(edited_shape_error("first-latest", first_at(six(shape_first_latest), true)), "");
  EXPECT_TRUE(test::contains(edited_shape_error("past-first-latest", first_at(six(shape_first_latest + 1e-6), true)),
                             "first point at time -0.160241"));
  EXPECT_EQ(edited_shape_error("last-earliest", last_at(six(shape_last_earliest), true)), "");
  EXPECT_TRUE(test::contains(edited_shape_error("past-last-earliest", last_at(six(shape_last_earliest - 1e-6), true)),
                             "last point at time 1.16024"));
  EXPECT_EQ(edited_shape_error("last-latest", last_at(six(shape_last_latest), false)), "");
  EXPECT_TRUE(test::contains(edited_shape_error("past-last-latest", last_at(six(shape_last_latest + 1e-6), false)),
                             "last point at time 4.82193"));
}

TEST(Shape, EdgeShapeCutsTheMillerBump) {
  // Share of the swing: a 2 % bump past the rail up to t = 1, then a straight edge from 1 to 2
  measure::Waveform share;
  for (int k = 0; k <= 3000; ++k) {
    double t = k * 1e-3;
    share.time.push_back(t);
    share.value.push_back(t < 1 ? -0.02 * std::sin(M_PI * t) : std::min(t - 1, 1.0));
  }
  for (Edge direction : {Edge::rise, Edge::fall}) {
    measure::Waveform volts = share;
    for (double& v : volts.value) v = direction == Edge::rise ? 1.2 * v : 1.2 * (1 - v);
    primitive::ShapeEdge edge = primitive::edge_shape(volts, direction, 1.2, "straight edge");
    std::vector<double> levels = primitive::shape_levels();
    ASSERT_EQ(edge.time.size(), levels.size());
    EXPECT_EQ(edge.level.front(), 0);
    EXPECT_EQ(edge.level.back(), 1);
    EXPECT_NEAR(edge.time.front(), (0.001 - 0.2) / 0.6, 1e-6);
    EXPECT_NEAR(edge.time.back(), (0.999 - 0.2) / 0.6, 1e-6);
    for (size_t i = 1; i + 1 < levels.size(); ++i) {
      EXPECT_EQ(edge.level[i], levels[i]);
      EXPECT_NEAR(edge.time[i], (levels[i] - 0.2) / 0.6, 1e-6) << levels[i];
    }
  }
}

// SCALED SPAN
TEST(Shape, ScaledSpanOfThePwlTextIsTheTransition) {
  for (Edge direction : {Edge::rise, Edge::fall}) {
    std::string text = primitive::shape_pwl(edge_of(direction), direction);
    bool rise = direction == Edge::rise;
    std::string opening = rise ? "0 {vdd*0} {tstart+tr*0.000000} {vdd*0} "
                               : "0 {vdd*(1-0)} {tstart+tr*0.000000} {vdd*(1-0)} ";
    EXPECT_EQ(text.rfind(opening, 0), 0u) << text.substr(0, 80);
    EXPECT_EQ(printed_millionths(text, rise ? "{vdd*0.8}" : "{vdd*(1-0.8)}") -
                  printed_millionths(text, rise ? "{vdd*0.2}" : "{vdd*(1-0.2)}"),
              1000000);

    for (double tr : {37e-12, 211e-12}) {
      auto points = evaluate_pwl(text, 0.1e-9, tr, 1.2);
      ASSERT_EQ(points.size(), edge_of(direction).time.size() + 1);
      double span = rise ? time_at(points, 0.8 * 1.2) - time_at(points, 0.2 * 1.2)
                         : time_at(points, 1.2 * (1 - 0.8)) - time_at(points, 1.2 * (1 - 0.2));
      EXPECT_NEAR(span, tr, 1e-12 * tr) << measure::edge_name(direction);
      EXPECT_NEAR(points.back().time - points[1].time, tr * primitive::shape_length(edge_of(direction)), 1e-12 * tr);
    }
  }
}

TEST(Shape, ScaledSpanOfASimulatedSourceIsTheTransition) {
  for (Edge direction : {Edge::rise, Edge::fall}) {
    auto& session = test::session();
    session.load(spice::render_point(shaped_point(direction, 37e-12, 2e-15)));
    for (double tr : {37e-12, 211e-12}) {
      session.alter_param("tr", tr);
      session.reset();
      Waves run = run_loaded();
      double span = span_20_80(run.input, direction, corner().vdd, "shaped source");
      EXPECT_NEAR(span, tr, 1e-6 * tr) << measure::edge_name(direction) << " at " << tr;
    }
  }
}

// AGAINST A REAL DRIVER
// The real driver is the same inverter on a straight ramp, either the 78 ps ramp of the shape's own chain
// or a ramp as fast as the point's transition, with extra load until its output transition is the
// point's. A comparison over 1 % is a listed miss: it needs a row of signoff/pending that gives its
// gap to 0.1 %, and a row for a comparison that meets 1 % is stale and fails.
TEST(Shape, InverterDelayMatchesARealDriver) {
  auto& session = test::session();
  double chain_input = primitive::read_shape_settings("config/primitives.toml").input_transition;
  auto pending = report::read_pending("signoff/pending");
  struct Case {
    double transition, load, driver_input;  // driver_input 0: a ramp as fast as the point's transition
  };
  // The last case is where a review found the shape 9.1 % off with a real driver on a 100 ps ramp.
  const Case cases[] = {{40e-12, 2e-15, chain_input}, {150e-12, 10e-15, chain_input}, {40e-12, 2e-15, 0},
                        {150e-12, 10e-15, 0}, {43e-12, 5e-15, 100e-12}};

  for (const Case& c : cases)
  for (Edge direction : {Edge::rise, Edge::fall}) {
    std::string edge_name = measure::edge_name(direction);
    {
      double input_transition = c.driver_input > 0 ? c.driver_input : c.transition;
      char where[96], key[96];
      std::snprintf(where, sizeof where, "%s input, %.0f ps, %.0f fF, driver on a %.0f ps ramp", edge_name.c_str(),
                    c.transition * 1e12, c.load * 1e15, input_transition * 1e12);
      std::snprintf(key, sizeof key, "case:driver-shape/%s/%.0fps/driver-ramp-%.0fps", edge_name.c_str(),
                    c.transition * 1e12, input_transition * 1e12);

      // shaped source
      session.load(spice::render_point(shaped_point(direction, c.transition, c.load)));
      Waves shaped = run_loaded();
      double shaped_delay = inverter_delay(shaped, direction, where);

      // straight ramp of the same transition, printed beside the shape
      spice::Point ramp = shaped_point(direction, c.transition, c.load);
      std::string from = direction == Edge::rise ? "0" : "{vdd}", to = direction == Edge::rise ? "{vdd}" : "0";
      ramp.fixed["PWL"] = "0 " + from + " {tstart} " + from + " {tstart+tr/0.6} " + to;
      ramp.fixed["LENGTH"] = spice::format_number(1 / 0.6);
      session.load(spice::render_point(ramp));
      double ramp_delay = inverter_delay(run_loaded(), direction, where);

      // Regula falsi on the extra load, halving the kept end's value when one end stays (Illinois),
      // since the driver's transition grows smoothly and nearly linearly with its load
      session.load(spice::render_point(driven_point(input_transition, c.load, 0)));
      auto transition_at = [&](double extra_load, Waves* run) {
        session.alter_param("cx", extra_load);
        session.reset();
        *run = run_loaded();
        return span_20_80(run->input, direction, corner().vdd, where) - c.transition;
      };
      Waves real;
      double low = 0, high = 5e-15;
      double f_low = transition_at(low, &real);
      ASSERT_LT(f_low, 0) << where << ": the real driver is slower than the shape without extra load";
      double f_high = transition_at(high, &real);
      while (f_high < 0 && high < 1e-12) {
        low = high;
        f_low = f_high;
        high *= 2;
        f_high = transition_at(high, &real);
      }
      ASSERT_GE(f_high, 0) << where << ": no extra load up to 1 pF slows the real driver enough";
      double extra = high, gap = f_high;
      int side = 0;
      for (int round = 0; round < 40 && std::fabs(gap) > 2e-4 * c.transition; ++round) {
        extra = (low * f_high - high * f_low) / (f_high - f_low);
        gap = transition_at(extra, &real);
        if (gap < 0) {
          low = extra;
          f_low = gap;
          if (side == -1) f_high /= 2;
          side = -1;
        } else {
          high = extra;
          f_high = gap;
          if (side == 1) f_low /= 2;
          side = 1;
        }
      }
      EXPECT_LE(std::fabs(gap), 0.002 * c.transition) << where << ": the real driver's transition is not met";
      double real_delay = inverter_delay(real, direction, where);

      double delay_gap = (shaped_delay - real_delay) / real_delay;
      std::printf("%s: shaped source %.4f ps, real driver %.4f ps (extra load %.4f fF, transition off by %.4f %%), "
                  "gap %+.3f %%; a straight ramp gives %.4f ps, %+.3f %%\n",
                  where, shaped_delay * 1e12, real_delay * 1e12, extra * 1e15, 100 * gap / c.transition,
                  100 * delay_gap, ramp_delay * 1e12, 100 * (ramp_delay - real_delay) / real_delay);
      test::expect_listed_miss(pending, key, delay_gap, 0.01, where);
    }
  }
}

// GENERATED FILE
TEST(Shape, CommittedFileMatchesAFreshRun) {
  primitive::ShapeGeneration fresh = primitive::generate_driver_shape(test::session(), Kit::from_environment());
  std::string committed = test::read_text("decks/driver_shape.csv");
  EXPECT_EQ(committed.substr(0, committed.find('\n')), "#" + fresh.origin);

  for (Edge direction : {Edge::rise, Edge::fall}) {
    const primitive::ShapeEdge& kept = edge_of(direction);
    const primitive::ShapeEdge& run = direction == Edge::rise ? fresh.shape.rise : fresh.shape.fall;
    ASSERT_EQ(kept.time.size(), run.time.size());
    for (size_t i = 0; i < run.time.size(); ++i) {
      EXPECT_EQ(kept.level[i], run.level[i]);
      EXPECT_NEAR(kept.time[i], run.time[i], 2e-6) << measure::edge_name(direction) << " point " << i;
    }
  }
}
