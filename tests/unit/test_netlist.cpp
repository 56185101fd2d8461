#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "helpers.h"
#include "common/error.h"
#include "common/kit.h"
#include "netlist/netlist.h"

using dd::test::contains;
using dd::test::error_of;

namespace {

namespace fs = std::filesystem;
using dd::netlist::Device;
using dd::netlist::Subckt;

const fs::path cases = fs::path(DD_SOURCE_DIR) / "tests/cases/netlist";

// A missing $PDK_ROOT throws here, so kit tests fail rather than skip.
dd::Kit kit() { return dd::Kit::from_environment(); }

const Device* find_device(const Subckt& subckt, const std::string& name) {
  const auto match = std::find_if(subckt.devices.begin(), subckt.devices.end(),
                                  [&](const Device& device) { return device.name == name; });
  return match == subckt.devices.end() ? nullptr : &*match;
}

// KIT CELLS

TEST(NetlistKit, Dfrbp1AgreesAcrossSpiceAndCdl) {
  const auto spice = dd::netlist::read_spice_subckt(kit().stdcell_spice(), "sg13g2_dfrbp_1");
  const auto cdl = dd::netlist::read_cdl_subckt(kit().stdcell_cdl(), "sg13g2_dfrbp_1");
  EXPECT_NO_THROW(dd::netlist::check_agree(spice, cdl));

  EXPECT_EQ(spice.name, "sg13g2_dfrbp_1");
  EXPECT_EQ(spice.devices.size(), 34u);
  EXPECT_EQ(cdl.devices.size(), 34u);
  const std::vector<std::string> ports = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"};
  EXPECT_EQ(spice.ports, ports);
  EXPECT_EQ(cdl.ports, ports);

  for (const auto* subckt : {&spice, &cdl}) {
    const Device* n9 = find_device(*subckt, "N9");
    ASSERT_NE(n9, nullptr);
    EXPECT_EQ(n9->drain, "net4");
    EXPECT_EQ(n9->gate, "clkpos");
    EXPECT_EQ(n9->source, "net5");
    EXPECT_EQ(n9->bulk, "VSS");
    EXPECT_EQ(n9->model, "sg13_lv_nmos");
    EXPECT_NEAR(n9->w, 740e-9, 1e-18);
    EXPECT_NEAR(n9->l, 130e-9, 1e-18);
    EXPECT_EQ(n9->ng, 1);
    EXPECT_EQ(n9->m, 1);
  }

  // header, 34 devices and .ends; the CDL adds its *.PININFO line
  ASSERT_EQ(spice.lines.size(), 36u);
  EXPECT_EQ(spice.lines.front(), ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS");
  EXPECT_EQ(spice.lines.back(), ".ends");
  ASSERT_EQ(cdl.lines.size(), 37u);
  EXPECT_EQ(cdl.lines[1], "*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B");
  EXPECT_EQ(cdl.lines.back(), ".ENDS");
}

TEST(NetlistKit, Dlhq1AgreesAcrossSpiceAndCdl) {
  const auto spice = dd::netlist::read_spice_subckt(kit().stdcell_spice(), "sg13g2_dlhq_1");
  const auto cdl = dd::netlist::read_cdl_subckt(kit().stdcell_cdl(), "sg13g2_dlhq_1");
  EXPECT_NO_THROW(dd::netlist::check_agree(spice, cdl));
  EXPECT_EQ(spice.devices.size(), 18u);
  EXPECT_EQ(cdl.devices.size(), 18u);
}

TEST(NetlistKit, OtherStudyCellsAgree) {
  for (const std::string cell : {"sg13g2_dfrbp_2", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"}) {
    SCOPED_TRACE(cell);
    const auto spice = dd::netlist::read_spice_subckt(kit().stdcell_spice(), cell);
    const auto cdl = dd::netlist::read_cdl_subckt(kit().stdcell_cdl(), cell);
    EXPECT_FALSE(spice.devices.empty());
    EXPECT_NO_THROW(dd::netlist::check_agree(spice, cdl));
  }
}

TEST(NetlistKit, MadeUpCellFailsInEveryReader) {
  const std::string cell = "sg13g2_nocell_1";

  const auto spice = error_of([&] { dd::netlist::read_spice_subckt(kit().stdcell_spice(), cell); });
  EXPECT_TRUE(contains(spice, cell + " is not in the SPICE file")) << spice;
  EXPECT_TRUE(contains(spice, "sg13g2_stdcell.spice")) << spice;

  const auto cdl = error_of([&] { dd::netlist::read_cdl_subckt(kit().stdcell_cdl(), cell); });
  EXPECT_TRUE(contains(cdl, cell + " is not in the CDL file")) << cdl;
  EXPECT_TRUE(contains(cdl, "sg13g2_stdcell.cdl")) << cdl;

  const auto lef = error_of([&] { dd::netlist::lef_area(kit().stdcell_lef(), cell); });
  EXPECT_TRUE(contains(lef, cell + " is not in the LEF file")) << lef;
  EXPECT_TRUE(contains(lef, "sg13g2_stdcell.lef")) << lef;
}

TEST(NetlistKit, DiodeCellIsRefused) {
  const auto message = error_of([&] { dd::netlist::read_cdl_subckt(kit().stdcell_cdl(), "sg13g2_antennanp"); });
  EXPECT_TRUE(contains(message, "not a transistor")) << message;
  EXPECT_TRUE(contains(message, "sg13g2_antennanp")) << message;
}

TEST(NetlistKit, LefArea) {
  EXPECT_NEAR(dd::netlist::lef_area(kit().stdcell_lef(), "sg13g2_dfrbp_1"), 52.6176, 1e-9);  // 13.92 x 3.78
  EXPECT_NEAR(dd::netlist::lef_area(kit().stdcell_lef(), "sg13g2_dlhq_1"), 30.8448, 1e-9);   // 8.16 x 3.78
}

// HAND-WRITTEN CASES

TEST(NetlistCases, IdenticalPairAgrees) {
  const auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv.cdl", "tiny_inv");
  EXPECT_NO_THROW(dd::netlist::check_agree(spice, cdl));

  const std::vector<std::string> ports = {"Y", "A", "VDD", "VSS"};
  EXPECT_EQ(spice.ports, ports);
  ASSERT_EQ(spice.devices.size(), 2u);
  EXPECT_EQ(spice.devices[0].name, "N0");
  EXPECT_NEAR(spice.devices[0].w, 420e-9, 1e-18);
  EXPECT_EQ(spice.devices[0].m, 1);
  EXPECT_EQ(spice.devices[1].name, "p0");
  EXPECT_NEAR(spice.devices[1].w, 1e-6, 1e-18);

  ASSERT_EQ(spice.lines.size(), 7u);
  EXPECT_EQ(spice.lines.front(), ".SUBCKT tiny_inv Y A");
  EXPECT_EQ(spice.lines[1], "+ VDD VSS");
  EXPECT_EQ(spice.lines.back(), ".Ends tiny_inv");
}

TEST(NetlistCases, WidthDiffers) {
  const auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv_width.cdl", "tiny_inv");
  const auto message = error_of([&] { dd::netlist::check_agree(spice, cdl); });
  EXPECT_TRUE(contains(message, "tiny_inv")) << message;
  EXPECT_TRUE(contains(message, "device p0 w: 1u in SPICE, 1.12u in CDL")) << message;
  EXPECT_TRUE(contains(message, "1 place")) << message;
}

TEST(NetlistCases, TerminalSwapped) {
  const auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv_swap.cdl", "tiny_inv");
  const auto message = error_of([&] { dd::netlist::check_agree(spice, cdl); });
  EXPECT_TRUE(contains(message, "device N0 drain: Y in SPICE, A in CDL")) << message;
  EXPECT_TRUE(contains(message, "device N0 gate: A in SPICE, Y in CDL")) << message;
  EXPECT_TRUE(contains(message, "2 places")) << message;
}

TEST(NetlistCases, DeviceMissing) {
  const auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv_missing.cdl", "tiny_inv");

  const auto one_way = error_of([&] { dd::netlist::check_agree(spice, cdl); });
  EXPECT_TRUE(contains(one_way, "device p0 is in SPICE but missing from CDL")) << one_way;

  const auto other_way = error_of([&] { dd::netlist::check_agree(cdl, spice); });
  EXPECT_TRUE(contains(other_way, "device p0 is in CDL but missing from SPICE")) << other_way;
}

TEST(NetlistCases, EveryDisagreementListed) {
  const auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv_all.cdl", "tiny_inv");
  const auto message = error_of([&] { dd::netlist::check_agree(spice, cdl); });
  EXPECT_TRUE(contains(message, "cell tiny_inv disagree in 4 places")) << message;
  EXPECT_TRUE(contains(message, "device N0 gate: A in SPICE, VSS in CDL")) << message;
  EXPECT_TRUE(contains(message, "device N0 source: VSS in SPICE, A in CDL")) << message;
  EXPECT_TRUE(contains(message, "device N0 w: 0.42u in SPICE, 0.64u in CDL")) << message;
  EXPECT_TRUE(contains(message, "device p0 is in SPICE but missing from CDL")) << message;
}

TEST(NetlistCases, PortOrderDiffers) {
  auto spice = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  const auto cdl = dd::netlist::read_cdl_subckt(cases / "tiny_inv.cdl", "tiny_inv");
  std::swap(spice.ports[0], spice.ports[1]);
  const auto message = error_of([&] { dd::netlist::check_agree(spice, cdl); });
  EXPECT_TRUE(contains(message, "ports: (A Y VDD VSS) in SPICE, (Y A VDD VSS) in CDL")) << message;
}

TEST(NetlistCases, LefWithoutSize) {
  const auto message = error_of([&] { dd::netlist::lef_area(cases / "no_size.lef", "tiny_inv"); });
  EXPECT_TRUE(contains(message, "MACRO tiny_inv")) << message;
  EXPECT_TRUE(contains(message, "has no SIZE")) << message;
  EXPECT_NEAR(dd::netlist::lef_area(cases / "no_size.lef", "tiny_inv_2"), 5.4432, 1e-9);
}

// SPICE NUMBERS

TEST(NetlistNumber, Suffixes) {
  using dd::netlist::parse_spice_number;
  EXPECT_DOUBLE_EQ(parse_spice_number("420.00n"), 420e-9);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.12u"), 1.12e-6);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.000u"), 1e-6);
  EXPECT_DOUBLE_EQ(parse_spice_number("2.5e-7"), 2.5e-7);
  EXPECT_DOUBLE_EQ(parse_spice_number("3meg"), 3e6);
  EXPECT_DOUBLE_EQ(parse_spice_number("4MEG"), 4e6);
  EXPECT_DOUBLE_EQ(parse_spice_number("1fF"), 1e-15);
  EXPECT_DOUBLE_EQ(parse_spice_number("10mA"), 10e-3);
  EXPECT_DOUBLE_EQ(parse_spice_number("2K"), 2e3);
  EXPECT_DOUBLE_EQ(parse_spice_number("5p"), 5e-12);
  EXPECT_DOUBLE_EQ(parse_spice_number("1.5V"), 1.5);
  EXPECT_DOUBLE_EQ(parse_spice_number("-3e2u"), -3e-4);
}

TEST(NetlistNumber, TextIsRefused) {
  for (const std::string text : {"", "u", "abc", ".", "-"}) {
    SCOPED_TRACE(text);
    EXPECT_THROW(dd::netlist::parse_spice_number(text), dd::Error);
  }
}

}  // namespace

// DEVICE RULE

TEST(NetlistKit, DeviceRuleOfTheStudyCells) {
  for (const char* cell : {"sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1",
                           "sg13g2_slgcp_1", "sg13g2_inv_1"}) {
    auto rule = dd::netlist::device_rule(dd::netlist::read_spice_subckt(kit().stdcell_spice(), cell));
    EXPECT_NEAR(rule.length, 130e-9, 1e-15) << cell;
    EXPECT_NEAR(rule.diffusion, 0.34e-6, 1e-12) << cell;
  }
}

TEST(NetlistCases, DeviceRuleBrokenPerimeter) {
  auto cell = dd::netlist::read_spice_subckt(cases / "rule_broken.spice", "rule_broken");
  std::string message = error_of([&] { dd::netlist::device_rule(cell); });
  EXPECT_TRUE(contains(message, "device P0 breaks the rule")) << message;
}

TEST(NetlistCases, DeviceRuleNeedsDiffusion) {
  auto cell = dd::netlist::read_spice_subckt(cases / "tiny_inv.spice", "tiny_inv");
  std::string message = error_of([&] { dd::netlist::device_rule(cell); });
  EXPECT_TRUE(contains(message, "device p0 lacks a positive ad")) << message;
}
