// ----------------------------------------------------------------------------
// CapacitanceCheckTest.cpp
// Capacitance check: judge, reads, secant, integral and simulations
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "check/CapacitanceCheck.h"
#include "check/QuasiStaticDeck.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/CapacitanceDeck.h"
#include "deck/DeckTemplate.h"
#include "flow/RunConfig.h"
#include "kit/KitLocation.h"
#include "measure/CapacitancePlan.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CapacitanceCheckRun.h"

#include "StaCheckRoot.h"
#include "TemporaryFolder.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::TemporaryFolder;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "capacitance";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";
const std::string kNand = "sky130_fd_sc_hd__nand2_1";
const deck::Thresholds kThresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};

// One comparison whose Liberty value is ratio times its reference
CapacitanceComparison comparison(const std::string& pin, CapacitanceMethod method, double ratio) {
  return {"sky130_fd_sc_hd", "tt_025C_0v40", kNand, pin, "rise", method, ratio * 1.2e-15, 1.2e-15, 3};
}

std::vector<CellInputs> twoCells() { return {{kInverter, {"A"}}, {kNand, {"A", "B"}}}; }

// Runs a search to its end on a made-up delay, and returns every capacitor that it tried
template <typename Delay>
std::vector<double> runSearch(CapacitanceSecant& search, Delay delay) {
  std::vector<double> tried;
  while (!search.finished()) {
    tried.push_back(search.next());
    search.record(delay(tried.back()));
  }
  return tried;
}

// The hd inverter and any other cell cut from the kit into a folder
fs::path cutNetlist(const fs::path& folder, const std::string& cell) {
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  return netlist::NetlistPreparer(spice, folder).prepare(cell);
}

std::vector<std::string> inverterPorts() { return {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}; }

// Columns of an ascii raw file that ngspice's write command made, by vector name
std::map<std::string, std::vector<double>> readAsciiRaw(const fs::path& path) {
  std::ifstream input(path);
  if (!input)
    throw Error("no raw file " + path.string());
  std::string line;
  int variables = -1;
  int points = -1;
  std::vector<std::string> names;
  while (std::getline(input, line)) {
    if (line.rfind("No. Variables:", 0) == 0) {
      variables = std::stoi(line.substr(14));
    } else if (line.rfind("No. Points:", 0) == 0) {
      points = std::stoi(line.substr(11));
    } else if (line.rfind("Variables:", 0) == 0) {
      for (int variable = 0; variable < variables; ++variable) {
        std::getline(input, line);
        std::istringstream fields(line);
        int index = -1;
        std::string name;
        fields >> index >> name;
        names.push_back(name);
      }
    } else if (line.rfind("Values:", 0) == 0) {
      break;
    }
  }
  if (variables <= 0 || points <= 0 || int(names.size()) != variables)
    throw Error(path.string() + " has no variables or points");
  std::map<std::string, std::vector<double>> columns;
  for (int point = 0; point < points; ++point) {
    int index = -1;
    input >> index;
    for (const auto& name : names) {
      double value = 0;
      input >> value;
      columns[name].push_back(value);
    }
    if (!input || index != point)
      throw Error(path.string() + ": point " + std::to_string(point) + " does not read");
  }
  return columns;
}

double interpolate(double t0, double y0, double t1, double y1, double t) { return y0 + (y1 - y0) * (t - t0) / (t1 - t0); }

// Charge from start until the voltage first rises through level: the trapezoid rule over the file's own time
// points, with the current interpolated at both ends
double chargeToCrossing(const std::vector<double>& time, const std::vector<double>& voltage,
                        const std::vector<double>& current, double start, double level) {
  size_t crossing = 0;
  for (size_t index = 1; index < time.size() && crossing == 0; ++index)
    if (time[index] > start && voltage[index - 1] < level && voltage[index] >= level)
      crossing = index;
  if (crossing == 0)
    throw Error("the pin never rises through " + std::to_string(level) + " V");
  double end = interpolate(voltage[crossing - 1], time[crossing - 1], voltage[crossing], time[crossing], level);

  std::vector<std::pair<double, double>> samples;
  for (size_t index = 1; index < time.size(); ++index) {
    if (time[index] > start && time[index - 1] <= start)
      samples.emplace_back(start, interpolate(time[index - 1], current[index - 1], time[index], current[index], start));
    if (time[index] > start && time[index] < end)
      samples.emplace_back(time[index], current[index]);
    if (time[index] >= end && time[index - 1] < end) {
      samples.emplace_back(end, interpolate(time[index - 1], current[index - 1], time[index], current[index], end));
      break;
    }
  }
  double charge = 0;
  for (size_t index = 1; index < samples.size(); ++index)
    charge += 0.5 * (samples[index].second + samples[index - 1].second) * (samples[index].first - samples[index - 1].first);
  return charge;
}

// A project root holding the check's templates, the kit's cells cut as a run cuts them, and for
// sky130_fd_sc_hd at one corner a Liberty file and a driver table of the test's choice; an empty path leaves
// the file out
class CapacitanceRoot {
public:
  CapacitanceRoot(const std::string& name, const std::vector<std::string>& cells, const std::string& corner,
                  const fs::path& liberty, const fs::path& driverTable)
      : folder_("capacitance_" + name) {
    const fs::path& root = folder_.path();
    fs::path runFolder = root / "build" / "capacitance_test";
    fs::create_directories(root / "templates");
    for (const char* file : {"pin_capacitance.sp", "pin_quasistatic.sp"})
      fs::copy_file(sourceFolder / "templates" / file, root / "templates" / file);

    auto location = kit::KitLocation::find("sky130_fd_sc_hd");
    netlist::SpiceLibrary spice(location.netlistFile());
    netlist::NetlistPreparer preparer(spice, runFolder / "netlists");
    preparer.prepare(kInverter);
    for (const auto& cell : cells)
      preparer.prepare(location.cellName(cell));
    if (!liberty.empty()) {
      fs::create_directories(runFolder / "lib" / "sky130_fd_sc_hd");
      fs::copy_file(liberty, runFolder / "lib" / "sky130_fd_sc_hd" / (corner + ".lib"));
    }
    if (!driverTable.empty()) {
      fs::create_directories(runFolder / "tables");
      fs::copy_file(driverTable, runFolder / "tables" / "driver_sky130_fd_sc_hd.csv");
    }

    config_.name = "capacitance_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = cells;
    request.corners = {corner};
    config_.libraries.push_back(request);
    tavlo::test::writeRunModels(root, config_);
  }

  // Exit status and standard output of the check
  std::pair<int, std::string> check() const {
    ::testing::internal::CaptureStdout();
    int status = runCapacitanceCheck(folder_.path(), config_);
    return {status, ::testing::internal::GetCapturedStdout()};
  }

  fs::path csv() const { return folder_.path() / "build" / "capacitance_test" / "checks" / "capacitance.csv"; }

private:
  TemporaryFolder folder_;
  RunConfig config_;
};

}  // namespace

// Judge

TEST(CapacitanceCheck, NearThresholdBoundIsOnePercent) {
  for (double ratio : {1.0099, 0.9901})
    EXPECT_TRUE(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::Secant, ratio)}).passed) << ratio;
  for (double ratio : {1.0101, 0.9899}) {
    EXPECT_FALSE(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::Secant, ratio)}).passed) << ratio;
    EXPECT_FALSE(comparison("A", CapacitanceMethod::Secant, ratio).passed()) << ratio;
  }
  EXPECT_NEAR(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::Secant, 1.0099)}).worstError, 0.0099, 1e-12);
  EXPECT_DOUBLE_EQ(comparison("A", CapacitanceMethod::Secant, 1).bound(), 0.01);
}

TEST(CapacitanceCheck, RampBoundIsTenPercent) {
  for (double ratio : {1.099, 0.901})
    EXPECT_TRUE(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::QuasiStatic, ratio)}).passed) << ratio;
  for (double ratio : {1.101, 0.899})
    EXPECT_FALSE(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::QuasiStatic, ratio)}).passed) << ratio;

  // The ramp corner's bound does not reach a near-threshold row
  EXPECT_FALSE(CapacitanceCheck::judge({comparison("A", CapacitanceMethod::Secant, 1.099)}).passed);
}

TEST(CapacitanceCheck, WorstPinInEitherOrder) {
  std::vector<CapacitanceComparison> comparisons = {comparison("A", CapacitanceMethod::Secant, 1.003),
                                                    comparison("B", CapacitanceMethod::Secant, 0.993)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = CapacitanceCheck::judge(comparisons);
    ASSERT_TRUE(verdict.worst.has_value());
    EXPECT_EQ(comparisons[*verdict.worst].pin, "B") << order;
    EXPECT_NEAR(verdict.worstError, 0.007, 1e-12) << order;
    EXPECT_TRUE(verdict.passed);
    std::swap(comparisons[0], comparisons[1]);
  }

  // Against its own bound, 0.7% of 1% is worse than 5% of 10%
  comparisons = {comparison("A", CapacitanceMethod::QuasiStatic, 1.05), comparison("B", CapacitanceMethod::Secant, 0.993)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = CapacitanceCheck::judge(comparisons);
    EXPECT_EQ(comparisons[*verdict.worst].pin, "B") << order;
    std::swap(comparisons[0], comparisons[1]);
  }
}

TEST(CapacitanceCheck, NothingOrANonPositiveValueFails) {
  EXPECT_FALSE(CapacitanceCheck::judge({}).passed);
  EXPECT_FALSE(CapacitanceCheck::judge({}).worst.has_value());
  auto zero = comparison("A", CapacitanceMethod::Secant, 1);
  zero.reference = 0;
  EXPECT_THROW(CapacitanceCheck::judge({zero}), Error);
  auto infinite = comparison("A", CapacitanceMethod::Secant, 1);
  infinite.liberty = INFINITY;
  EXPECT_THROW(infinite.error(), Error);
}

// Liberty reads

TEST(CapacitanceCheck, LibertyPinsInExpectedOrder) {
  auto liberty = CapacitanceCheck::readLiberty(casesFolder / "two_cells_0v40.lib", twoCells());
  EXPECT_DOUBLE_EQ(liberty.voltage, 0.4);
  EXPECT_DOUBLE_EQ(liberty.temperature, 25);
  EXPECT_DOUBLE_EQ(liberty.thresholds.inputRise, 0.5);
  EXPECT_DOUBLE_EQ(liberty.thresholds.slewDerate, 1);
  ASSERT_EQ(liberty.pins.size(), 3u);
  EXPECT_EQ(liberty.pins[0].cell, kInverter);
  EXPECT_EQ(liberty.pins[2].cell, kNand);
  EXPECT_EQ(liberty.pins[2].pin, "B");
  EXPECT_NEAR(liberty.pins[0].rise, 1.13e-15, 1e-27);
  EXPECT_NEAR(liberty.pins[0].fall, 1.15e-15, 1e-27);
  EXPECT_NEAR(liberty.pins[1].rise, 1.17e-15, 1e-27);
  EXPECT_NEAR(liberty.pins[2].fall, 1.23e-15, 1e-27);
}

TEST(CapacitanceCheck, MissingPinOrGarbledLibertyFails) {
  for (const char* name : {"no_fall_capacitance.lib", "no_pin_b.lib", "zero_capacitance.lib", "truncated.lib",
                           "no_such_file.lib"})
    EXPECT_THROW(CapacitanceCheck::readLiberty(casesFolder / name, twoCells()), Error) << name;

  // A cell or input pin expected and not written, or written and not expected
  fs::path good = casesFolder / "two_cells_0v40.lib";
  auto withBuffer = twoCells();
  withBuffer.push_back({"sky130_fd_sc_hd__buf_1", {"A"}});
  EXPECT_THROW(CapacitanceCheck::readLiberty(good, withBuffer), Error);
  EXPECT_THROW(CapacitanceCheck::readLiberty(good, {{kInverter, {"A"}}}), Error);
  EXPECT_THROW(CapacitanceCheck::readLiberty(good, {{kInverter, {"A"}}, {kNand, {"A"}}}), Error);
  EXPECT_THROW(CapacitanceCheck::readLiberty(good, {{kInverter, {"A"}}, {kNand, {"A", "B", "C"}}}), Error);
}

// Secant

TEST(CapacitanceSecant, StartsFromTheLibertyValueAndConvergesWithinSixRuns) {
  auto delay = [](double c) { return 2e-6 + 5e9 * c + 1e24 * c * c; };
  double wanted = 0.9e-15;
  CapacitanceSecant search(delay(wanted), 1.3e-15);
  EXPECT_DOUBLE_EQ(search.next(), 1.3e-15);
  search.record(delay(1.3e-15));
  EXPECT_DOUBLE_EQ(search.next(), 1.1 * 1.3e-15);

  auto tried = runSearch(search, delay);
  EXPECT_TRUE(search.matched());
  EXPECT_FALSE(search.failed());
  EXPECT_LE(search.runs(), CapacitanceSecant::kMostRuns);
  EXPECT_EQ(search.runs(), int(tried.size()) + 1);
  EXPECT_LE(std::fabs(delay(search.found()) / delay(wanted) - 1), CapacitanceSecant::kTolerance);
  EXPECT_NEAR(search.found(), wanted, 1e-3 * wanted);
  EXPECT_THROW(search.next(), Error);
}

TEST(CapacitanceSecant, FailsWhenSixRunsDoNotMatch) {
  // A cubic around the wanted value: the secant closes in too slowly for six runs
  double wanted = 1e-15;
  auto delay = [&](double c) { return 8e-6 * (1 + std::pow((c - wanted) / wanted, 3)); };
  CapacitanceSecant search(delay(wanted), 1.5e-15);
  auto tried = runSearch(search, delay);
  EXPECT_EQ(tried.size(), 6u);
  EXPECT_EQ(search.runs(), CapacitanceSecant::kMostRuns);
  EXPECT_TRUE(search.failed());
  EXPECT_FALSE(search.matched());
  EXPECT_THROW(search.found(), Error);
  EXPECT_THROW(search.next(), Error);
  EXPECT_THROW(search.record(8e-6), Error);
  EXPECT_NE(search.failure().find("6 runs"), std::string::npos) << search.failure();
}

TEST(CapacitanceSecant, FlatDelayOrOneBelowZeroFails) {
  CapacitanceSecant flat(8e-6, 1e-15);
  runSearch(flat, [](double) { return 9e-6; });
  EXPECT_TRUE(flat.failed());
  EXPECT_EQ(flat.runs(), 2);

  // The target needs a negative capacitor; every capacitor tried stays positive
  CapacitanceSecant below(5e-7, 1e-15);
  auto tried = runSearch(below, [](double c) { return 1e-6 + 5e9 * c; });
  EXPECT_TRUE(below.failed());
  EXPECT_EQ(tried.size(), 6u);
  for (double capacitance : tried)
    EXPECT_GT(capacitance, 0);
}

TEST(CapacitanceSecant, BadStartOrDelayThrows) {
  EXPECT_THROW(CapacitanceSecant(0, 1e-15), Error);
  EXPECT_THROW(CapacitanceSecant(1e-6, 0), Error);
  EXPECT_THROW(CapacitanceSecant(1e-6, NAN), Error);
  CapacitanceSecant search(1e-6, 1e-15);
  EXPECT_THROW(search.record(0), Error);
  EXPECT_THROW(search.record(NAN), Error);
  EXPECT_EQ(search.runs(), 0);
}

// Integral

TEST(CapacitanceCheck, TrapezoidIsTheHandSum) {
  // (2 + 3) / 2 * 0.5 + (3 + 6) / 2 * 0.5 + (6 + 2) / 2 * 0.8 = 6.7 fF V, over 1.8 V
  std::vector<double> voltages{0, 0.5, 1.0, 1.8};
  std::vector<double> capacitances{2e-15, 3e-15, 6e-15, 2e-15};
  EXPECT_NEAR(CapacitanceCheck::trapezoid(voltages, capacitances), 6.7e-15, 1e-28);
  EXPECT_NEAR(CapacitanceCheck::quasiStaticCapacitance(voltages, capacitances, 1.8), 6.7e-15 / 1.8, 1e-28);

  EXPECT_THROW(CapacitanceCheck::trapezoid({0}, {1}), Error);
  EXPECT_THROW(CapacitanceCheck::trapezoid({0, 1}, {1}), Error);
  EXPECT_THROW(CapacitanceCheck::trapezoid({0, 1, 1}, {1, 2, 3}), Error);
  EXPECT_THROW(CapacitanceCheck::trapezoid({0, 1}, {1, NAN}), Error);
  EXPECT_THROW(CapacitanceCheck::quasiStaticCapacitance(voltages, capacitances, 2.0), Error);
  EXPECT_THROW(CapacitanceCheck::quasiStaticCapacitance({0.1, 0.5, 1.0, 1.8}, capacitances, 1.8), Error);
}

// Quasi-static deck

TEST(QuasiStaticDeck, StepsFromZeroToTheSupply) {
  auto voltages = QuasiStaticDeck::voltages(1.8);
  ASSERT_EQ(voltages.size(), size_t(QuasiStaticDeck::kPoints));
  EXPECT_EQ(voltages.front(), 0);
  EXPECT_EQ(voltages.back(), 1.8);
  EXPECT_DOUBLE_EQ(voltages[QuasiStaticDeck::kSteps / 2], 0.9);
  EXPECT_THROW(QuasiStaticDeck::voltages(0), Error);
}

TEST(QuasiStaticDeck, OtherInputsHoldTheirLevels) {
  deck::CapacitanceCircuit circuit{kNand, {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}, {"A", "B"}, "A", "Y",
                                   "nand.spice", kInverter, inverterPorts(), "inv.spice"};
  QuasiStaticDeck deck("quasistatic_case", circuit, {{"B", true}});
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "pin_quasistatic.sp"),
                               {"models.lib", "tt", {}, 25}, 1.8);
  EXPECT_NE(text.find("vin_b b 0 dc 1.8\n"), std::string::npos) << text;
  EXPECT_NE(text.find("vprobe drive a 0\n"), std::string::npos);
  EXPECT_NE(text.find("xdut a b vgnd vgnd vpwr vpwr y " + kNand + "\n"), std::string::npos);
  EXPECT_NE(text.find("xload4 y vgnd vgnd vpwr vpwr out4 " + kInverter + "\n"), std::string::npos);
  EXPECT_NE(text.find(".include \"inv.spice\"\n.include \"nand.spice\""), std::string::npos);
  EXPECT_NE(text.find("alter vpin dc = 0.9\nac lin 1 1000 1000\n"), std::string::npos);
  EXPECT_NE(text.find("point=360 vpin=1.8 capacitance=$&capacitance"), std::string::npos);

  EXPECT_THROW(QuasiStaticDeck("quasistatic_case", circuit, {}), Error);
  EXPECT_THROW(QuasiStaticDeck("quasistatic_case", circuit, {{"B", true}, {"A", false}}), Error);
}

// A 2 fF capacitor in a cell's place is 2 fF at every step, which catches a sign, a factor of 2 pi or a
// current taken from the wrong node
TEST(QuasiStaticSimulation, FixedCapacitorIsItsValue) {
  TemporaryFolder folder("capacitance_fixed");
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  fs::path inverter = cutNetlist(folder.path() / "netlists", kInverter);
  deck::CapacitanceCircuit circuit{"fixed_capacitor", inverterPorts(), {"A"}, "A", "Y",
                                   casesFolder / "fixed_capacitor.spice", kInverter, inverterPorts(), inverter};
  QuasiStaticDeck deck("quasistatic_fixed", circuit, {});
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "pin_quasistatic.sp"),
                               {location.modelLibrary(), "tt", {}, 25}, 1.8);

  run::SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 1);
  auto outcomes = runner.run({{"quasistatic_fixed", text, QuasiStaticDeck::kPoints}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  std::vector<double> capacitances;
  for (int point = 0; point < QuasiStaticDeck::kPoints; ++point)
    capacitances.push_back(outcomes[0].result.points.at(point).value("capacitance"));
  for (int point : {0, QuasiStaticDeck::kSteps / 2, QuasiStaticDeck::kSteps})
    EXPECT_NEAR(capacitances[point], 2e-15, 1e-4 * 2e-15) << point;
  EXPECT_NEAR(CapacitanceCheck::quasiStaticCapacitance(QuasiStaticDeck::voltages(1.8), capacitances, 1.8), 2e-15,
              1e-4 * 2e-15);
}

// The deck's charge_half for hd inv_1 at 0.40 V, its driver's input falling on the kit's ramp, against a hand
// integration of i(vprobe) from the raw file of inverter_charge_by_hand.sp, the same circuit written by hand.
// The charge up to the pin's 50% point is far from half the full-swing charge, so a factor of 2 or a window
// to the end of the transient misses the 1% tolerance.
TEST(CapacitanceDeckSimulation, HalfChargeAgainstAHandIntegration) {
  TemporaryFolder folder("capacitance_charge");
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  fs::path inverter = cutNetlist(folder.path() / "netlists", kInverter);

  // The point that the hand-written deck repeats: a 3 us ramp from 0.25 us and a window to 35.25 us
  auto point = measure::planCapacitancePoint(0.4, true, {3e-6, 3e-6}, {}, deck::DriverWaveform::ramp(), kThresholds, 1);
  EXPECT_NEAR(point.driverSlew, 3e-6, 1e-18);
  EXPECT_NEAR(point.start, 0.25e-6, 1e-18);
  EXPECT_NEAR(point.waveform.edge(point.driverSlew, kThresholds, false).duration, 5e-6, 1e-18);
  EXPECT_NEAR(point.stop, 35.25e-6, 1e-17);
  EXPECT_NEAR(point.maxStep, 60e-9, 1e-20);

  deck::CapacitanceCircuit circuit{kInverter, inverterPorts(), {"A"}, "A", "Y", inverter,
                                   kInverter, inverterPorts(), inverter};
  deck::CapacitanceDeck deck("capacitance_half_charge", circuit);
  std::string text = deck.pinText(deck::DeckTemplate::load(sourceFolder / "templates" / "pin_capacitance.sp"),
                                  {location.modelLibrary(), "tt", {}, 25}, kThresholds, {point});
  fs::path raw = folder.path() / "charge_by_hand.raw";
  std::string byHand = deck::DeckTemplate::load(casesFolder / "inverter_charge_by_hand.sp")
                           .fill({{"models", location.modelLibrary().string()},
                                  {"netlist", inverter.string()},
                                  {"raw", raw.string()}});

  run::SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 2);
  auto outcomes = runner.run({{"capacitance_half_charge", text, 1}, {"charge_by_hand", byHand, 0}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double half = outcomes[0].result.points.at(0).value("charge_half");
  double full = outcomes[0].result.points.at(0).value("charge_full");

  auto columns = readAsciiRaw(raw);
  ASSERT_EQ(columns.count("time"), 1u);
  ASSERT_EQ(columns.count("v(pin)"), 1u);
  ASSERT_EQ(columns.count("i(vprobe)"), 1u);
  double byHandHalf = chargeToCrossing(columns["time"], columns["v(pin)"], columns["i(vprobe)"], 0.25e-6, 0.2);

  EXPECT_GT(byHandHalf, 0);
  EXPECT_GT(std::fabs(half - 0.5 * full) / half, 0.05);
  EXPECT_NEAR(half, byHandHalf, 0.01 * byHandHalf);
}

// The whole check on a made-up project root

TEST(CapacitanceCheckRun, MissingLibertyFails) {
  CapacitanceRoot root("missing", {"inv_1"}, "tt_025C_0v40", {}, casesFolder / "driver_ramp_shape.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: "), std::string::npos) << output;
  EXPECT_NE(output.find("tt_025C_0v40.lib"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
}

TEST(CapacitanceCheckRun, TruncatedLibertyFails) {
  CapacitanceRoot root("truncated", {"inv_1", "nand2_1"}, "tt_025C_0v40", casesFolder / "truncated.lib",
                       casesFolder / "driver_ramp_shape.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
}

TEST(CapacitanceCheckRun, PinWithoutCapacitanceFails) {
  CapacitanceRoot root("no_fall", {"inv_1", "nand2_1"}, "tt_025C_0v40", casesFolder / "no_fall_capacitance.lib",
                       casesFolder / "driver_ramp_shape.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("pin B has no rise_capacitance or fall_capacitance"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
}

TEST(CapacitanceCheckRun, PinNotWrittenFails) {
  CapacitanceRoot root("no_pin", {"inv_1", "nand2_1"}, "tt_025C_0v40", casesFolder / "no_pin_b.lib",
                       casesFolder / "driver_ramp_shape.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("has no input pin B"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
}

TEST(CapacitanceCheckRun, GarbledOrMissingDriverTableFails) {
  for (const char* table : {"driver_garbled.csv", ""}) {
    CapacitanceRoot root(std::string("driver_") + (*table ? "garbled" : "missing"), {"inv_1"}, "tt_025C_0v40",
                         casesFolder / "inverter_0v40.lib", *table ? casesFolder / table : fs::path());
    auto [status, output] = root.check();
    EXPECT_EQ(status, 2) << table;
    EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: the driver table could not be read"),
              std::string::npos)
        << output;
    EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
    EXPECT_EQ(readTextFile(root.csv()),
              "library,corner,cell,pin,edge,method,liberty_f,reference_f,error_pct,bound_pct,runs,verdict\n");
  }
}

// At 1.80 V the quasi-static charge over swing of hd inv_1 is about 2.06 fF: the case's rise value of 2.1 fF
// passes and its fall value of 2.4 fF misses the 10% bound
TEST(CapacitanceCheckRun, RampCornerAgainstTheQuasiStaticCharge) {
  CapacitanceRoot root("ramp", {"inv_1"}, "tt_025C_1v80", casesFolder / "inverter_1v80.lib", {});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1) << output;
  EXPECT_EQ(output.find("could not run"), std::string::npos) << output;
  EXPECT_NE(output.find("PASS sky130_fd_sc_hd tt_025C_1v80 " + kInverter + " A rise"), std::string::npos) << output;
  EXPECT_NE(output.find("FAIL sky130_fd_sc_hd tt_025C_1v80 " + kInverter + " A fall"), std::string::npos) << output;
  EXPECT_NE(output.find("at sky130_fd_sc_hd tt_025C_1v80 " + kInverter + " A fall (quasi_static)"), std::string::npos)
      << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
  std::string csv = readTextFile(root.csv());
  EXPECT_EQ(csv.rfind("library,corner,cell,pin,edge,method,liberty_f,reference_f,error_pct,bound_pct,runs,verdict\n", 0),
            0u)
      << csv;
  EXPECT_NE(csv.find("sky130_fd_sc_hd,tt_025C_1v80," + kInverter + ",A,rise,quasi_static,2.1e-15,"), std::string::npos)
      << csv;
  EXPECT_NE(csv.find(",10,1,pass\n"), std::string::npos) << csv;
  EXPECT_NE(csv.find(",10,1,fail\n"), std::string::npos) << csv;
}

// At 0.40 V with the ramp-shaped driver table of the case, the capacitor that matches hd inv_1's rising pin
// is about 1.133 fF and its falling pin about 1.152 fF: the case's rise value of 1.135 fF passes and its fall
// value of 1.17 fF misses the 1% bound
TEST(CapacitanceCheckRun, NearThresholdCornerAgainstTheMatchingCapacitor) {
  CapacitanceRoot root("secant", {"inv_1"}, "tt_025C_0v40", casesFolder / "inverter_0v40.lib",
                       casesFolder / "driver_ramp_shape.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1) << output;
  EXPECT_EQ(output.find("could not run"), std::string::npos) << output;
  EXPECT_NE(output.find("PASS sky130_fd_sc_hd tt_025C_0v40 " + kInverter + " A rise"), std::string::npos) << output;
  EXPECT_NE(output.find("FAIL sky130_fd_sc_hd tt_025C_0v40 " + kInverter + " A fall"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "capacitance check FAIL") << output;
  std::string csv = readTextFile(root.csv());
  EXPECT_NE(csv.find("sky130_fd_sc_hd,tt_025C_0v40," + kInverter + ",A,rise,secant,1.135e-15,"), std::string::npos)
      << csv;
  EXPECT_NE(csv.find("sky130_fd_sc_hd,tt_025C_0v40," + kInverter + ",A,fall,secant,1.17e-15,"), std::string::npos) << csv;
}
