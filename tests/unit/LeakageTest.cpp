// ----------------------------------------------------------------------------
// LeakageTest.cpp
// Leakage states, their mean and a second simulation
// ----------------------------------------------------------------------------
#include <unistd.h>

#include <cmath>
#include <set>
#include <string>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/LeakageDeck.h"
#include "kit/KitLocation.h"
#include "measure/LeakageMeter.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"

using namespace tavlo;

namespace {

std::filesystem::path templates() { return std::filesystem::path(TAVLO_SOURCE_DIR) / "templates"; }

size_t countOf(const std::string& text, const std::string& word) {
  size_t count = 0;
  for (size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
    ++count;
  return count;
}

}  // namespace

TEST(LeakageStates, EveryVectorOfNand2OnceInCountingOrder) {
  auto vectors = measure::inputVectors({"A", "B"});
  ASSERT_EQ(vectors.size(), 4u);
  std::vector<std::string> conditions;
  std::set<std::map<std::string, bool>> distinct(vectors.begin(), vectors.end());
  for (const auto& levels : vectors)
    conditions.push_back(measure::vectorCondition({"A", "B"}, levels));
  EXPECT_EQ(distinct.size(), 4u);
  EXPECT_EQ(conditions, (std::vector<std::string>{"!A&!B", "!A&B", "A&!B", "A&B"}));
}

TEST(LeakageStates, EveryVectorOfInv1Once) {
  auto vectors = measure::inputVectors({"A"});
  ASSERT_EQ(vectors.size(), 2u);
  EXPECT_EQ(measure::vectorCondition({"A"}, vectors[0]), "!A");
  EXPECT_EQ(measure::vectorCondition({"A"}, vectors[1]), "A");
}

TEST(LeakageStates, RefusesNoInputRepeatedInputOrMissingLevel) {
  EXPECT_THROW(measure::inputVectors({}), Error);
  EXPECT_THROW(measure::inputVectors({"A", "A"}), Error);
  EXPECT_THROW(measure::vectorCondition({"A", "B"}, {{"A", true}}), Error);
}

// One operating point per vector, each input altered before it
TEST(LeakageStates, Nand2DeckHoldsFourOperatingPoints) {
  deck::LeakageDeck deck("nand2_leakage", "sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"},
                         {"A", "B"});
  deck::CircuitSetting circuit{"models.lib", "tt", "nand2_1.spice", 25};
  std::string text = deck.text(deck::DeckTemplate::load(templates() / "leakage.sp"), circuit, 0.4, 1e-15,
                               measure::inputVectors({"A", "B"}));
  EXPECT_EQ(countOf(text, "\nop\n"), 4u) << text;
  EXPECT_EQ(countOf(text, "alter vin_a dc = "), 4u);
  EXPECT_EQ(countOf(text, "alter vin_b dc = "), 4u);
  EXPECT_NE(text.find("alter vin_a dc = 0.4\nalter vin_b dc = 0\nop\n"), std::string::npos) << text;
  EXPECT_NE(text.find(".option gmin=1e-15"), std::string::npos);
}

TEST(CellLeakage, MeanOfTheStatesInEitherOrder) {
  measure::CellLeakage leakage;
  leakage.states = {{{{"A", false}}, "!A", 3e-14}, {{{"A", true}}, "A", 1e-14}};
  EXPECT_DOUBLE_EQ(leakage.meanCurrent(), 2e-14);
  std::swap(leakage.states[0], leakage.states[1]);
  EXPECT_DOUBLE_EQ(leakage.meanCurrent(), 2e-14);
  EXPECT_THROW(measure::CellLeakage().meanCurrent(), Error);
}

// inv_1 of the run's cut netlist at 0.40 V through the leakage meter, against its nfet and pfet each simulated
// alone at the bias that the off device sees: with A low the nfet, drain at VDD and gate, source and body at 0;
// with A high the pfet, drain at 0 and gate, source and body at VDD. The supply current is the drain's for the
// nfet and that of source and body for the pfet, which the cell's VPWR and VPB carry. The two states differ by
// far more than the tolerance, so exchanged states would fail, and so would a factor of 2.
TEST(LeakageMeter, SecondSimulationOfInv1At400mV) {
  auto folder = std::filesystem::temp_directory_path() / ("tavlo_leakage_" + std::to_string(::getpid()));
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  std::string cell = location.cellName("inv_1");
  auto netlistFile = netlist::NetlistPreparer(spice, folder / "netlists").prepare(cell);
  run::SpiceRunner runner(folder / "work", folder / "cache", 2);

  // Through the meter
  measure::CellSetup setup;
  setup.name = cell;
  setup.ports = spice.subcircuit(cell).ports;
  setup.inputs = {"A"};
  setup.netlist = netlistFile;
  deck::CircuitSetting circuit{location.modelLibrary(), "tt", {}, 25};
  measure::LeakageMeter meter(runner, templates(), circuit, "test");
  auto measured = meter.measure({setup}, {measure::Corner::parse("tt_025C_0v40")}).at(0).at(0);
  ASSERT_TRUE(measured.complete) << measured.failure;
  ASSERT_EQ(measured.states.size(), 2u);
  ASSERT_EQ(measured.states[0].when, "!A");
  ASSERT_EQ(measured.states[1].when, "A");
  double low = 0.4 * measured.states[0].current;
  double high = 0.4 * measured.states[1].current;

  // The two devices of the cut netlist, each alone
  auto cut = netlist::SpiceLibrary(netlistFile).subcircuit(cell);
  std::string nfet, pfet;
  for (const auto& card : cut.cards) {
    auto fields = netlist::splitFields(card);
    ASSERT_GE(fields.size(), 6u) << card;
    std::string parameters;
    for (size_t field = 6; field < fields.size(); ++field)
      parameters += " " + fields[field];
    if (fields[5].find("nfet") != std::string::npos)
      nfet = "xn vdd vg 0 0 " + fields[5] + parameters + "\n";
    else if (fields[5].find("pfet") != std::string::npos)
      pfet = "xp 0 vg vdd vdd " + fields[5] + parameters + "\n";
  }
  ASSERT_FALSE(nfet.empty());
  ASSERT_FALSE(pfet.empty());
  ASSERT_EQ(cut.cards.size(), 2u);
  auto handDeck = [&](const std::string& device, double gate) {
    std::string text = "* hand-written single-device off current\n";
    text += ".lib \"" + location.modelLibrary().string() + "\" tt\n";
    text += ".option gmin=1e-15\n.temp 25\n";
    text += "vdd vdd 0 0.4\nvvg vg 0 " + std::to_string(gate) + "\n" + device;
    text += ".control\nop\nlet current = -i(vdd)\necho \"@ point=0 current=$&current\"\nquit\n.endc\n.end\n";
    return text;
  };
  auto outcomes = runner.run({{"nfet_alone", handDeck(nfet, 0), 1}, {"pfet_alone", handDeck(pfet, 0.4), 1}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double nfetOff = 0.4 * outcomes[0].result.points.at(0).value("current");
  double pfetOff = 0.4 * outcomes[1].result.points.at(0).value("current");

  RecordProperty("a_low_over_nfet", formatNumber(low / nfetOff));
  RecordProperty("a_high_over_pfet", formatNumber(high / pfetOff));
  EXPECT_NEAR(low / nfetOff, 1, 0.05) << "A low " << low << " W, nfet alone " << nfetOff << " W";
  EXPECT_NEAR(high / pfetOff, 1, 0.05) << "A high " << high << " W, pfet alone " << pfetOff << " W";
  EXPECT_GT(std::fabs(low / pfetOff - 1), 0.05) << "exchanged states would pass";
  EXPECT_GT(std::fabs(high / nfetOff - 1), 0.05) << "exchanged states would pass";
  std::filesystem::remove_all(folder);
}
