// ----------------------------------------------------------------------------
// PowerCheckTest.cpp
// Power check: bounds, reads, lookups, sums, decks and simulations
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "check/BenchStaticDeck.h"
#include "check/BoundedTable.h"
#include "check/OffCurrentDeck.h"
#include "check/PowerChainDeck.h"
#include "check/PowerCheck.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "flow/RunConfig.h"
#include "kit/KitLocation.h"
#include "measure/Corner.h"
#include "measure/LeakageMeter.h"
#include "measure/LogicFunction.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/ResultParser.h"
#include "run/SpiceRunner.h"
#include "tavlo/PowerCheckRun.h"
#include "variation/FailureBench.h"
#include "variation/PhaseSequence.h"

#include "StaCheckRoot.h"
#include "TemporaryFolder.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::TemporaryFolder;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "power";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";
const std::string kMadeUp = "made_up__inv_1";
const std::vector<std::string> kInverterPorts{"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

// One comparison whose value is ratio times its second value
PowerComparison comparison(PowerPart part, double lower, double upper, double ratio, const std::string& item = "row",
                           double second = 2e-15) {
  PowerComparison made;
  made.part = part;
  made.library = "sky130_fd_sc_hd";
  made.corner = "tt_025C_0v40";
  made.item = item;
  made.unit = "J";
  made.value = ratio * second;
  made.second = second;
  made.lowerBound = lower;
  made.upperBound = upper;
  return made;
}

PowerComparison leakage(double ratio) {
  return comparison(PowerPart::Leakage, -PowerCheck::kLeakageBound, PowerCheck::kLeakageBound, ratio);
}

PowerComparison chain(double ratio, double second = 2e-15) {
  return comparison(PowerPart::InternalPower, -PowerCheck::kInternalPowerBound, PowerCheck::kInternalPowerBound, ratio,
                    "row", second);
}

PowerComparison energy(double ratio) {
  return comparison(PowerPart::Energy, -PowerCheck::kEnergyBound, PowerCheck::kEnergyBound, ratio);
}

PowerComparison leakagePart(double ratio) {
  return comparison(PowerPart::Energy, PowerCheck::kLeakagePartLower, PowerCheck::kLeakagePartUpper, ratio);
}

// The stages of one source of a four-stage chain on the made-up inverter: stages 1 and 3 fall, 2 and 4 rise
std::vector<ChainStage> madeUpStages(bool rising) {
  std::vector<ChainStage> stages;
  for (int stage = 1; stage <= 4; ++stage) {
    bool rises = stage % 2 == 0;
    if (rises != rising)
      continue;
    ChainStage entry;
    entry.number = stage;
    entry.outputRises = rises;
    entry.inputSlew = rises ? 15e-9 + 1e-9 * stage : 30e-9 + 1e-9 * stage;
    entry.load = rises ? 4.1e-15 : 4.2e-15;
    entry.chargedCapacitance = 4.4e-15;
    stages.push_back(entry);
  }
  return stages;
}

// A made-up subcircuit read from text
netlist::Subcircuit subcircuit(const std::string& cards) {
  std::string text = ".subckt made_up__inv_1 A VGND VNB VPB VPWR Y\n" + cards + ".ends\n";
  return netlist::SpiceLibrary::fromText(text, "made_up.spice").subcircuit("made_up__inv_1");
}

// A project root with everything that the power check reads of sky130_fd_sc_hd: the cut inv_1, the run's
// model library, the 0.40 V and 0.60 V Liberty files and the tables that the sample run wrote
class PowerRoot {
public:
  explicit PowerRoot(const std::string& name) : folder_("power_" + name) {
    const fs::path& root = folder_.path();
    fs::path runFolder = this->runFolder();
    fs::create_directories(root / "templates");
    for (const char* file : {"off_current.sp", "power_chain.sp", "failure_pass.sp"})
      fs::copy_file(sourceFolder / "templates" / file, root / "templates" / file);

    auto location = kit::KitLocation::find("sky130_fd_sc_hd");
    netlist::SpiceLibrary spice(location.netlistFile());
    netlist::NetlistPreparer(spice, runFolder / "netlists").prepare(kInverter);
    fs::create_directories(runFolder / "lib" / "sky130_fd_sc_hd");
    fs::create_directories(runFolder / "tables");
    place("hd_inv_0v40.lib", "lib/sky130_fd_sc_hd/tt_025C_0v40.lib");
    place("hd_inv_0v60.lib", "lib/sky130_fd_sc_hd/tt_025C_0v60.lib");
    place("capacitance_hd.csv", "tables/capacitance_sky130_fd_sc_hd.csv");
    place("driver_hd.csv", "tables/driver_sky130_fd_sc_hd.csv");
    place("energy_hd.csv", "tables/energy_sky130_fd_sc_hd.csv");
    place("cycle_hd.csv", "tables/cycle_sky130_fd_sc_hd.csv");
    place("margins.csv", "tables/margins.csv");

    config_.name = "power_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = {"inv_1"};
    request.corners = {"tt_025C_0v60", "tt_025C_0v40"};
    request.failureCells = {"inv_1"};
    config_.libraries.push_back(request);
    MonteCarloRequest monteCarlo;
    monteCarlo.seed = 20261;
    monteCarlo.samples = 50;
    monteCarlo.temperature = 25;
    monteCarlo.supplies = {0.4};
    monteCarlo.libraries = {"sky130_fd_sc_hd"};
    config_.monteCarlo = monteCarlo;
    tavlo::test::writeRunModels(root, config_);
  }

  fs::path runFolder() const { return folder_.path() / "build" / "power_test"; }
  const fs::path& path() const { return folder_.path(); }
  const RunConfig& config() const { return config_; }

  // A case file in place of one of the run's files, or the run's file removed for an empty case
  void place(const std::string& caseFile, const std::string& runFile) const {
    fs::remove(runFolder() / runFile);
    if (!caseFile.empty())
      fs::copy_file(casesFolder / caseFile, runFolder() / runFile);
  }

  // Exit status and standard output of the whole check
  std::pair<int, std::string> check() const {
    ::testing::internal::CaptureStdout();
    int status = runPowerCheck(folder_.path(), config_, 2);
    return {status, ::testing::internal::GetCapturedStdout()};
  }

  std::string csv() const { return readTextFile(runFolder() / "checks" / "power.csv"); }

private:
  TemporaryFolder folder_;
  RunConfig config_;
};

const std::string kCsvHeader =
    "part,library,corner,item,unit,value,second_value,error_pct,lower_bound_pct,upper_bound_pct,verdict\n";

size_t countOf(const std::string& text, const std::string& word) {
  size_t count = 0;
  for (size_t at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
    ++count;
  return count;
}

// A check that could not run: exit 2, the problem named, nothing compared and the last line FAIL
void expectCouldNotRun(const PowerRoot& root, const std::string& problem, size_t problems) {
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2) << output;
  EXPECT_NE(output.find(problem), std::string::npos) << output;
  EXPECT_EQ(countOf(output, "could not run: "), problems) << output;
  EXPECT_EQ(output.find("PASS "), std::string::npos) << output;
  EXPECT_NE(output.find("no power figure was compared"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "power check FAIL") << output;
  EXPECT_EQ(root.csv(), kCsvHeader);
}

}  // namespace

// Bounds

TEST(PowerCheck, LeakageBoundIsFivePercent) {
  for (double ratio : {1.0499, 0.9501, 1.0})
    EXPECT_TRUE(PowerCheck::judge({leakage(ratio)}).passed) << ratio;
  for (double ratio : {1.0501, 0.9499, 2.0, 0.5}) {
    EXPECT_FALSE(PowerCheck::judge({leakage(ratio)}).passed) << ratio;
    EXPECT_FALSE(leakage(ratio).passed()) << ratio;
  }
  EXPECT_NEAR(leakage(1.0499).error(), 0.0499, 1e-12);
}

// The falling source's energy is negative: the same ratios hold for negative values, and a sign that differs
// fails
TEST(PowerCheck, InternalPowerBoundIsFivePercent) {
  for (double second : {2e-15, -5e-16}) {
    for (double ratio : {1.0499, 0.9501})
      EXPECT_TRUE(PowerCheck::judge({chain(ratio, second)}).passed) << ratio << " " << second;
    for (double ratio : {1.0501, 0.9499, 2.0, 0.5, -1.0})
      EXPECT_FALSE(PowerCheck::judge({chain(ratio, second)}).passed) << ratio << " " << second;
  }
}

TEST(PowerCheck, EnergyBoundIsFivePercent) {
  for (double ratio : {1.0499, 0.9501})
    EXPECT_TRUE(PowerCheck::judge({energy(ratio)}).passed) << ratio;
  for (double ratio : {1.0501, 0.9499, 2.0, 0.5})
    EXPECT_FALSE(PowerCheck::judge({energy(ratio)}).passed) << ratio;
}

// The Monte Carlo means of 50 samples lay from 1.04 to 1.71 times the nominal; each passes, and each doubled
// or halved fails
TEST(PowerCheck, LeakagePartBoundIsMinusFiveToPlusEightyPercent) {
  for (double ratio : {0.9501, 1.7999, 1.04, 1.71, 1.34, 1.19})
    EXPECT_TRUE(PowerCheck::judge({leakagePart(ratio)}).passed) << ratio;
  for (double ratio : {0.9499, 1.8001, 2 * 1.04, 2 * 1.71, 1.04 / 2, 1.71 / 2})
    EXPECT_FALSE(PowerCheck::judge({leakagePart(ratio)}).passed) << ratio;
}

TEST(PowerCheck, WorstRowInEitherOrder) {
  // 3% of 5% against -4% of 5%
  std::vector<PowerComparison> rows{chain(1.03, 2e-15), energy(0.96)};
  rows[0].item = "first";
  rows[1].item = "second";
  for (int order = 0; order < 2; ++order) {
    auto verdict = PowerCheck::judge(rows);
    ASSERT_TRUE(verdict.worst.has_value());
    EXPECT_EQ(rows[*verdict.worst].item, "second") << order;
    EXPECT_NEAR(verdict.worstShare, 0.8, 1e-9) << order;
    EXPECT_TRUE(verdict.passed);
    std::swap(rows[0], rows[1]);
  }

  // Against its own side of the bound, +60% of +80% is less than -4% of -5%, and -4.5% of -5% is more
  rows = {leakagePart(1.60), leakagePart(0.955)};
  rows[0].item = "high";
  rows[1].item = "low";
  for (int order = 0; order < 2; ++order) {
    auto verdict = PowerCheck::judge(rows);
    EXPECT_EQ(rows[*verdict.worst].item, "low") << order;
    EXPECT_NEAR(verdict.worstShare, 0.9, 1e-9) << order;
    std::swap(rows[0], rows[1]);
  }

  // A failing row is the worst whatever comes before it
  rows = {energy(1.02), leakage(1.06)};
  rows[1].item = "failing";
  for (int order = 0; order < 2; ++order) {
    auto verdict = PowerCheck::judge(rows);
    EXPECT_EQ(rows[*verdict.worst].item, "failing") << order;
    EXPECT_FALSE(verdict.passed);
    std::swap(rows[0], rows[1]);
  }
}

TEST(PowerCheck, NothingOrAnUnusableValueFails) {
  EXPECT_FALSE(PowerCheck::judge({}).passed);
  EXPECT_FALSE(PowerCheck::judge({}).worst.has_value());
  auto zero = energy(1);
  zero.second = 0;
  EXPECT_THROW(zero.error(), Error);
  EXPECT_THROW(PowerCheck::judge({zero}), Error);
  auto notANumber = energy(1);
  notANumber.value = NAN;
  EXPECT_THROW(notANumber.passed(), Error);
  auto oneSided = energy(1);
  oneSided.lowerBound = 0.01;
  EXPECT_THROW(oneSided.error(), Error);
  EXPECT_EQ(partName(PowerPart::Leakage), "leakage");
  EXPECT_EQ(partName(PowerPart::InternalPower), "internal_power");
  EXPECT_EQ(partName(PowerPart::Energy), "energy");
}

// Lookups

// Corners all differ; off the grid on both axes, in the last interval of each and in the first
TEST(BoundedTable, OffTheGridInBothAxesAndInTheLastInterval) {
  BoundedTable table("case", {10e-9, 20e-9, 40e-9}, {1e-15, 4e-15, 16e-15},
                     {0.40, 0.42, 0.46, 0.38, 0.41, 0.45, 0.35, 0.39, 0.44});

  // Slew at 3/4 of 20 to 40 ns, load at 1/4 of 4 to 16 fF: 0.42 + (0.4025 - 0.42) * 0.75
  EXPECT_NEAR(table.findValue(35e-9, 7e-15), 0.406875, 1e-12);
  // Slew at 1/5 of 10 to 20 ns, load at 1/2 of 1 to 4 fF: 0.41 + (0.395 - 0.41) * 0.2
  EXPECT_NEAR(table.findValue(12e-9, 2.5e-15), 0.407, 1e-12);
  EXPECT_NEAR(table.findValue(20e-9, 4e-15), 0.41, 1e-12);
  EXPECT_NEAR(table.findValue(40e-9, 16e-15), 0.44, 1e-12);
  EXPECT_NEAR(table.findValue(10e-9, 16e-15), 0.46, 1e-12);

  // Outside on either axis
  EXPECT_THROW(table.findValue(45e-9, 7e-15), Error);
  EXPECT_THROW(table.findValue(9e-9, 7e-15), Error);
  EXPECT_THROW(table.findValue(35e-9, 0.5e-15), Error);
  EXPECT_THROW(table.findValue(35e-9, 17e-15), Error);
  EXPECT_THROW(table.findValue(NAN, 7e-15), Error);

  // Clamped onto the grid for estimates only
  EXPECT_NEAR(table.findClampedValue(45e-9, 0.5e-15), 0.35, 1e-12);
  EXPECT_NEAR(table.findClampedValue(35e-9, 7e-15), 0.406875, 1e-12);
  EXPECT_THROW(BoundedTable().findValue(1e-9, 1e-15), Error);
  EXPECT_THROW(BoundedTable("short", {1e-9, 2e-9}, {1e-15, 2e-15}, {1, 2, 3}), Error);
  EXPECT_THROW(BoundedTable("unordered", {2e-9, 1e-9}, {1e-15, 2e-15}, {1, 2, 3, 4}), Error);
}

// The written internal power in joules, off the grid in both axes and in the last interval
TEST(PowerCheck, WrittenPowerInterpolatesInJoules) {
  auto power = PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kMadeUp);
  EXPECT_NEAR(power.risePower.findValue(35e-9, 7e-15), 0.406875e-15, 1e-28);
  // -0.075 + (-0.1025 + 0.075) * 0.75 fJ
  EXPECT_NEAR(power.fallPower.findValue(35e-9, 7e-15), -0.095625e-15, 1e-28);
  EXPECT_NEAR(power.risePower.findValue(12e-9, 2.5e-15), 0.407e-15, 1e-28);
  EXPECT_THROW(power.risePower.findValue(45e-9, 7e-15), Error);
}

// Reads

TEST(PowerCheck, ReadsTheMadeUpInverter) {
  auto power = PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kMadeUp);
  EXPECT_EQ(power.cell, kMadeUp);
  EXPECT_EQ(power.input, "A");
  EXPECT_EQ(power.output, "Y");
  EXPECT_DOUBLE_EQ(power.voltage, 0.6);
  EXPECT_DOUBLE_EQ(power.temperature, 25);
  EXPECT_DOUBLE_EQ(power.thresholds.slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(power.thresholds.slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(power.thresholds.slewDerate, 1);
  EXPECT_NEAR(power.leakageLow, 2e-11, 1e-24);
  EXPECT_NEAR(power.leakageHigh, 5e-12, 1e-24);
  EXPECT_NEAR(power.riseCapacitance, 1.1e-15, 1e-28);
  EXPECT_NEAR(power.fallCapacitance, 1.2e-15, 1e-28);
  EXPECT_NEAR(power.cellRise.findValue(40e-9, 1e-15), 60e-9, 1e-20);
  EXPECT_NEAR(power.fallTransition.findValue(10e-9, 16e-15), 40e-9, 1e-20);
}

TEST(PowerCheck, ReadsTheWrittenInverterOfTheSample) {
  auto power = PowerCheck::readInverter(casesFolder / "hd_inv_0v60.lib", kInverter);
  EXPECT_DOUBLE_EQ(power.voltage, 0.6);
  EXPECT_NEAR(power.leakageLow, 2.36436e-14, 1e-26);
  EXPECT_NEAR(power.leakageHigh, 7.14636e-15, 1e-26);
  EXPECT_NEAR(power.riseCapacitance, 1.169263333e-15, 1e-27);
  EXPECT_NEAR(power.risePower.findValue(18.91885068e-9, 0.5e-15), 3.99215203e-16, 1e-27);
  EXPECT_NEAR(power.fallPower.findValue(18.91885068e-9, 0.5e-15), -1.037644905e-16, 1e-27);
  EXPECT_EQ(power.risePower.slews().size(), 13u);
}

TEST(PowerCheck, MissingOrGarbledLibertyFails) {
  for (const char* name : {"no_such_file.lib", "truncated_0v40.lib", "made_up_no_high_leakage.lib",
                           "made_up_no_fall_power.lib"})
    EXPECT_THROW(PowerCheck::readInverter(casesFolder / name, name[0] == 'm' ? kMadeUp : kInverter), Error) << name;
  EXPECT_THROW(PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kInverter), Error);
}

TEST(PowerCheck, EnergyRowOfTheTable) {
  auto row = PowerCheck::readEnergyRow(casesFolder / "energy_hd.csv", "inv_1", "tt_025C_0v40");
  EXPECT_DOUBLE_EQ(row.voltage, 0.4);
  EXPECT_EQ(row.samples, 50);
  EXPECT_EQ(row.operations, 1);
  EXPECT_DOUBLE_EQ(row.energy, 1.03666696e-15);
  EXPECT_DOUBLE_EQ(row.dynamic, 1.008505866e-15);
  EXPECT_DOUBLE_EQ(row.leakage, 2.816109415e-17);
  EXPECT_THROW(PowerCheck::readEnergyRow(casesFolder / "energy_hd.csv", "inv_2", "tt_025C_0v40"), Error);
  EXPECT_THROW(PowerCheck::readEnergyRow(casesFolder / "energy_hd.csv", "inv_1", "tt_025C_0v60"), Error);
  EXPECT_THROW(PowerCheck::readEnergyRow(casesFolder / "energy_garbled.csv", "inv_1", "tt_025C_0v40"), Error);
  EXPECT_THROW(PowerCheck::readEnergyRow(casesFolder / "no_such_file.csv", "inv_1", "tt_025C_0v40"), Error);
  EXPECT_THROW(PowerCheck::readEnergyRow(casesFolder / "capacitance_hd.csv", "inv_1", "tt_025C_0v40"), Error);
}

TEST(PowerCheck, FullSwingOfTheTable) {
  fs::path table = casesFolder / "capacitance_hd.csv";
  EXPECT_DOUBLE_EQ(PowerCheck::readFullSwing(table, "tt_025C_0v40", kInverter, "A", "rise"), 1.3910725e-15);
  EXPECT_DOUBLE_EQ(PowerCheck::readFullSwing(table, "tt_025C_0v60", kInverter, "A", "fall"), 1.433145e-15);
  EXPECT_THROW(PowerCheck::readFullSwing(table, "tt_025C_0v40", kInverter, "B", "rise"), Error);
  for (const char* name : {"capacitance_garbled.csv", "no_such_file.csv"})
    EXPECT_THROW(PowerCheck::readFullSwing(casesFolder / name, "tt_025C_0v40", kInverter, "A", "rise"), Error) << name;
}

// Sums

// 0.6 V, a window of 5 us, the stages switching at 2 us on average; the tail's charge is the end current's
TEST(PowerCheck, SourceEnergyLessItsLeakage) {
  SourceReadings readings{-1e-14, -6e-14 * 0.5e-6, -2e-13, -6e-14};
  auto energy = PowerCheck::sourceEnergy(readings, 0.6, 5e-6, 2e-6);
  EXPECT_NEAR(energy.supply, 6e-15, 1e-28);
  EXPECT_NEAR(energy.leakage, 0.6 * (2e-13 * 2e-6 + 6e-14 * 3e-6), 1e-30);
  EXPECT_NEAR(energy.net, 6e-15 - 3.48e-19, 1e-28);
  EXPECT_NEAR(energy.tailExcess, 0, 1e-30);
  EXPECT_TRUE(energy.settled);

  // A tail that still switches 0.1% of the net energy is not static
  readings.tailCharge -= 1.001e-3 * energy.net / 0.6;
  EXPECT_FALSE(PowerCheck::sourceEnergy(readings, 0.6, 5e-6, 2e-6).settled);
  EXPECT_THROW(PowerCheck::sourceEnergy(readings, 0.6, 5e-6, 6e-6), Error);
  EXPECT_THROW(PowerCheck::sourceEnergy(readings, 0, 5e-6, 2e-6), Error);
}

TEST(PowerCheck, SourceSumOfOneEdge) {
  auto power = PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kMadeUp);
  ChainStage rising{2, true, 20e-9, 4e-15, 4.4e-15};
  ChainStage falling{1, false, 20e-9, 4e-15, 4.4e-15};
  auto sum = PowerCheck::sourceSum({rising, rising}, power, 0.6, false);
  EXPECT_NEAR(sum.internal, 2 * 0.41e-15, 1e-28);
  EXPECT_NEAR(sum.loadEnergy, 2 * 4.4e-15 * 0.36, 1e-28);
  sum = PowerCheck::sourceSum({falling}, power, 0.6, false);
  EXPECT_NEAR(sum.internal, -0.08e-15, 1e-28);
  EXPECT_EQ(sum.loadEnergy, 0);
  EXPECT_NEAR(PowerCheck::sourceSum({falling}, power, 0.6, true).internal, 0.41e-15, 1e-28);
  EXPECT_THROW(PowerCheck::sourceSum({rising, falling}, power, 0.6, false), Error);
  EXPECT_THROW(PowerCheck::sourceSum({}, power, 0.6, false), Error);
  rising.inputSlew = 50e-9;
  EXPECT_THROW(PowerCheck::sourceSum({rising}, power, 0.6, false), Error);
}

// A simulated energy 1% above the written sums passes on both sources; the made-up Liberty with rise_power
// and fall_power exchanged misses on both
TEST(PowerCheck, ExchangedMadeUpTablesFailTheChainComparison) {
  auto written = PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kMadeUp);
  auto exchanged = PowerCheck::readInverter(casesFolder / "made_up_inv_exchanged.lib", kMadeUp);
  for (bool rising : {true, false}) {
    auto stages = madeUpStages(rising);
    double simulated = 1.01 * PowerCheck::sourceSum(stages, written, 0.6, false).total();
    auto row = chain(1, simulated);
    row.value = PowerCheck::sourceSum(stages, written, 0.6, false).total();
    EXPECT_TRUE(row.passed()) << rising;
    row.value = PowerCheck::sourceSum(stages, exchanged, 0.6, false).total();
    EXPECT_FALSE(row.passed()) << rising << " " << row.error();
    EXPECT_DOUBLE_EQ(row.value, PowerCheck::sourceSum(stages, written, 0.6, true).total());
  }
}

// 0.6 V, a ramp whose 20% to 80% time is 20 ns, four loads: rise_power at 4.4 fF and fall_power at 4.8 fF
TEST(PowerCheck, HandEnergyOfOneOperation) {
  auto power = PowerCheck::readInverter(casesFolder / "made_up_inv.lib", kMadeUp);
  double ramp = 20e-9 / 0.6;
  EXPECT_NEAR(PowerCheck::rampSlew(ramp, power.thresholds, true), 20e-9, 1e-21);
  auto hand = PowerCheck::handEnergy(power, 1.4e-15, 4, ramp, 0.6, 3e-14, 1e-14, 1e-3);
  double rise = (0.41 + 0.04 * 0.4 / 12) * 1e-15;
  double fall = (-0.08 + 0.02 * 0.8 / 12) * 1e-15;
  EXPECT_NEAR(hand.loadCapacitance, 5.6e-15, 1e-28);
  EXPECT_NEAR(hand.ownCapacitance, (rise + fall) / 0.36, 1e-27);
  EXPECT_NEAR(hand.leakage, 0.6 * 4e-14 * 1e-3, 1e-28);
  EXPECT_NEAR(hand.dynamic(), 5.6e-15 * 0.36 + rise + fall, 1e-27);
  EXPECT_NEAR(hand.total(), hand.dynamic() + 2.4e-17, 1e-27);

  // Off the grid, or without a current
  EXPECT_THROW(PowerCheck::handEnergy(power, 1.4e-15, 4, 100e-9, 0.6, 3e-14, 1e-14, 1e-3), Error);
  EXPECT_THROW(PowerCheck::handEnergy(power, 1.4e-15, 20, ramp, 0.6, 3e-14, 1e-14, 1e-3), Error);
  EXPECT_THROW(PowerCheck::handEnergy(power, 1.4e-15, 4, ramp, 0.6, 0, 1e-14, 1e-3), Error);
}

// Decks

TEST(OffCurrentDeck, BiasesEachDeviceOff) {
  auto inverter = subcircuit("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                             "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n");
  OffCurrentDeck deck("off_case", inverter, "A", "Y");
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "off_current.sp"),
                               {"models.lib", "tt", {}, 25}, 0.4, 1e-15);
  EXPECT_NE(text.find("vnfet vdd nfet_drain 0\nxnfet 0 0 nfet_drain 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("vpfet vdd pfet_source 0\nxpfet pfet_source vdd 0 pfet_source sky130_fd_pr__pfet_01v8_hvt"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("vvdd vdd 0 0.4\n"), std::string::npos);
  EXPECT_NE(text.find(".option gmin=1e-15\n"), std::string::npos);
  EXPECT_NE(text.find("point=0 nfet=$&nfet pfet=$&pfet"), std::string::npos);

  // The hdll order of terminals
  auto hdll = subcircuit("XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15\n"
                         "XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18\n");
  auto offTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "off_current.sp");
  text = OffCurrentDeck("off_case", hdll, "A", "Y").text(offTemplate, {"models.lib", "tt", {}, 25}, 0.4, 1e-15);
  EXPECT_NE(text.find("xnfet nfet_drain 0 0 0 sky130_fd_pr__nfet_01v8"), std::string::npos) << text;
  EXPECT_NE(text.find("xpfet 0 vdd pfet_source pfet_source sky130_fd_pr__pfet_01v8_hvt"), std::string::npos) << text;
}

TEST(OffCurrentDeck, RefusesAnythingButOneNfetAndOnePfet) {
  const std::string nfet = "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  const std::string pfet = "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
  EXPECT_THROW(OffCurrentDeck("off", subcircuit(nfet), "A", "Y"), Error);
  EXPECT_THROW(OffCurrentDeck("off", subcircuit(nfet + pfet + "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"),
                              "A", "Y"),
               Error);
  EXPECT_THROW(OffCurrentDeck("off", subcircuit(nfet + "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"), "A", "Y"),
               Error);
  const std::string internalNode = "X0 VGND A mid VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n";
  EXPECT_THROW(OffCurrentDeck("off", subcircuit(internalNode + pfet), "A", "Y"), Error);
  EXPECT_THROW(OffCurrentDeck("off", subcircuit("X0 VPWR A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n" + pfet), "A", "Y"),
               Error);
  EXPECT_NO_THROW(OffCurrentDeck("off", subcircuit(nfet + pfet), "A", "Y"));
}

TEST(PowerChainDeck, AlternatesSourcesAndMeasuresEveryStage) {
  PowerChainDeck deck("chain_case", kInverter, kInverterPorts, "A", "Y");
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  PowerChainEdge rising{true, 100e-9, 200e-9, 5e-6, 1e-9};
  PowerChainEdge falling{false, 50e-9, 200e-9, 5e-6, 1e-9};
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "power_chain.sp"),
                               {"models.lib", "tt", "inv.spice", 25}, thresholds, 0.6, 3e-15,
                               deck::DriverWaveform::ramp(), {rising, falling});
  EXPECT_NE(text.find("x1 n0 vgnd vgnd vodd vodd n1 " + kInverter + "\nc1 n1 0 3e-15\n"), std::string::npos) << text;
  EXPECT_NE(text.find("x2 n1 vgnd vgnd veven veven n2 " + kInverter + "\n"), std::string::npos);
  EXPECT_NE(text.find("x10 n9 vgnd vgnd veven veven n10 " + kInverter + "\n"), std::string::npos);
  EXPECT_NE(text.find("x11 n10 vgnd vgnd vlast vlast n11 " + kInverter + "\nc11 n11 0 3e-15\n"), std::string::npos);
  EXPECT_EQ(text.find("x12 "), std::string::npos);

  // The ramp's full swing lasts 100 ns / 0.6 from 200 ns
  EXPECT_NE(text.find("alter @vchain[pwl] = [ 0 0 2e-07 0 3.666666667e-07 0.6 ]\n"), std::string::npos) << text;
  EXPECT_NE(text.find("tran 1e-09 5e-06 0 1e-09\n"), std::string::npos);

  // On the first edge stage 1's input rises and its output falls, so stage 2's input falls; on the second it rises
  EXPECT_NE(text.find("meas tran slew1 trig v(n0) val=0.12 rise=1 targ v(n0) val=0.48 rise=1\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran cross1 when v(n1)=0.3 fall=1\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran slew2 trig v(n1) val=0.12 rise=1 targ v(n1) val=0.48 rise=1\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran cross10 when v(n10)=0.3 rise=1\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran slew2 trig v(n1) val=0.48 fall=1 targ v(n1) val=0.12 fall=1\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran charge_odd integ i(vodd) from=0 to=5e-06\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran tail_even integ i(veven) from=4.5e-06 to=5e-06\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran start_even find i(veven) at=1e-07\n"), std::string::npos);
  EXPECT_NE(text.find("meas tran end_odd find i(vodd) at=4.999e-06\n"), std::string::npos);
  EXPECT_NE(text.find("point=1 edge=fall slew_1=$&slew1 cross_1=$&cross1"), std::string::npos);

  // Which stages rise and which source feeds them
  EXPECT_FALSE(PowerChainDeck::outputRises(1, true));
  EXPECT_TRUE(PowerChainDeck::outputRises(2, true));
  EXPECT_TRUE(PowerChainDeck::outputRises(1, false));
  EXPECT_TRUE(PowerChainDeck::outputRises(0, true));
  EXPECT_TRUE(PowerChainDeck::onOddSource(9));
  EXPECT_FALSE(PowerChainDeck::onOddSource(10));

  // A port that is no rail, a window that ends with the edge, no edge
  EXPECT_THROW(PowerChainDeck("chain_case", kInverter, {"A", "B", "VGND", "VPWR", "Y"}, "A", "Y"), Error);
  EXPECT_THROW(PowerChainDeck("chain_case", kInverter, kInverterPorts, "A", "Z"), Error);
  PowerChainEdge tooShort{true, 100e-9, 200e-9, 360e-9, 1e-9};
  auto chainTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "power_chain.sp");
  deck::CircuitSetting circuit{"models.lib", "tt", "inv.spice", 25};
  EXPECT_THROW(deck.text(chainTemplate, circuit, thresholds, 0.6, 3e-15, deck::DriverWaveform::ramp(), {tooShort}),
               Error);
  EXPECT_THROW(deck.text(chainTemplate, circuit, thresholds, 0.6, 3e-15, deck::DriverWaveform::ramp(), {}), Error);
}

TEST(PowerChainDeck, ReadsEveryField) {
  run::PointResult result;
  result.point = 0;
  result.fields["edge"] = "rise";
  for (const char* source : {"odd", "even"})
    for (const char* field : {"charge_", "tail_", "start_", "end_"})
      result.fields[std::string(field) + source] = "-1e-14";
  for (int stage = 1; stage <= PowerChainDeck::kStages; ++stage) {
    result.fields["slew_" + std::to_string(stage)] = std::to_string(stage) + "e-08";
    result.fields["cross_" + std::to_string(stage)] = std::to_string(stage) + "e-07";
  }
  auto readings = PowerChainDeck::read(result, true);
  ASSERT_EQ(readings.inputTransitions.size(), 10u);
  EXPECT_DOUBLE_EQ(readings.inputTransitions[9], 1e-7);
  EXPECT_DOUBLE_EQ(readings.switchTimes[0], 1e-7);
  EXPECT_DOUBLE_EQ(readings.even.endCurrent, -1e-14);
  EXPECT_THROW(PowerChainDeck::read(result, false), Error);
  result.fields.erase("cross_7");
  EXPECT_THROW(PowerChainDeck::read(result, true), Error);
}

TEST(BenchStaticDeck, HoldsTheInputAtEachLevel) {
  auto sequence = variation::PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  variation::FailureBench bench("hd_inv_1", kInverter, kInverterPorts, "Y", kInverter, kInverterPorts, sequence,
                                "inv_1");
  BenchStaticDeck deck("bench_case", "sky130_fd_sc_hd", bench);
  variation::BenchPoint point;
  point.voltage = 0.4;
  point.vol = 0.0147784557;
  point.voh = 0.3853637963;
  point.phaseTime = 1e-3;
  point.ramp = 2e-5;
  point.maxStep = 1e-6;
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "failure_pass.sp"),
                               {"models.lib", "tt", 25, {"inv.spice"}}, point);
  EXPECT_NE(text.find(".lib \"models.lib\" tt\n.include \"inv.spice\"\n"), std::string::npos) << text;
  EXPECT_NE(text.find("vdut_inv_1 vdut_inv_1 0 0.4\nvvpwr vpwr 0 0.4\n"), std::string::npos) << text;
  EXPECT_NE(text.find("xdut_inv_1 inv_1_a vgnd vgnd vdut_inv_1 vdut_inv_1 inv_1_y " + kInverter), std::string::npos);
  EXPECT_NE(text.find("alter @vin_inv_1_a[pwl] = [ 0 0.0147784557 1 0.0147784557 ]\nop\n"
                      "let current = -i(vdut_inv_1)\n"
                      "echo \"@ deck=bench_case point=0 input=0.0147784557 current=$&current\"\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("alter @vin_inv_1_a[pwl] = [ 0 0.3853637963 1 0.3853637963 ]\nop\n"), std::string::npos);
  EXPECT_EQ(text.find("tran "), std::string::npos);

  auto nand = variation::PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A&B)"));
  variation::FailureBench twoInputs("hd_nand2_1", "nand", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}, "Y", kInverter,
                                    kInverterPorts, nand, "nand2_1");
  EXPECT_THROW(BenchStaticDeck("bench_case", "sky130_fd_sc_hd", twoInputs), Error);
}

// The whole check on a made-up root: an unreadable input fails before any deck runs

TEST(PowerCheckRun, MissingLibertyFails) {
  PowerRoot root("missing_liberty");
  root.place("", "lib/sky130_fd_sc_hd/tt_025C_0v40.lib");
  // The leakage and the energy part both read it
  expectCouldNotRun(root, "could not run: sky130_fd_sc_hd tt_025C_0v40: ", 2);
}

TEST(PowerCheckRun, TruncatedLibertyFails) {
  PowerRoot root("truncated_liberty");
  root.place("truncated_0v40.lib", "lib/sky130_fd_sc_hd/tt_025C_0v40.lib");
  expectCouldNotRun(root, "tt_025C_0v40.lib", 2);
}

TEST(PowerCheckRun, GarbledEnergyTableFails) {
  PowerRoot root("garbled_energy");
  root.place("energy_garbled.csv", "tables/energy_sky130_fd_sc_hd.csv");
  expectCouldNotRun(root, "could not run: sky130_fd_sc_hd energy per operation: ", 1);
  PowerRoot missing("missing_energy");
  missing.place("", "tables/energy_sky130_fd_sc_hd.csv");
  expectCouldNotRun(missing, "energy_sky130_fd_sc_hd.csv", 1);
}

TEST(PowerCheckRun, GarbledCapacitanceTableFails) {
  PowerRoot root("garbled_capacitance");
  root.place("capacitance_garbled.csv", "tables/capacitance_sky130_fd_sc_hd.csv");
  // The internal-power part reads it at 0.60 V and the energy part at 0.40 V
  expectCouldNotRun(root, "capacitance_sky130_fd_sc_hd.csv", 2);
}

TEST(PowerCheckRun, GarbledCycleTableFails) {
  PowerRoot root("garbled_cycle");
  root.place("cycle_garbled.csv", "tables/cycle_sky130_fd_sc_hd.csv");
  expectCouldNotRun(root, "cycle_sky130_fd_sc_hd.csv", 1);
  PowerRoot missing("missing_cycle");
  missing.place("", "tables/cycle_sky130_fd_sc_hd.csv");
  expectCouldNotRun(missing, "cycle_sky130_fd_sc_hd.csv", 1);
}

TEST(PowerCheckRun, MissingDriverTableFails) {
  PowerRoot root("missing_driver");
  root.place("", "tables/driver_sky130_fd_sc_hd.csv");
  expectCouldNotRun(root, "could not run: sky130_fd_sc_hd tt_025C_0v60: ", 1);
}

// Simulations

// hd inv_1 at 0.40 V on a run's model library: each device alone against the leakage meter's state in which
// it is off. The two states differ by far more than the bound, so exchanged states would fail.
TEST(OffCurrentSimulation, AgreesWithTheLeakageMeterAt400mV) {
  PowerRoot root("off_current");
  fs::path workFolder = root.runFolder() / "work";
  fs::path netlistFile = root.runFolder() / "netlists" / (kInverter + ".spice");
  run::SpiceRunner runner(workFolder, root.path() / "build" / "cache", 2);
  deck::CircuitSetting circuit{run::SpiceRunner::includePath(root.runFolder() / "models" / "models.lib", workFolder),
                               "tt", run::SpiceRunner::includePath(netlistFile, workFolder), 25};

  measure::CellSetup setup;
  setup.name = kInverter;
  setup.ports = kInverterPorts;
  setup.inputs = {"A"};
  setup.netlist = circuit.netlist;
  measure::LeakageMeter meter(runner, sourceFolder / "templates", circuit, "test");
  auto measured = meter.measure({setup}, {measure::Corner::parse("tt_025C_0v40")}).at(0).at(0);
  ASSERT_TRUE(measured.complete) << measured.failure;
  double low = 0.4 * measured.states.at(0).current;
  double high = 0.4 * measured.states.at(1).current;

  OffCurrentDeck deck("off_current_case", netlist::SpiceLibrary(netlistFile).subcircuit(kInverter), "A", "Y");
  auto outcomes = runner.run(
      {{"off_current_case", deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "off_current.sp"), circuit,
                                      0.4, 1e-15),
        OffCurrentDeck::kPoints}},
      "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  auto currents = OffCurrentDeck::read(outcomes[0].result.points.at(0));
  EXPECT_NEAR(low / (0.4 * currents.nfet), 1, PowerCheck::kLeakageBound) << low << " " << currents.nfet;
  EXPECT_NEAR(high / (0.4 * currents.pfet), 1, PowerCheck::kLeakageBound) << high << " " << currents.pfet;
  EXPECT_GT(std::fabs(low / (0.4 * currents.pfet) - 1), PowerCheck::kLeakageBound);
  EXPECT_GT(std::fabs(high / (0.4 * currents.nfet) - 1), PowerCheck::kLeakageBound);
}

// The measured reason of the leakage part's bounds: the hd inv_1 bench at 0.40 V, nominal and over 100
// Monte Carlo samples of the run's tt_mc section. The sample mean of the static currents sits inside the
// bounds, and the same mean doubled or halved falls outside them.
TEST(BenchStaticSimulation, LeakagePartBoundsHoldTheMonteCarloMean) {
  PowerRoot root("bench_monte_carlo");
  fs::path workFolder = root.runFolder() / "work";
  run::SpiceRunner runner(workFolder, root.path() / "build" / "cache", 2);
  auto sequence = variation::PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  variation::FailureBench bench("sky130_fd_sc_hd_inv_1", kInverter, kInverterPorts, "Y", kInverter, kInverterPorts,
                                sequence, "inv_1");
  BenchStaticDeck deck("bench_nominal", "sky130_fd_sc_hd", bench);
  variation::BenchPoint point;
  point.voltage = 0.4;
  point.vol = 0.0147784557;
  point.voh = 0.3853637963;
  variation::PassCircuit circuit{
      run::SpiceRunner::includePath(root.runFolder() / "models" / "models.lib", workFolder), "tt", 25,
      {run::SpiceRunner::includePath(root.runFolder() / "netlists" / (kInverter + ".spice"), workFolder)}};
  auto passTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "failure_pass.sp");
  std::string nominal = deck.text(passTemplate, circuit, point);

  // The same netlist on tt_mc, its two operating points repeated once per sample
  constexpr int kSamples = 100;
  circuit.section = "tt_mc";
  std::string varied = BenchStaticDeck("bench_varied", "sky130_fd_sc_hd", bench).text(passTemplate, circuit, point);
  size_t begin = varied.find(".control\n") + 9;
  size_t end = varied.find("quit\n.endc");
  ASSERT_LT(begin, end);
  std::string points = varied.substr(begin, end - begin);
  std::string control;
  for (int sample = 0; sample < kSamples; ++sample) {
    std::string block = points;
    block.replace(block.find("point=1 "), 8, "point=" + std::to_string(2 * sample + 1) + " ");
    block.replace(block.find("point=0 "), 8, "point=" + std::to_string(2 * sample) + " ");
    control += "setseed " + std::to_string(30001 + sample) + "\nmc_source\n" + block + "remcirc\n";
  }
  varied.replace(begin, end - begin, control);

  auto outcomes = runner.run({{"bench_nominal", nominal, BenchStaticDeck::kPoints},
                              {"bench_varied", varied, 2 * kSamples}},
                             "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << run::describeFailure(outcomes[1]);
  auto currents = BenchStaticDeck::read(outcomes[0].result.points.at(0), outcomes[0].result.points.at(1));
  double mean = 0;
  for (int sample = 0; sample < kSamples; ++sample) {
    auto drawn = BenchStaticDeck::read(outcomes[1].result.points.at(2 * sample),
                                       outcomes[1].result.points.at(2 * sample + 1));
    mean += (drawn.low + drawn.high) / kSamples;
  }
  double ratio = mean / (currents.low + currents.high);
  RecordProperty("monte_carlo_over_nominal", formatNumber(ratio));
  EXPECT_GT(ratio, 1) << ratio;
  EXPECT_TRUE(leakagePart(ratio).passed()) << ratio;
  EXPECT_FALSE(leakagePart(2 * ratio).passed()) << ratio;
  EXPECT_FALSE(leakagePart(ratio / 2).passed()) << ratio;
}

// The chain of the hd tables that the sample run wrote at 0.60 V: every source within the bound as written,
// and with rise_power and fall_power exchanged the rising sources miss by about 25% and the falling ones
// change sign. The second run finds its deck in the cache, since the power tables do not change the deck.
TEST(PowerChainSimulation, WrittenTablesPassAndExchangedOnesFail) {
  PowerRoot root("chain");
  const auto& request = root.config().libraries.front();
  fs::path workFolder = root.runFolder() / "work";
  run::SpiceRunner runner(workFolder, root.path() / "build" / "cache", 2);

  auto written = runChainCases({prepareChainCase(root.path(), "power_test", request, "tt_025C_0v60", workFolder)},
                               root.path(), runner);
  ASSERT_TRUE(written.problems.empty()) << written.problems.front();
  ASSERT_EQ(written.comparisons.size(), 4u);
  for (const auto& row : written.comparisons) {
    EXPECT_TRUE(row.passed()) << row.item << " " << row.error();
    EXPECT_EQ(row.part, PowerPart::InternalPower);
  }
  ASSERT_EQ(written.notes.size(), 4u);
  for (const auto& note : written.notes)
    EXPECT_NE(note.find("past the bound"), std::string::npos) << note;

  root.place("hd_inv_0v60_exchanged.lib", "lib/sky130_fd_sc_hd/tt_025C_0v60.lib");
  auto exchanged = runChainCases({prepareChainCase(root.path(), "power_test", request, "tt_025C_0v60", workFolder)},
                                 root.path(), runner);
  ASSERT_TRUE(exchanged.problems.empty()) << exchanged.problems.front();
  ASSERT_EQ(exchanged.comparisons.size(), 4u);
  for (size_t index = 0; index < 4; ++index) {
    const auto& row = exchanged.comparisons[index];
    EXPECT_FALSE(row.passed()) << row.item << " " << row.error();
    EXPECT_DOUBLE_EQ(row.second, written.comparisons[index].second) << row.item;
    if (row.item.find("rising outputs") != std::string::npos)
      EXPECT_NEAR(row.error(), -0.25, 0.03) << row.item;
    else
      EXPECT_LT(row.error(), -1) << row.item;
  }
}
