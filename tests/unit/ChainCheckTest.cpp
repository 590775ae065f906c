// ----------------------------------------------------------------------------
// ChainCheckTest.cpp
// Chain check: design, deck, edges, judge and whole runs
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "check/ChainCheck.h"
#include "check/LoadedChainDeck.h"
#include "check/StaPathReport.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/LoadedChain.h"
#include "flow/RunConfig.h"
#include "kit/KitLocation.h"
#include "measure/DriverShapeTable.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/ChainCheckRun.h"

#include "MadeUpDriverShapes.h"
#include "StaCheckRoot.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::StaCheckRoot;
using tavlo::test::TemporaryFolder;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "chain";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";
const std::vector<std::string> kPorts = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

// One comparison whose STA values are the given multiples of ngspice's
ChainComparison comparison(const std::string& corner, double delayRatio, double slewRatio) {
  ChainComparison compared;
  compared.library = "sky130_fd_sc_hd";
  compared.corner = corner;
  compared.edge = "rise";
  compared.inputSlew = 1e-5;
  compared.spiceDelay = 8e-4;
  compared.staDelay = delayRatio * 8e-4;
  compared.spiceSlew = 2e-5;
  compared.staSlew = slewRatio * 2e-5;
  return compared;
}

StaPathReport staReport(bool riseEnds, bool fallEnds, int stages) {
  return {{riseEnds, stages, 7.9e-4, 1.0e-5}, {fallEnds, stages, 8.3e-4, 3.0e-6}};
}

// Input and output net of every instance line of a LoadedChain, by instance name
std::map<std::string, std::pair<std::string, std::string>> chainConnections(const deck::LoadedChain& chain) {
  std::map<std::string, std::pair<std::string, std::string>> connections;
  std::istringstream lines(chain.instances());
  std::string line;
  while (std::getline(lines, line)) {
    std::istringstream words(line);
    std::vector<std::string> fields;
    std::string word;
    while (words >> word)
      fields.push_back(word);
    if (fields.size() != kPorts.size() + 2 || fields.back() != kInverter)
      throw Error("not an inverter line: " + line);
    connections[fields[0]] = {fields[1], fields[kPorts.size()]};
  }
  return connections;
}

// A driver table of the made-up shapes at the given corners, all three stages alike
void writeDriverTable(const fs::path& path, const std::vector<std::string>& corners, double riseTransition,
                      double fallTransition) {
  std::vector<measure::DriverCorner> records;
  for (const auto& corner : corners) {
    measure::DriverCorner record;
    record.corner = corner;
    std::vector<double> rise = test::madeUpRisingShape().times();
    std::vector<double> fall = test::madeUpFallingShape().times();
    record.rise = {riseTransition, {rise, rise, rise}};
    record.fall = {fallTransition, {fall, fall, fall}};
    records.push_back(record);
  }
  measure::DriverShapeTable::write(records, path);
}

// A project root holding sta/path_delay.tcl, the chain template, the kit's hd inv_1 cut as a run cuts it,
// and for sky130_fd_sc_hd at one corner a Liberty file and a driver table of the test's choice; an empty
// path leaves the Liberty file out, and no corners leave the driver table out
class ChainCheckRoot : public StaCheckRoot {
public:
  ChainCheckRoot(const std::string& name, const fs::path& liberty, const std::vector<std::string>& driverCorners,
                 const std::string& corner = "tt_025C_0v40", double riseTransition = 2.4e-5,
                 double fallTransition = 6.5e-6)
      : StaCheckRoot("chain_" + name) {
    fs::path runFolder = path() / "build" / "chain_test";
    fs::create_directories(path() / "templates");
    fs::copy_file(sourceFolder / "templates" / "loaded_chain.sp", path() / "templates" / "loaded_chain.sp");
    auto location = kit::KitLocation::find("sky130_fd_sc_hd");
    netlist::SpiceLibrary spice(location.netlistFile());
    netlist::NetlistPreparer(spice, runFolder / "netlists").prepare(kInverter);
    if (!liberty.empty()) {
      fs::create_directories(runFolder / "lib" / "sky130_fd_sc_hd");
      fs::copy_file(liberty, runFolder / "lib" / "sky130_fd_sc_hd" / (corner + ".lib"));
    }
    if (!driverCorners.empty())
      writeDriverTable(runFolder / "tables" / "driver_sky130_fd_sc_hd.csv", driverCorners, riseTransition,
                       fallTransition);

    config().name = "chain_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = {"inv_1"};
    request.corners = {corner};
    config().libraries.push_back(request);
    tavlo::test::writeRunModels(path(), config());
  }

  // Exit status and standard output of the check on the full chain
  std::pair<int, std::string> check() const { return runCheck(runChainCheck); }

  // The same on a chain of four stages
  std::pair<int, std::string> checkShortChain() const {
    return runCheck([](const fs::path& root, const RunConfig& config) { return runChainCheck(root, config, 4); });
  }

  fs::path csv() const { return path() / "build" / "chain_test" / "checks" / "chain.csv"; }
};

}  // namespace

// Design

// The Verilog holds every instance of LoadedChain by the same name, on the same input and output nets
TEST(ChainCheck, DesignIsTheLoadedChain) {
  auto design = ChainCheck::design(kInverter);
  deck::LoadedChain chain(kInverter, kPorts, 50);
  auto expected = chainConnections(chain);
  EXPECT_EQ(design.name(), "loaded_chain");
  EXPECT_EQ(design.inputs(), std::vector<std::string>{"n0"});
  EXPECT_EQ(design.outputs(), std::vector<std::string>{"n50"});
  EXPECT_EQ(design.cells(), std::vector<std::string>{kInverter});
  EXPECT_EQ(int(design.instances().size()), chain.inverterCount());
  EXPECT_EQ(design.instances().size(), 51u + 50u * 3u * 5u + 4u);
  ASSERT_EQ(expected.size(), design.instances().size());

  std::map<std::string, int> readers;
  std::map<std::string, int> drivers;
  for (const auto& instance : design.instances()) {
    auto found = expected.find(instance.name);
    ASSERT_NE(found, expected.end()) << instance.name;
    ASSERT_EQ(instance.connections.size(), 2u) << instance.name;
    for (const auto& connection : instance.connections) {
      EXPECT_FALSE(connection.tie.has_value()) << instance.name;
      if (connection.pin == "A") {
        EXPECT_EQ(connection.net, found->second.first) << instance.name;
        ++readers[connection.net];
      } else {
        EXPECT_EQ(connection.pin, "Y");
        EXPECT_EQ(connection.net, found->second.second) << instance.name;
        ++drivers[connection.net];
      }
    }
  }

  // Fanout: the input drives stage 1 alone, each stage output the next stage and three side loads, each
  // side load four inverters, and the last stage's next four more; open outputs drive nothing
  for (const auto& [net, fanout] : std::map<std::string, int>{
           {"n0", 1}, {"n1", 4}, {"n25", 4}, {"n50", 4}, {"n51", 4}, {"m1_1", 4}, {"m50_3", 4}, {"o7_2_3", 0}})
    EXPECT_EQ(readers[net], fanout) << net;
  EXPECT_EQ(drivers.count("n0"), 0u);
  for (const auto& [net, count] : drivers)
    EXPECT_EQ(count, 1) << net;
  EXPECT_EQ(drivers.size(), design.wires().size() + 1);  // every wire and the output port
  EXPECT_EQ(StructuralDesign::parse(design.text(), "written").text(), design.text());
}

TEST(ChainCheck, ShorterDesignFollowsItsStageCount) {
  auto design = ChainCheck::design(kInverter, 3);
  deck::LoadedChain chain(kInverter, kPorts, 3);
  EXPECT_EQ(design.outputs(), std::vector<std::string>{"n3"});
  EXPECT_EQ(int(design.instances().size()), chain.inverterCount());
  EXPECT_EQ(chainConnections(chain).size(), design.instances().size());
  EXPECT_THROW(ChainCheck::design(kInverter, 0), Error);
}

// Deck text

TEST(LoadedChainDeck, EdgesAndMeasuresFollowTheStageCount) {
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "loaded_chain.sp");
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  deck::CircuitSetting circuit{"models.lib", "tt", "inv.spice", 25};
  std::vector<ChainTransient> transients = {{true, 6e-5, 6e-6, 1e-3, 3e-7}, {false, 2e-5, 6e-6, 1e-3, 3e-7}};
  auto waveform = deck::DriverWaveform::shaped(test::madeUpRisingShape(), test::madeUpFallingShape());
  std::string even = LoadedChainDeck("even", kInverter, kPorts, 4)
                         .text(deckTemplate, circuit, thresholds, 0.4, waveform, transients);
  EXPECT_NE(even.find("xc5 n4 vgnd vgnd vpwr vpwr n5 " + kInverter + "\n"), std::string::npos);
  EXPECT_NE(even.find("save v(n0) v(n4)\n"), std::string::npos);
  EXPECT_NE(even.find("meas tran tdelay trig v(n0) val=0.2 rise=1 targ v(n4) val=0.2 rise=1\n"), std::string::npos);
  EXPECT_NE(even.find("meas tran tslew trig v(n4) val=0.08 rise=1 targ v(n4) val=0.32 rise=1\n"), std::string::npos);
  EXPECT_NE(even.find("meas tran tdelay trig v(n0) val=0.2 fall=1 targ v(n4) val=0.2 fall=1\n"), std::string::npos);
  EXPECT_NE(even.find("meas tran tslew trig v(n4) val=0.32 fall=1 targ v(n4) val=0.08 fall=1\n"), std::string::npos);
  EXPECT_NE(even.find("echo \"@ deck=even point=1 edge=fall delay=$&tdelay transition=$&tslew\""), std::string::npos);
  EXPECT_NE(even.find("tran 3e-07 0.001 0 3e-07\n"), std::string::npos);
  EXPECT_NE(even.find("alter @vchain[pwl] = " +
                      deck::edgePwl(waveform.edge(6e-5, thresholds, true), 0, 0.4, 6e-6) + "\n"),
            std::string::npos);
  EXPECT_NE(even.find("alter @vchain[pwl] = " +
                      deck::edgePwl(waveform.edge(2e-5, thresholds, false), 0.4, 0, 6e-6) + "\n"),
            std::string::npos);
  EXPECT_EQ(even.find("{{"), std::string::npos);

  std::string odd = LoadedChainDeck("odd", kInverter, kPorts, 3)
                        .text(deckTemplate, circuit, thresholds, 0.4, waveform, transients);
  EXPECT_NE(odd.find("meas tran tdelay trig v(n0) val=0.2 rise=1 targ v(n3) val=0.2 fall=1\n"), std::string::npos);

  // A window that ends inside the input edge, and a missing step
  transients[1].stop = 6e-6 + 2e-5;
  EXPECT_THROW(LoadedChainDeck("short", kInverter, kPorts, 4)
                   .text(deckTemplate, circuit, thresholds, 0.4, waveform, transients),
               Error);
  transients[1].stop = 1e-3;
  transients[0].maxStep = 0;
  EXPECT_THROW(LoadedChainDeck("step", kInverter, kPorts, 4)
                   .text(deckTemplate, circuit, thresholds, 0.4, waveform, transients),
               Error);
  EXPECT_THROW(LoadedChainDeck("ports", kInverter, {"A", "VGND", "VPWR"}, 4), Error);
}

// Edges and thresholds

TEST(ChainCheck, EachInputEdgeMeetsItsOwnEdge) {
  ChainEdge rise{1.2e-5, 7.96e-4, 2.4e-5};
  ChainEdge fall{4.0e-6, 8.20e-4, 6.5e-6};
  auto comparisons = ChainCheck::compare("sky130_fd_sc_hd", "tt_025C_0v40", rise, fall, staReport(true, false, 50));
  ASSERT_EQ(comparisons.size(), 2u);
  EXPECT_EQ(comparisons[0].edge, "rise");
  EXPECT_DOUBLE_EQ(comparisons[0].inputSlew, 1.2e-5);
  EXPECT_DOUBLE_EQ(comparisons[0].staDelay, 7.9e-4);
  EXPECT_DOUBLE_EQ(comparisons[0].spiceDelay, 7.96e-4);
  EXPECT_DOUBLE_EQ(comparisons[0].staSlew, 1.0e-5);
  EXPECT_DOUBLE_EQ(comparisons[0].spiceSlew, 2.4e-5);
  EXPECT_EQ(comparisons[1].edge, "fall");
  EXPECT_DOUBLE_EQ(comparisons[1].inputSlew, 4.0e-6);
  EXPECT_DOUBLE_EQ(comparisons[1].staDelay, 8.3e-4);
  EXPECT_DOUBLE_EQ(comparisons[1].spiceDelay, 8.20e-4);
  EXPECT_DOUBLE_EQ(comparisons[1].staSlew, 3.0e-6);
  EXPECT_DOUBLE_EQ(comparisons[1].spiceSlew, 6.5e-6);

  EXPECT_THROW(ChainCheck::compare("hd", "tt_025C_0v40", rise, fall, staReport(false, true, 50)), Error);
  EXPECT_THROW(ChainCheck::compare("hd", "tt_025C_0v40", rise, fall, staReport(true, true, 50)), Error);
  EXPECT_THROW(ChainCheck::compare("hd", "tt_025C_0v40", rise, fall, staReport(true, false, 49)), Error);

  // An odd chain ends on the other edge
  EXPECT_NO_THROW(ChainCheck::compare("hd", "tt_025C_0v40", rise, fall, staReport(false, true, 3), 3));
  EXPECT_THROW(ChainCheck::compare("hd", "tt_025C_0v40", rise, fall, staReport(true, false, 3), 3), Error);
}

TEST(ChainCheck, EndSlewIsTheTransitionOverTheDerate) {
  EXPECT_DOUBLE_EQ(ChainCheck::endSlew(1.5e-5, 0.75), 2e-5);
  EXPECT_DOUBLE_EQ(ChainCheck::endSlew(1.5e-5, 1), 1.5e-5);
  EXPECT_THROW(ChainCheck::endSlew(0, 1), Error);
  EXPECT_THROW(ChainCheck::endSlew(-1e-5, 1), Error);
  EXPECT_THROW(ChainCheck::endSlew(1e-5, 0), Error);
  EXPECT_THROW(ChainCheck::endSlew(std::nan(""), 1), Error);
}

TEST(ChainCheck, ThresholdsOtherThanTheChainsFail) {
  deck::Thresholds chain{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  EXPECT_NO_THROW(ChainCheck::requireThresholds(chain, "case"));
  auto tenToNinety = chain;
  tenToNinety.slewLowerFall = 0.1;
  tenToNinety.slewUpperFall = 0.9;
  EXPECT_THROW(ChainCheck::requireThresholds(tenToNinety, "case"), Error);
  auto offCentre = chain;
  offCentre.outputRise = 0.4;
  EXPECT_THROW(ChainCheck::requireThresholds(offCentre, "case"), Error);
  auto noDerate = chain;
  noDerate.slewDerate = 0;
  EXPECT_THROW(ChainCheck::requireThresholds(noDerate, "case"), Error);
}

// Judge

TEST(ChainCheck, BoundIsTenPercentOnDelayAndSlew) {
  for (double ratio : {1.099, 0.901}) {
    EXPECT_TRUE(ChainCheck::judge({comparison("tt_025C_0v40", ratio, 1.0)}).passed) << ratio;
    EXPECT_TRUE(ChainCheck::judge({comparison("tt_025C_0v40", 1.0, ratio)}).passed) << ratio;
  }
  for (double ratio : {1.101, 0.899}) {
    EXPECT_FALSE(ChainCheck::judge({comparison("tt_025C_0v40", ratio, 1.0)}).passed) << ratio;
    EXPECT_FALSE(ChainCheck::judge({comparison("tt_025C_0v40", 1.0, ratio)}).passed) << ratio;
    EXPECT_FALSE(comparison("tt_025C_0v40", 1.0, ratio).passed()) << ratio;
  }
  EXPECT_TRUE(comparison("tt_025C_0v40", 1.099, 0.901).passed());
  EXPECT_NEAR(ChainCheck::judge({comparison("tt_025C_0v40", 0.901, 1.0)}).worstDelayError, 0.099, 1e-12);
  EXPECT_NEAR(ChainCheck::judge({comparison("tt_025C_0v40", 1.0, 1.101)}).worstSlewError, 0.101, 1e-12);
}

TEST(ChainCheck, WorstInEitherOrder) {
  // The worst delay and the worst slew are on different rows
  std::vector<ChainComparison> comparisons = {comparison("tt_025C_0v40", 1.02, 0.95),
                                              comparison("tt_025C_0v60", 0.93, 1.01)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = ChainCheck::judge(comparisons);
    ASSERT_TRUE(verdict.worstDelay.has_value());
    ASSERT_TRUE(verdict.worstSlew.has_value());
    EXPECT_EQ(comparisons[*verdict.worstDelay].corner, "tt_025C_0v60");
    EXPECT_EQ(comparisons[*verdict.worstSlew].corner, "tt_025C_0v40");
    EXPECT_NEAR(verdict.worstDelayError, 0.07, 1e-12);
    EXPECT_NEAR(verdict.worstSlewError, 0.05, 1e-12);
    EXPECT_TRUE(verdict.passed);
    std::reverse(comparisons.begin(), comparisons.end());
  }

  // A miss anywhere fails, first or last
  std::vector<ChainComparison> missed = {comparison("tt_025C_0v40", 1.0, 1.2), comparison("tt_025C_0v60", 1.0, 1.0)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = ChainCheck::judge(missed);
    EXPECT_FALSE(verdict.passed);
    EXPECT_EQ(missed[*verdict.worstSlew].corner, "tt_025C_0v40");
    std::reverse(missed.begin(), missed.end());
  }
}

TEST(ChainCheck, NoComparisonOrUnusableValueFails) {
  auto verdict = ChainCheck::judge({});
  EXPECT_FALSE(verdict.passed);
  EXPECT_FALSE(verdict.worstDelay.has_value());
  EXPECT_FALSE(verdict.worstSlew.has_value());
  EXPECT_THROW(ChainCheck::judge({comparison("tt_025C_0v40", 0.0, 1.0)}), Error);
  EXPECT_THROW(ChainCheck::judge({comparison("tt_025C_0v40", 1.0, -1.0)}), Error);
  EXPECT_THROW(ChainCheck::judge({comparison("tt_025C_0v40", 1.0, std::nan(""))}), Error);
}

TEST(ChainCheck, GarbledStaLineFails) {
  const std::string fall = "@ path edge=fall end=fall stages=50 delay=8.3e-04 slew=3.0e-06\n";
  EXPECT_NO_THROW(StaPathReport::parse("@ path edge=rise end=rise stages=50 delay=7.9e-04 slew=1.0e-05\n" + fall +
                                       "@ end\n"));
  EXPECT_THROW(StaPathReport::parse("@ path edge=rise end=rise stages=50 delay=7.9e-04 slew=1.0e-05 s\n" + fall +
                                    "@ end\n"),
               Error);
  EXPECT_THROW(StaPathReport::parse("@ path edge=rise end=rise stages=50 delay=7.9e-04 slew=nan\n" + fall + "@ end\n"),
               Error);
}

// OpenSTA on the loaded chain with chain_inverter.lib, which is linear in transition S and load C, so
// OpenSTA's lookups are exact. Every stage output drives four inputs of 0.002 pF (the next stage and three
// side loads; the last stage's next and three side loads), C = 0.008 pF, so the rise and fall transitions
// are 0.1 and 0.05 ns. A rising input of 0.04 ns makes stage 1 fall in 0.056 ns, 24 more odd stages fall
// from 0.1 ns in 0.062 ns and the 25 even stages rise from 0.05 ns in 0.104 ns: 4.144 ns, ending on a rise
// of 0.1 ns. A falling input of 0.2 ns gives 0.134 + 24 x 0.104 + 25 x 0.062 = 4.18 ns, ending on a fall of
// 0.05 ns. Exchanged input slews would give 4.16 and 4.164 ns.
TEST(ChainSta, HandTimedLoadedChain) {
  constexpr double load = 4 * 0.002;  // pF
  double riseTransition = 0.02 + 10 * load;
  double fallTransition = 0.01 + 5 * load;
  auto cellRise = [&](double slew) { return 0.03 + 0.2 * slew + 8 * load; };
  auto cellFall = [&](double slew) { return 0.02 + 0.1 * slew + 4 * load; };
  double riseDelay = cellFall(0.04) + 24 * cellFall(riseTransition) + 25 * cellRise(fallTransition);
  double fallDelay = cellRise(0.2) + 24 * cellRise(fallTransition) + 25 * cellFall(riseTransition);
  EXPECT_NEAR(riseDelay, 4.144, 1e-12);
  EXPECT_NEAR(fallDelay, 4.18, 1e-12);

  TemporaryFolder folder("chain_sta");
  auto design = ChainCheck::design(kInverter);
  writeTextFile(folder.path() / "chain.v", design.text());
  StaPathRequest request;
  request.script = sourceFolder / "sta" / "path_delay.tcl";
  request.liberty = casesFolder / "chain_inverter.lib";
  request.verilog = folder.path() / "chain.v";
  request.top = design.name();
  request.input = "n0";
  request.output = "n50";
  request.inputSlewRise = 0.04;
  request.inputSlewFall = 0.2;
  request.outputLoad = 0;
  request.log = folder.path() / "sta.txt";
  auto report = StaPathReport::run(request);
  EXPECT_EQ(report.rise.stages, 50);
  EXPECT_TRUE(report.rise.outputRises);
  EXPECT_FALSE(report.fall.outputRises);
  EXPECT_NEAR(report.rise.delay, riseDelay * 1e-9, 1e-6 * riseDelay * 1e-9);
  EXPECT_NEAR(report.fall.delay, fallDelay * 1e-9, 1e-6 * fallDelay * 1e-9);
  EXPECT_NEAR(report.rise.slew, riseTransition * 1e-9, 1e-6 * riseTransition * 1e-9);
  EXPECT_NEAR(report.fall.slew, fallTransition * 1e-9, 1e-6 * fallTransition * 1e-9);
}

// The generator's four-stage chain deck at 1.80 V with the kit's ramp against loaded_chain_by_hand.sp, which
// builds the same circuit from nested subcircuits with its own sources and measures with when. Its step is
// a quarter of the generator's 1 ps, which is about a fiftieth of the chain's fall transition. The rising
// input is 50 ps and the falling one 200 ps, so the two edges' delays and end slews differ by far more than
// 1 %.
TEST(LoadedChainDeckSimulation, FourStagesAt1v80AgainstAHandWrittenDeck) {
  TemporaryFolder folder("chain_deck");
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  auto netlist = netlist::NetlistPreparer(spice, folder.path() / "netlists").prepare(kInverter);
  auto include = run::SpiceRunner::includePath(netlist, folder.path() / "work");

  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  std::vector<ChainTransient> transients = {{true, 50e-12, 100e-12, 1e-9, 1e-12},
                                            {false, 200e-12, 100e-12, 1e-9, 1e-12}};
  LoadedChainDeck deck("chain_four_stages", kInverter, spice.subcircuit(kInverter).ports, 4);
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "loaded_chain.sp"),
                               {location.modelLibrary(), "tt", include, 25}, thresholds, 1.8,
                               deck::DriverWaveform::ramp(), transients);
  std::string byHand = deck::DeckTemplate::load(casesFolder / "loaded_chain_by_hand.sp")
                           .fill({{"models", location.modelLibrary().string()}, {"netlist", include.string()}});

  run::SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 2);
  auto outcomes = runner.run({{"chain_four_stages", text, 2}, {"loaded_chain_by_hand", byHand, 1}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  const auto& rise = outcomes[0].result.points.at(0);
  const auto& fall = outcomes[0].result.points.at(1);
  const auto& hand = outcomes[1].result.points.at(0);
  EXPECT_EQ(rise.fields.at("edge"), "rise");
  EXPECT_EQ(fall.fields.at("edge"), "fall");

  double handRiseDelay = hand.value("rise_delay");
  double handFallDelay = hand.value("fall_delay");
  double handRiseSlew = hand.value("rise_transition");
  double handFallSlew = hand.value("fall_transition");
  EXPECT_GT(std::fabs(handRiseDelay - handFallDelay) / handRiseDelay, 0.1);
  EXPECT_GT(std::fabs(handRiseSlew - handFallSlew) / handRiseSlew, 0.1);
  EXPECT_NEAR(rise.value("delay"), handRiseDelay, 0.01 * handRiseDelay);
  EXPECT_NEAR(fall.value("delay"), handFallDelay, 0.01 * handFallDelay);
  EXPECT_NEAR(rise.value("transition"), handRiseSlew, 0.01 * handRiseSlew);
  EXPECT_NEAR(fall.value("transition"), handFallSlew, 0.01 * handFallSlew);
}

// Whole checks on a made-up project root. A check that could not run exits 2, apart from a judged miss's 1.

TEST(ChainCheckRun, MissingDriverTableFails) {
  ChainCheckRoot root("no_driver", casesFolder / "chain_inverter.lib", {});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: the driver table could not be read: no table "),
            std::string::npos)
      << output;
  EXPECT_EQ(output.find("deck "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, MissingDriverCornerFails) {
  ChainCheckRoot root("no_driver_corner", casesFolder / "chain_inverter.lib", {"tt_025C_0v60"});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: the driver table has no corner tt_025C_0v40"),
            std::string::npos)
      << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, MissingLibertyFails) {
  ChainCheckRoot root("no_liberty", {}, {"tt_025C_0v40"});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: "), std::string::npos) << output;
  EXPECT_NE(output.find("tt_025C_0v40.lib"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, OpenStaWarningFails) {
  ChainCheckRoot root("warning", casesFolder / "chain_warning.lib", {"tt_025C_0v40"});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("OpenSTA line not understood: Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("deck "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, NoComparisonFails) {
  ChainCheckRoot noInverter("no_inverter", casesFolder / "chain_inverter.lib", {"tt_025C_0v40"});
  noInverter.config().libraries[0].cells = {"nand2_1"};
  auto [status, output] = noInverter.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("sky130_fd_sc_hd: no inv_1, not compared"), std::string::npos) << output;
  EXPECT_NE(output.find("could not run: no chain was timed"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;

  // At the corner the kit ships the decks keep the kit's ramp, and the chain is not compared
  ChainCheckRoot kitCorner("kit_corner", casesFolder / "chain_inverter.lib", {"tt_025C_0v40"}, "tt_025C_1v80");
  std::tie(status, output) = kitCorner.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("sky130_fd_sc_hd tt_025C_1v80: the kit ships this corner, not compared"), std::string::npos)
      << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

// A four-stage chain at 0.40 V: chain_inverter.lib's nanoseconds are far from the real inverter's
// microseconds, so both edges reach ngspice, are compared and miss
TEST(ChainCheckRun, LibertyFarFromTheCellMisses) {
  ChainCheckRoot root("far", casesFolder / "chain_inverter.lib", {"tt_025C_0v40"});
  auto [status, output] = root.checkShortChain();
  EXPECT_EQ(status, 1) << output;
  EXPECT_EQ(output.find("could not run"), std::string::npos) << output;
  EXPECT_NE(output.find("deck chain_sky130_fd_sc_hd_tt_025C_0v40: 2 transients, "), std::string::npos) << output;
  EXPECT_NE(output.find("FAIL sky130_fd_sc_hd tt_025C_0v40 rise: delay STA "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
  auto table = CsvTable::read(root.csv());
  ASSERT_EQ(table.rows().size(), 2u);
  EXPECT_EQ(table.text(0, "edge"), "rise");
  EXPECT_EQ(table.text(1, "edge"), "fall");
  EXPECT_NEAR(table.number(0, "input_slew_s"), 2.4e-5, 1e-15);
  EXPECT_NEAR(table.number(1, "input_slew_s"), 6.5e-6, 1e-15);
  EXPECT_GT(table.number(0, "spice_delay_s"), 1e-6);
  EXPECT_GT(table.number(1, "spice_delay_s"), 1e-6);
  EXPECT_EQ(table.text(0, "verdict"), "fail");
  EXPECT_EQ(table.text(1, "verdict"), "fail");
}

// A driver table whose edges are a thousand times too fast gives a window that the chain cannot switch in,
// nor in the retry four times longer
TEST(ChainCheckRun, WindowTooShortTwiceFails) {
  ChainCheckRoot root("short_window", casesFolder / "chain_inverter.lib", {"tt_025C_0v40"}, "tt_025C_0v40", 2.4e-8,
                      6.5e-9);
  auto [status, output] = root.checkShortChain();
  EXPECT_EQ(status, 2) << output;
  EXPECT_NE(output.find("deck chain_sky130_fd_sc_hd_tt_025C_0v40: 2 transients, "), std::string::npos) << output;
  EXPECT_NE(output.find("deck chain_sky130_fd_sc_hd_tt_025C_0v40_window4: 2 transients, "), std::string::npos)
      << output;
  EXPECT_NE(output.find("missed a crossing in a window four times longer"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}
