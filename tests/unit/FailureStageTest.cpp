// ----------------------------------------------------------------------------
// FailureStageTest.cpp
// Failure stage inputs and second simulations of its figures
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "flow/FailureStage.h"
#include "flow/MarginStage.h"
#include "kit/KitLocation.h"
#include "measure/LogicFunction.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "variation/ChainDeck.h"
#include "variation/FailureBench.h"
#include "variation/FailurePassDeck.h"
#include "variation/PhaseSequence.h"

using namespace tavlo;

namespace {

const std::filesystem::path sourceFolder = TAVLO_SOURCE_DIR;

std::filesystem::path scratch(const std::string& name) {
  return std::filesystem::temp_directory_path() / ("tavlo_failures_" + std::to_string(::getpid()) + "_" + name);
}

// A project root with the source's templates, so that only the margins table can stop the stage
std::filesystem::path scratchRoot(const std::string& name) {
  auto root = scratch(name);
  std::filesystem::create_directories(root);
  std::filesystem::create_directory_symlink(sourceFolder / "templates", root / "templates");
  return root;
}

// Runs the stage and returns its error, which must mention the margins table
std::string stageError(const std::filesystem::path& root, const RunConfig& config) {
  run::SpiceRunner runner(root / "work", root / "cache", 1);
  try {
    runFailureStage(root, config, runner);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

RunConfig benchConfig() {
  RunConfig config;
  config.name = "failure_test";
  LibraryRequest request;
  request.name = "sky130_fd_sc_hd";
  request.label = request.name;
  request.limits = "signoff/sample_hd.limits.toml";
  request.failureCells = {"inv_1"};
  config.libraries.push_back(request);
  config.margins = MarginRequest{{25}};
  config.failures = FailureRequest{{"tt_025C_0v40"}};
  return config;
}

// The hd inverter cut into a folder, with a runner over it
struct InverterSetup {
  std::filesystem::path folder;
  kit::KitLocation location;
  std::string cell;
  std::vector<std::string> ports;
  std::filesystem::path netlist;
};

InverterSetup inverterSetup(const std::string& name) {
  InverterSetup setup{scratch(name), kit::KitLocation::find("sky130_fd_sc_hd"), "", {}, {}};
  netlist::SpiceLibrary spice(setup.location.netlistFile());
  setup.cell = setup.location.cellName("inv_1");
  setup.ports = spice.subcircuit(setup.cell).ports;
  setup.netlist = netlist::NetlistPreparer(spice, setup.folder / "netlists").prepare(setup.cell);
  return setup;
}

// An inverter on its own supply, driven at VOH into four inverters, its output low at point 0 and high at point
// 1 with the current of its supply, and the given lines added to the netlist and to point 0's echo
std::string handWrittenBench(const InverterSetup& setup, const std::string& netlist, const std::string& echo) {
  std::string text = "* hand-written inverter into four inverters\n";
  text += ".lib \"" + setup.location.modelLibrary().string() + "\" tt\n";
  text += ".include \"" + setup.netlist.string() + "\"\n";
  text += ".option gmin=1e-15\n.temp 25\nvdd vdd 0 0.6\nvown own 0 0.6\nva a 0 0.5853\n";
  text += "xd a 0 0 own own y " + setup.cell + "\n";
  for (int copy = 1; copy <= 4; ++copy)
    text += "xl" + std::to_string(copy) + " y 0 0 vdd vdd z" + std::to_string(copy) + " " + setup.cell + "\n";
  text += netlist;
  text += ".control\nop\necho \"@ point=0 low=$&v(y) own=$&i(vown)" + echo + "\"\ndestroy all\n";
  text += "alter va dc = 0.0147234\nop\necho \"@ point=1 high=$&v(y) own=$&i(vown)\"\ndestroy all\nquit\n"
          ".endc\n.end\n";
  return text;
}

}  // namespace

// A missing or garbled margins table stops the stage before any simulation

TEST(FailureStage, MissingMarginTableFails) {
  auto root = scratchRoot("missing");
  EXPECT_NE(stageError(root, benchConfig()).find("margins.csv"), std::string::npos);
  std::filesystem::remove_all(root);
}

TEST(FailureStage, GarbledMarginTableFails) {
  auto root = scratchRoot("garbled");
  auto config = benchConfig();
  writeTextFile(marginTablePath(root, config),
                "temperature_c,supply_v,pfet_width_um,switching_v,vil_v,vih_v,vol_v,voh_v,brackets,halvings\n"
                "25,0.4,39.78,0.2,0.17,0.23,0.0148,0.385\n");
  EXPECT_NE(stageError(root, config).find("margins.csv"), std::string::npos);
  std::filesystem::remove_all(root);
}

TEST(FailureStage, MarginTableWithoutTheSupplyFails) {
  auto root = scratchRoot("other_supply");
  auto config = benchConfig();
  writeTextFile(marginTablePath(root, config),
                "temperature_c,supply_v,pfet_width_um,switching_v,vil_v,vih_v,vol_v,voh_v,brackets,halvings\n"
                "25,0.6,31.2,0.3,0.27,0.33,0.0147,0.585,1,10\n");
  EXPECT_NE(stageError(root, config).find("margins table has no row for 0.4 V"), std::string::npos);
  std::filesystem::remove_all(root);
}

// The chain deck at 1.80 V against a deck written here by hand with a fixed 2 ps step, against 5 ps in the
// chain deck. The chain's rise and fall delays agree within 0.5%, since every edge passes both pull-up and
// pull-down, but the last stage's transitions differ by more than the tolerance, so exchanged edges fail
// there, and a factor of 2 fails everywhere.
TEST(FailureStage, ChainDelaySecondSimulationAt1v80) {
  auto setup = inverterSetup("chain");
  run::SpiceRunner runner(setup.folder / "work", setup.folder / "cache", 2);
  deck::CircuitSetting circuit{setup.location.modelLibrary(), "tt", setup.netlist, 25};
  variation::ChainDeck chain("chain_test", setup.cell, setup.ports);
  variation::ChainPoint point{0, 1.8, 0, 1.8, 20e-12, 50e-12, 5.05e-9, 10.05e-9, 5e-12};
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "fo4_chain.sp");

  std::string text = "* hand-written 50-stage chain\n";
  text += ".lib \"" + setup.location.modelLibrary().string() + "\" tt\n";
  text += ".include \"" + setup.netlist.string() + "\"\n";
  text += ".option gmin=1e-15\n.temp 25\nvdd vdd 0 1.8\n";
  text += "vin s0 0 pwl(0 0 50p 0 70p 1.8 5.05n 1.8 5.07n 0)\n";
  for (int stage = 1; stage <= 50; ++stage) {
    std::string in = "s" + std::to_string(stage - 1);
    std::string out = "s" + std::to_string(stage);
    text += "xi" + std::to_string(stage) + " " + in + " 0 0 vdd vdd " + out + " " + setup.cell + "\n";
    for (int load = 0; load < (stage == 50 ? 4 : 3); ++load)
      text += "xf" + std::to_string(stage) + "_" + std::to_string(load) + " " + out + " 0 0 vdd vdd f" +
              std::to_string(stage) + "_" + std::to_string(load) + " " + setup.cell + "\n";
  }
  text += ".control\ntran 2p 10.05n 0 2p\n";
  text += "meas tran rise trig v(s0) val=0.9 rise=1 targ v(s50) val=0.9 rise=1\n";
  text += "meas tran fall trig v(s0) val=0.9 fall=1 targ v(s50) val=0.9 fall=1\n";
  text += "meas tran up trig v(s50) val=0.36 rise=1 targ v(s50) val=1.44 rise=1\n";
  text += "meas tran down trig v(s50) val=1.44 fall=1 targ v(s50) val=0.36 fall=1\n";
  text += "echo \"@ point=0 rise=$&rise fall=$&fall up=$&up down=$&down\"\ndestroy all\nquit\n.endc\n.end\n";

  auto outcomes = runner.run({{"chain_test", chain.text(deckTemplate, circuit, {point}), 1},
                              {"chain_by_hand", text, 1}},
                             "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  const auto& hand = outcomes[1].result.points.at(0);
  const auto& deck = outcomes[0].result.points.at(0);
  double up = hand.value("up");
  double down = hand.value("down");
  EXPECT_GT(std::fabs(up - down) / std::min(up, down), 0.1);
  EXPECT_NEAR(deck.value("rise_delay"), hand.value("rise"), 0.01 * hand.value("rise"));
  EXPECT_NEAR(deck.value("fall_delay"), hand.value("fall"), 0.01 * hand.value("fall"));
  EXPECT_NEAR(deck.value("rise_transition"), up, 0.02 * up);
  EXPECT_NEAR(deck.value("fall_transition"), down, 0.02 * down);
  std::filesystem::remove_all(setup.folder);
}

// The inverter bench at 0.60 V against operating points written here by hand: the output at a phase's end
// is the settled level of the cell driven at VOH or VOL into four inverters. An exchange of VOH and VOL at
// the input moves the output by most of the supply.
TEST(FailureStage, BenchLevelSecondSimulationAt0v60) {
  auto setup = inverterSetup("bench");
  run::SpiceRunner runner(setup.folder / "work", setup.folder / "cache", 2);
  const double vol = 0.0147234;
  const double voh = 0.5853;
  auto sequence = variation::PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  variation::FailureBench bench("bench_test", setup.cell, setup.ports, "Y", setup.cell, setup.ports, sequence);
  variation::BenchCircuit circuit{setup.location.modelLibrary(), "tt", 25, setup.netlist, setup.netlist};
  variation::BenchPoint point{0, 0.6, vol, voh, 10e-6, 0.1e-6, 10e-9};
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "failure_bench.sp");

  std::string text = handWrittenBench(setup, "", "");

  auto outcomes = runner.run({{"bench_test", bench.text(deckTemplate, circuit, {point}), 5},
                              {"bench_by_hand", text, 2}},
                             "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double low = outcomes[1].result.points.at(0).value("low");
  double high = outcomes[1].result.points.at(1).value("high");
  EXPECT_NEAR(outcomes[0].result.points.at(1).value("output"), low, 1e-4);
  EXPECT_NEAR(outcomes[0].result.points.at(2).value("output"), high, 1e-4);
  EXPECT_NEAR(outcomes[0].result.points.at(1).value("in_a"), voh, 1e-6);
  EXPECT_NEAR(outcomes[0].result.points.at(2).value("in_a"), vol, 1e-6);
  std::filesystem::remove_all(setup.folder);
}

// One sample of the failure pass deck at tt, where the sample draws nothing, against operating points written here
// by hand: the inverter's settled output low and high, and the probe device's on-current. An exchange of VOH and
// VOL at the input moves the output by most of the supply, and a probe at half or twice its current fails.
TEST(FailurePassSimulation, TtSampleAgainstHandWrittenOperatingPoints) {
  auto setup = inverterSetup("pass");
  run::SpiceRunner runner(setup.folder / "work", setup.folder / "cache", 2);
  const double vol = 0.0147234;
  const double voh = 0.5853;
  auto sequence = variation::PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  variation::FailurePassDeck deck(
      "pass_test", "hd",
      {variation::FailureBench("pass_inv_1", setup.cell, setup.ports, "Y", setup.cell, setup.ports, sequence, "inv_1")});
  variation::PassCircuit circuit{setup.location.modelLibrary(), "tt", 25, {setup.netlist}};
  variation::BenchPoint point{0, 0.6, vol, voh, 10e-6, 0.1e-6, 10e-9};
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "failure_pass.sp");

  std::string text =
      handWrittenBench(setup, "vn vdd n 0\nxn n n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", " probe=$&i(vn)");

  auto outcomes = runner.run({{"pass_test", deck.text(deckTemplate, circuit, {point}, {{0, 20261}}), 5},
                              {"pass_by_hand", text, 2}},
                             "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double low = outcomes[1].result.points.at(0).value("low");
  double high = outcomes[1].result.points.at(1).value("high");
  double probe = std::fabs(outcomes[1].result.points.at(0).value("probe"));
  EXPECT_NEAR(outcomes[0].result.points.at(1).value("output"), low, 1e-4);
  EXPECT_NEAR(outcomes[0].result.points.at(2).value("output"), high, 1e-4);
  EXPECT_NEAR(std::fabs(outcomes[0].result.points.at(0).value("probe_current")), probe, 1e-3 * probe);
  EXPECT_EQ(outcomes[0].result.points.at(2).value("sample"), 0);
  EXPECT_EQ(outcomes[0].result.points.at(2).value("seed"), 20261);

  // The supply current at the end of each energy phase is the static current of its input level: A=1 at phase 3
  // and A=0 at phase 4. The two differ by far more than the tolerance, so an exchange fails.
  double lowCurrent = outcomes[1].result.points.at(0).value("own");
  double highCurrent = outcomes[1].result.points.at(1).value("own");
  EXPECT_LT(lowCurrent, 0);
  EXPECT_LT(highCurrent, 0);
  EXPECT_NEAR(outcomes[0].result.points.at(3).value("supply_current"), lowCurrent, 1e-2 * std::fabs(lowCurrent));
  EXPECT_NEAR(outcomes[0].result.points.at(4).value("supply_current"), highCurrent, 1e-2 * std::fabs(highCurrent));
  EXPECT_GT(std::fabs(lowCurrent - highCurrent), 0.1 * std::fabs(lowCurrent));
  // The output's rise draws its charge from the cell's supply
  EXPECT_LT(outcomes[0].result.points.at(4).value("charge"), 0);
  EXPECT_LT(outcomes[0].result.points.at(3).value("charge") + outcomes[0].result.points.at(4).value("charge"), 0);
  std::filesystem::remove_all(setup.folder);
}
