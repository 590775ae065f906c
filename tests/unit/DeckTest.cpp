// ----------------------------------------------------------------------------
// DeckTest.cpp
// Templates and the generated control block
// ----------------------------------------------------------------------------
#include <regex>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"

using namespace tavlo::deck;

namespace {

Thresholds kitThresholds() { return {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0}; }

std::filesystem::path templates() { return std::filesystem::path(TAVLO_SOURCE_DIR) / "templates"; }

StimulusPoint fallingOutput() {
  StimulusPoint point;
  point.id = 0;
  point.voltage = 0.4;
  point.slew = 6e-7;
  point.load = 2e-15;
  point.inputRises = true;
  point.outputRises = false;
  point.sideLevels = {{"B", true}};
  point.start = 1e-7;
  point.stop = 2e-5;
  point.maxStep = 1e-8;
  return point;
}

std::string nand2Deck(std::vector<StimulusPoint> points) {
  NldmDeck deck("nand2_1_A_test", "sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                {"A", "B"}, "A", "Y");
  CircuitSetting circuit{"models.lib", "tt", "nand2_1.spice", 25};
  return deck.arcText(DeckTemplate::load(templates() / "nldm_arc.sp"), circuit, kitThresholds(), points);
}

}  // namespace

TEST(DeckTemplate, FillsEveryPlaceholder) {
  DeckTemplate deckTemplate("t", "a {{x}} b {{y}} {{x}}");
  EXPECT_EQ(deckTemplate.fill({{"x", "1"}, {"y", "2"}}), "a 1 b 2 1");
}

TEST(DeckTemplate, RefusesMissingOrUnusedValue) {
  DeckTemplate deckTemplate("t", "a {{x}}");
  EXPECT_THROW(deckTemplate.fill({}), tavlo::Error);
  EXPECT_THROW(deckTemplate.fill({{"x", "1"}, {"z", "2"}}), tavlo::Error);
  EXPECT_THROW(DeckTemplate("t", "a {{x").fill({{"x", "1"}}), tavlo::Error);
}

TEST(RampDuration, SlewOverSixtyPercent) {
  EXPECT_NEAR(rampDuration(6e-7, kitThresholds(), true), 1e-6, 1e-18);
  Thresholds derated = kitThresholds();
  derated.slewDerate = 0.5;
  EXPECT_NEAR(rampDuration(6e-7, derated, true), 5e-7, 1e-18);
}

TEST(NldmDeck, ControlBlockOfOnePoint) {
  std::string text = nand2Deck({fallingOutput()});

  // Deck text carries gmin, alters only, one echo and destroy all per point
  EXPECT_NE(text.find(".option gmin=1e-15"), std::string::npos);
  EXPECT_EQ(text.find("alterparam"), std::string::npos);
  EXPECT_NE(text.find("alter vvpwr dc = 0.4"), std::string::npos);
  EXPECT_NE(text.find("alter @vin_a[pwl] = [ 0 0 1e-07 0 1.1e-06 0.4 ]"), std::string::npos);
  EXPECT_NE(text.find("alter @vin_b[pwl] = [ 0 0.4 1 0.4 ]"), std::string::npos);
  EXPECT_NE(text.find("alter cload = 2e-15"), std::string::npos);
  EXPECT_NE(text.find("meas tran tdelay trig v(a) val=0.2 rise=1 targ v(y) val=0.2 fall=1"), std::string::npos);
  EXPECT_NE(text.find("meas tran tslew trig v(y) val=0.32 fall=1 targ v(y) val=0.08 fall=1"), std::string::npos);
  EXPECT_NE(text.find("echo \"@ deck=nand2_1_A_test point=0 delay=$&tdelay transition=$&tslew input_half=$&tinput "
                      "charge=$&qsupply start_current=$&istart tail_charge=$&qtail late_current=$&ilate "
                      "end_current=$&iend\""),
            std::string::npos);
  EXPECT_NE(text.find("destroy all"), std::string::npos);
  EXPECT_NE(text.find("xdut a b vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand2_1"), std::string::npos);
  EXPECT_EQ(text.find("{{"), std::string::npos);
}

// Energy over the whole window and its last tenth, the current halfway to the edge and one step before the end
TEST(NldmDeck, EnergyMeasuresOfOnePoint) {
  std::string text = nand2Deck({fallingOutput()});
  EXPECT_NE(text.find("meas tran tinput when v(a)=0.2 rise=1\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran qsupply integ i(vvpwr) from=0 to=2e-05\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran qtail integ i(vvpwr) from=1.8e-05 to=2e-05\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran istart find i(vvpwr) at=5e-08\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran iend find i(vvpwr) at=1.999e-05\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran ilate find i(vvpwr) at=1.5e-05\n"), std::string::npos) << text;

  // The timing measures come first, as before
  EXPECT_LT(text.find("meas tran tslew"), text.find("meas tran tinput"));
}

// A tail run measures only the charge after its first window, and its own end
TEST(NldmDeck, TailRunMeasuresTheRestOfItsWindow) {
  StimulusPoint point = fallingOutput();
  point.tailFrom = 2e-5;
  point.stop = 3.2e-4;
  point.maxStep = 3.2e-7;
  std::string text = nand2Deck({point});
  EXPECT_EQ(text.find("tdelay"), std::string::npos) << text;
  EXPECT_EQ(text.find("qsupply"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran qrest integ i(vvpwr) from=2e-05 to=0.00032\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran ilate find i(vvpwr) at=0.00024\n"), std::string::npos) << text;
  EXPECT_NE(text.find("echo \"@ deck=nand2_1_A_test point=0 rest_charge=$&qrest tail_charge=$&qtail "
                      "late_current=$&ilate end_current=$&iend\""),
            std::string::npos)
      << text;

  // A tail that starts within the window's last share is refused
  point.tailFrom = 3e-4;
  EXPECT_THROW(nand2Deck({point}), tavlo::Error);
}

// An input that toggles with the output held measures its energy alone
TEST(NldmDeck, HeldOutputMeasuresEnergyOnly) {
  StimulusPoint point = fallingOutput();
  point.outputHeld = true;
  point.sideLevels = {{"B", false}};
  std::string text = nand2Deck({point});
  EXPECT_EQ(text.find("tdelay"), std::string::npos) << text;
  EXPECT_EQ(text.find("tslew"), std::string::npos) << text;
  EXPECT_NE(text.find("alter @vin_b[pwl] = [ 0 0 1 0 ]"), std::string::npos) << text;
  EXPECT_NE(text.find("echo \"@ deck=nand2_1_A_test point=0 input_half=$&tinput charge=$&qsupply"), std::string::npos)
      << text;
}

// The end current is read one step before the end, which must lie after the edge
TEST(NldmDeck, RefusesPointWithoutStaticTime) {
  StimulusPoint point = fallingOutput();
  point.start = 0;
  point.stop = 2e-5;
  EXPECT_THROW(nand2Deck({point}), tavlo::Error);
  point = fallingOutput();
  point.maxStep = point.stop - point.start - 1e-6 + 1e-9;
  EXPECT_THROW(nand2Deck({point}), tavlo::Error);
  point.maxStep = point.stop - point.start - 1e-6 - 1e-9;
  EXPECT_NO_THROW(nand2Deck({point}));
}

TEST(NldmDeck, RisingOutputSlewFromLowerToUpper) {
  StimulusPoint point = fallingOutput();
  point.inputRises = false;
  point.outputRises = true;
  std::string text = nand2Deck({point});
  EXPECT_NE(text.find("trig v(a) val=0.2 fall=1 targ v(y) val=0.2 rise=1"), std::string::npos);
  EXPECT_NE(text.find("meas tran tslew trig v(y) val=0.08 rise=1 targ v(y) val=0.32 rise=1"), std::string::npos);
  EXPECT_NE(text.find("alter @vin_a[pwl] = [ 0 0.4 1e-07 0.4 1.1e-06 0 ]"), std::string::npos);
}

TEST(NldmDeck, RefusesPointWithoutSideLevelOrEndingEarly) {
  StimulusPoint point = fallingOutput();
  point.sideLevels.clear();
  EXPECT_THROW(nand2Deck({point}), tavlo::Error);
  point = fallingOutput();
  point.stop = 1e-6;
  EXPECT_THROW(nand2Deck({point}), tavlo::Error);
}

TEST(NldmDeck, PortNodes) {
  EXPECT_EQ(nodeForPort("VPWR"), "vpwr");
  EXPECT_EQ(nodeForPort("VPB"), "vpwr");
  EXPECT_EQ(nodeForPort("VNB"), "vgnd");
  EXPECT_EQ(nodeForPort("GATE_N"), "gate_n");
}
