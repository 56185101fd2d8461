#include <gtest/gtest.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

#include "common/error.h"
#include "common/files.h"
#include "helpers.h"
#include "primitive/devices.h"
#include "report/pending.h"
#include "spice/deck.h"
#include "spice/sweep.h"
#include "spice_fixture.h"

using namespace dd;
namespace fs = std::filesystem;
using primitive::DeviceFigures;
using primitive::Polarity;

namespace {

const double pi = 3.14159265358979323846;


const primitive::BenchSetup& setup() {
  static const primitive::BenchSetup instance = primitive::bench_setup("config", "tt");
  return instance;
}

// Both kit models, measured once for every test of the process
const primitive::DeviceBench& measured() {
  static const primitive::DeviceBench bench = [] {
    primitive::DeviceBench result = primitive::run_device_bench(setup(), test::sweep_options(2, "devices-bench"));
    for (const auto* figures : {&result.nmos, &result.pmos})
      std::printf("%s: gate %.4f full, %.4f half, fan-out %.4f rise, %.4f fall fF/um, drain %.4f fF/um + %.5f fF, "
                  "source %.4f fF/um + %.5f fF, %.4f kohm um\n",
                  figures->model.c_str(), figures->gate_full * 1e9, figures->gate_half * 1e9,
                  figures->fanout_rise * 1e9, figures->fanout_fall * 1e9, figures->drain_per_width * 1e9,
                  figures->drain_constant * 1e15, figures->source_per_width * 1e9, figures->source_constant * 1e15,
                  figures->resistance * 1e3);
    return result;
  }();
  return bench;
}

struct Figure {
  const char* name;
  double DeviceFigures::*value;
};

const std::vector<Figure> capacitances{
    {"gate_full", &DeviceFigures::gate_full},
    {"gate_half", &DeviceFigures::gate_half},
    {"fanout_rise", &DeviceFigures::fanout_rise},
    {"fanout_fall", &DeviceFigures::fanout_fall},
    {"drain_per_width", &DeviceFigures::drain_per_width},
    {"drain_constant", &DeviceFigures::drain_constant},
    {"source_per_width", &DeviceFigures::source_per_width},
    {"source_constant", &DeviceFigures::source_constant},
};

// The values of a template's placeholders, taken from a bench point so that both decks size the device alike
std::map<std::string, std::string> values_from(const spice::DeckTemplate& deck, const spice::Point& point,
                                               const std::map<std::string, std::string>& extra) {
  std::map<std::string, std::string> values = extra;
  for (const auto& name : deck.placeholders()) {
    if (values.count(name)) continue;
    auto parameter = point.parameters.find(name);
    values[name] = parameter != point.parameters.end() ? spice::format_number(parameter->second) : point.fixed.at(name);
  }
  return values;
}

// Charge over swing by small-signal capacitance: the terminal's AC capacitance at evenly spaced DC
// biases from the terminal's starting rail over `share` of the swing, integrated by Simpson's rule and
// divided by the span
double small_signal_capacitance(const spice::Point& point, double share) {
  const double frequency = 1e6;
  const int biases = share < 1 ? 13 : 25;
  auto deck = spice::DeckTemplate::from_file("tests/cases/devices/ac.sp");
  auto& session = test::session();
  session.load(deck.render(values_from(deck, point, {{"FREQUENCY", spice::format_number(frequency)}})));

  double start = std::stod(point.fixed.at("START"));
  double vdd = std::stod(point.fixed.at("VDD"));
  double span = share * vdd;
  double step = (start == 0 ? span : -span) / (biases - 1);
  double sum = 0;
  for (int k = 0; k < biases; ++k) {
    session.command("alter vx dc=" + spice::format_number(start + k * step));
    session.run();
    session.command("let imaginary = imag(i(vx))");
    double capacitance = -session.vectors({"imaginary"}).at("imaginary").at(0) / (2 * pi * frequency);
    session.destroy_plots();
    double weight = k == 0 || k == biases - 1 ? 1 : (k % 2 ? 4 : 2);
    sum += weight * capacitance;
  }
  return sum * std::fabs(step) / 3 / span;
}

// The same figures as device_figures() gives, from small-signal capacitance
DeviceFigures small_signal_figures(const std::string& model, Polarity polarity) {
  const auto& settings = setup().settings;
  auto points = primitive::device_points(setup(), model, polarity);
  DeviceFigures figures;
  figures.model = model;
  figures.gate_full = small_signal_capacitance(points[0], 1) / settings.width;
  figures.gate_half = small_signal_capacitance(points[0], 0.5) / settings.width;
  figures.fanout_rise = small_signal_capacitance(points[1], 0.5) / settings.width;
  figures.fanout_fall = small_signal_capacitance(points[2], 0.5) / settings.width;
  auto line = [&](size_t first, double* per_width, double* constant) {
    double low = small_signal_capacitance(points[first], 1), high = small_signal_capacitance(points[first + 1], 1);
    *per_width = (high - low) / (settings.widths[1] - settings.widths[0]);
    *constant = low - *per_width * settings.widths[0];
  };
  line(3, &figures.drain_per_width, &figures.drain_constant);
  line(5, &figures.source_per_width, &figures.source_constant);
  return figures;
}

// Effective resistance by the discharge of a large capacitor: (2 / VDD) (1 / C) times the integral of
// the voltage across the device while it falls from VDD to VDD/2, times the width
double discharge_resistance(const std::string& model, Polarity polarity) {
  const double capacitance = 1e-12;
  spice::Point point = primitive::device_points(setup(), model, polarity).back();
  auto deck = spice::DeckTemplate::from_file("tests/cases/devices/discharge.sp");
  auto& session = test::session();
  session.load(deck.render(values_from(deck, point, {{"CAPACITANCE", spice::format_number(capacitance)}})));
  session.run();

  double vdd = setup().corner.vdd;
  nlohmann::json request = {{"vdd", vdd},
                            {"measures",
                             {{{"name", "discharge"}, {"kind", "integral"}, {"input", "x"},
                               {"reference", polarity == Polarity::n ? 0.0 : vdd}, {"from", vdd}, {"to", vdd / 2}}}}};
  auto vectors = session.vectors(spice::requested_vectors(request));
  session.destroy_plots();
  double integral = spice::measure_run(request, vectors, model + " discharge").at("discharge.integral");
  return 2 / vdd / capacitance * integral * setup().settings.width;
}

// The charge that a straight ramp delivers into sg13g2_inv_1's input up to the input's 50 % crossing,
// over half the swing, with a second sg13g2_inv_1 on the output. A held output stays at its starting
// rail as the bench's drain does.
double in_place_load(const std::string& edge, double transition, bool held) {
  double vdd = setup().corner.vdd;
  auto deck = spice::DeckTemplate::from_file("tests/cases/devices/fanout_inverter.sp");
  auto& session = test::session();
  session.load(deck.render({{"CORNER", setup().corner.section},
                            {"TEMPERATURE", spice::format_number(setup().corner.temperature)},
                            {"SUBCKT", test::subckt_text("sg13g2_inv_1")},
                            {"VDD", spice::format_number(vdd)},
                            {"TR", spice::format_number(transition)},
                            {"START", spice::format_number(edge == "rise" ? 0 : vdd)},
                            {"HOLD", held ? "VHOLD y 0 {far}" : ""}}));
  session.run();

  nlohmann::json request = {{"vdd", vdd},
                            {"measures",
                             {{{"name", "load"}, {"kind", "charge_to"}, {"current", "i(vin)"}, {"input", "v(a)"},
                               {"input_edge", edge}, {"occurrence", 1}, {"share", 0.5}}}}};
  auto vectors = session.vectors(spice::requested_vectors(request));
  session.destroy_plots();
  return spice::measure_run(request, vectors, "sg13g2_inv_1 in place, " + edge + " input").at("load.capacitance");
}

void expect_near_share(double value, double expected, double share, const std::string& what) {
  double gap = (value - expected) / expected;
  std::printf("%s: %.6g against %.6g, gap %.3f %%\n", what.c_str(), value, expected, 100 * gap);
  EXPECT_LE(std::fabs(gap), share) << what << ": " << value << " against " << expected;
}

// What plain ngspice -b prints for a rendered deck, in a folder with the kit's .spiceinit and one thread.
// Batch mode runs a deck without .print or .meas lines only when it writes a rawfile.
std::string run_plain(const std::string& text, const fs::path& folder, int* status) {
  fs::create_directories(folder);
  fs::copy_file(Kit::from_environment().spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
  std::ofstream(folder / ".spiceinit", std::ios::app) << "set num_threads=1\n";
  std::ofstream(folder / "deck.sp") << text;
  return test::run_command("cd '" + folder.string() + "' && PDK=ihp-sg13g2 ngspice -b -r deck.raw deck.sp", status);
}

}  // namespace

// SETTINGS AND FILE

TEST(Devices, SettingsAreReadStrictly) {
  primitive::DeviceSettings settings = primitive::read_device_settings("config/primitives.toml");
  ASSERT_EQ(settings.widths.size(), 2u);
  EXPECT_DOUBLE_EQ(settings.widths[0], 0.5e-6);
  EXPECT_DOUBLE_EQ(settings.widths[1], 2e-6);
  EXPECT_DOUBLE_EQ(settings.width, 1e-6);
  EXPECT_DOUBLE_EQ(settings.edge, 100e-12);
  EXPECT_DOUBLE_EQ(settings.max_step, 1e-12);
  EXPECT_DOUBLE_EQ(settings.sweep, 10e-9);

  std::string message = test::error_of([] { primitive::read_device_settings("tests/cases/devices/unknown_key.toml"); });
  EXPECT_TRUE(test::contains(message, "unknown_key.toml: [devices]: unknown key 'edge_time_ps'")) << message;
  message = test::error_of([] { primitive::read_device_settings("tests/cases/devices/narrow_width.toml"); });
  EXPECT_TRUE(test::contains(message, "narrow_width.toml: [devices] widths_um is 0.1")) << message;
}

TEST(Devices, SetupTakesTheKitRule) {
  EXPECT_NEAR(setup().rule.length, 130e-9, 1e-15);
  EXPECT_NEAR(setup().rule.diffusion, 0.34e-6, 1e-12);
  EXPECT_EQ(setup().corner.section, "mos_tt");
  std::string message = test::error_of([] { primitive::bench_setup("config", "nokit_corner"); });
  EXPECT_TRUE(test::contains(message, "nokit_corner")) << message;
}

TEST(Devices, BenchFileRoundTrip) {
  primitive::DeviceBench bench;
  bench.corner = "tt";
  bench.nmos = {"sg13_lv_nmos", 1.7e-9, 1.4e-9, 1.2e-9, 1.9e-9, 0.9e-9, 1.7e-17, 0.8e-9, 1.6e-17, 2.4e-3};
  bench.pmos = {"sg13_lv_pmos", 1.4e-9, 1.2e-9, 1.6e-9, 1.1e-9, 0.7e-9, 1.5e-17, 0.6e-9, 1.4e-17, 4.6e-3};
  fs::path file = fs::absolute("build/test/devices-file-" + std::to_string(getpid())) / "tt.json";
  fs::remove_all(file.parent_path());
  primitive::write_device_bench(file, bench);
  primitive::DeviceBench back = primitive::read_device_bench(file);
  EXPECT_EQ(back.corner, "tt");
  for (auto [written, read] : {std::pair{&bench.nmos, &back.nmos}, std::pair{&bench.pmos, &back.pmos}}) {
    EXPECT_EQ(read->model, written->model);
    EXPECT_EQ(read->gate_full, written->gate_full);
    EXPECT_EQ(read->gate_half, written->gate_half);
    EXPECT_EQ(read->fanout_rise, written->fanout_rise);
    EXPECT_EQ(read->fanout_fall, written->fanout_fall);
    EXPECT_EQ(read->drain_per_width, written->drain_per_width);
    EXPECT_EQ(read->drain_constant, written->drain_constant);
    EXPECT_EQ(read->source_per_width, written->source_per_width);
    EXPECT_EQ(read->source_constant, written->source_constant);
    EXPECT_EQ(read->resistance, written->resistance);
  }

  bench.pmos.resistance = 0;
  std::string message = test::error_of([&] { primitive::write_device_bench(file, bench); });
  EXPECT_TRUE(test::contains(message, file.string() + ": sg13_lv_pmos resistance is 0")) << message;
}

TEST(Devices, MissingOrGarbledBenchFileFailsToRead) {
  for (const char* name :
       {"nokit.json", "garbled.json", "missing_key.json", "missing_fanout.json", "negative_figure.json"}) {
    fs::path file = fs::path("tests/cases/devices") / name;
    std::string message = test::error_of([&] { primitive::read_device_bench(file); });
    EXPECT_TRUE(test::contains(message, file.string())) << message;
  }
  std::string message = test::error_of([] { primitive::read_device_bench("tests/cases/devices/missing_key.json"); });
  EXPECT_TRUE(test::contains(message, "gate_half")) << message;
  message = test::error_of([] { primitive::read_device_bench("tests/cases/devices/missing_fanout.json"); });
  EXPECT_TRUE(test::contains(message, "fanout_fall")) << message;
  message = test::error_of([] { primitive::read_device_bench("tests/cases/devices/negative_figure.json"); });
  EXPECT_TRUE(test::contains(message, "sg13_lv_nmos drain_constant is -1.7e-17")) << message;
}

// BENCHES

TEST(Devices, IdealDeviceComesBackByHand) {
  // the stand-in's capacitors and resistor, per metre of width and in farads
  primitive::BenchSetup ideal = setup();
  ideal.subckt = test::read_text("tests/cases/devices/ideal_device.sp");
  const DeviceFigures expected{"ideal_device", 1.5e-9, 1.5e-9, 1.5e-9, 1.5e-9, 0.8e-9, 0.3e-15, 0.6e-9, 0.2e-15, 5e-3};

  std::vector<spice::Point> points = primitive::device_points(ideal, "ideal_device", Polarity::n);
  for (auto& point : primitive::device_points(ideal, "ideal_device", Polarity::p)) points.push_back(point);
  auto results = spice::run_sweep(points, test::sweep_options(2, "devices-ideal"));
  for (Polarity polarity : {Polarity::n, Polarity::p}) {
    auto first = results.begin() + (polarity == Polarity::n ? 0 : 8);
    DeviceFigures measured = primitive::device_figures(ideal, "ideal_device", {first, first + 8});
    std::string side = polarity == Polarity::n ? "n " : "p ";
    for (const auto& figure : capacitances)
      expect_near_share(measured.*figure.value, expected.*figure.value, 0.005, side + figure.name);
    expect_near_share(measured.resistance, expected.resistance, 0.005, side + "resistance");
  }
}

TEST(Devices, CapacitanceAgainstSmallSignal) {
  const primitive::DeviceBench& bench = measured();
  for (auto [figures, polarity] : {std::pair{&bench.nmos, Polarity::n}, std::pair{&bench.pmos, Polarity::p}}) {
    DeviceFigures small_signal = small_signal_figures(figures->model, polarity);
    for (const auto& figure : capacitances)
      expect_near_share(figures->*figure.value, small_signal.*figure.value, 0.01,
                        figures->model + " " + figure.name + " by charge against small signal");
  }
}

// The bench's fan-out load of sg13g2_inv_1 against the inverter in place, driven by a 50 ps straight
// ramp and loaded by a second sg13g2_inv_1. A gap over 1 % is a listed miss: it needs a row of
// signoff/pending that gives it as %+.1f %%, and a row whose case comes within 1 % fails.
TEST(Devices, FanoutLoadOfAnInverterInPlace) {
  const primitive::DeviceBench& bench = measured();
  auto pending = report::read_pending("signoff/pending");
  const double nmos_width = 0.74e-6, pmos_width = 1.12e-6;  // sg13g2_inv_1

  for (const std::string edge : {"rise", "fall"}) {
    bool rise = edge == "rise";
    double from_bench = nmos_width * (rise ? bench.nmos.fanout_rise : bench.nmos.fanout_fall) +
                        pmos_width * (rise ? bench.pmos.fanout_rise : bench.pmos.fanout_fall);
    double in_place = in_place_load(edge, 50e-12, false);
    double held = in_place_load(edge, 50e-12, true);
    double gap = (from_bench - in_place) / in_place;
    std::printf("sg13g2_inv_1 fan-out load, %s input: bench %.4f fF, in place %.4f fF, gap %+.3f %%; "
                "with its output held at the starting rail the inverter takes %.4f fF\n",
                edge.c_str(), from_bench * 1e15, in_place * 1e15, 100 * gap, held * 1e15);

    test::expect_listed_miss(pending, "case:fanout-load/" + edge, gap, 0.01, edge + " input");
  }
}

TEST(Devices, ResistanceAgainstCapacitorDischarge) {
  const primitive::DeviceBench& bench = measured();
  expect_near_share(bench.nmos.resistance, discharge_resistance("sg13_lv_nmos", Polarity::n), 0.02,
                    "sg13_lv_nmos resistance by drain sweep against discharge");
  expect_near_share(bench.pmos.resistance, discharge_resistance("sg13_lv_pmos", Polarity::p), 0.02,
                    "sg13_lv_pmos resistance by drain sweep against discharge");
}

TEST(Devices, HalfSwingGateBelowFullSwing) {
  for (const auto* figures : {&measured().nmos, &measured().pmos})
    EXPECT_LT(figures->gate_half, figures->gate_full) << figures->model;
}

TEST(Devices, PmosResistancePerWidthExceedsNmos) {
  EXPECT_GT(measured().pmos.resistance, measured().nmos.resistance);
}

TEST(Devices, RefusedDeckNamesTheDeck) {
  spice::Point point = primitive::device_points(setup(), "nokit_nmos", Polarity::n).front();
  std::string message = test::error_of([&] { spice::run_sweep({point}, test::sweep_options(2, "devices-refused")); });
  EXPECT_TRUE(test::contains(message, "device_charge.sp, nokit_nmos gate charge at 1 um")) << message;
  EXPECT_TRUE(test::contains(message, "ngspice refused the deck")) << message;
}

TEST(Devices, RenderedDecksRunInPlainNgspice) {
  auto points = primitive::device_points(setup(), "sg13_lv_pmos", Polarity::p);
  fs::path root = fs::absolute("build/test/devices-plain-" + std::to_string(getpid()));
  for (size_t k : {size_t{0}, size_t{2}, size_t{3}, points.size() - 1}) {
    int status = -1;
    std::string output = run_plain(spice::render_point(points[k]), root / std::to_string(k), &status);
    EXPECT_EQ(status, 0) << points[k].label << "\n" << output;
    EXPECT_TRUE(fs::file_size(root / std::to_string(k) / "deck.raw") > 0) << points[k].label;
    EXPECT_FALSE(test::contains(output, "Error") || test::contains(output, "error:")) << points[k].label << "\n"
                                                                                      << output;
  }
}
