// ----------------------------------------------------------------------------
// EnergyCheckTest.cpp
// Energy check: bound, worst point, reads, points and simulation
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "check/EnergyCheck.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "flow/KitArcTables.h"
#include "flow/RunConfig.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/ArcFinder.h"
#include "measure/Characteriser.h"
#include "measure/Corner.h"
#include "measure/HeldState.h"
#include "measure/LogicFunction.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/EnergyCheckRun.h"

#include "StaCheckRoot.h"
#include "TemporaryFolder.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::TemporaryFolder;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "energy";
const fs::path goodLiberty = casesFolder / "two_cells_1v80.lib";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";
const std::string kNand = "sky130_fd_sc_hd__nand2_1";

// One comparison of the given direct energy and error
EnergyComparison comparison(const std::string& pin, double direct, double error) {
  return {"sky130_fd_sc_hd", "tt_025C_0v40", kNand, "Y", pin, "rise", 1e-6, 5e-15, direct + error, direct, 1};
}

std::vector<ExpectedPowers> twoCells() {
  return {{kInverter, "Y", {"A"}, {}}, {kNand, "Y", {"A", "B"}, {"A", "B"}}};
}

// The good case with its first occurrence of one text replaced, written into a folder
fs::path variant(const fs::path& folder, const std::string& name, const std::string& from, const std::string& to) {
  std::string text = readTextFile(goodLiberty);
  size_t at = text.find(from);
  if (at == std::string::npos)
    throw Error("the good case holds no " + from);
  text.replace(at, from.size(), to);
  fs::path file = folder / name;
  writeTextFile(file, text);
  return file;
}

// The group that opens at the first match of opening, with its braces, as a text to remove
std::string groupText(const std::string& opening) {
  std::string text = readTextFile(goodLiberty);
  size_t start = text.find(opening);
  size_t depth = 0;
  for (size_t index = text.find('{', start); index < text.size(); ++index) {
    depth += text[index] == '{' ? 1 : 0;
    if (text[index] == '}' && --depth == 0)
      return text.substr(start, index + 1 - start);
  }
  throw Error("no group " + opening);
}

const PowerTableValues& nandRiseFromA(const LibertyEnergies& liberty) { return liberty.cells[1].outputGroups[0].rise; }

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

// A project root holding the check's templates, the kit's hd inv_1 and nand2_1 cut as a run cuts them, the
// run's model library, and at tt_025C_1v80 a Liberty file of the test's choice; an empty path leaves it out
class EnergyRoot {
public:
  // leftOut holds the rows of tables/power_left_out_sky130_fd_sc_hd.csv after its header; nullopt leaves it out
  EnergyRoot(const std::string& name, const std::vector<std::string>& cells, const fs::path& liberty,
             std::optional<std::string> leftOut = std::string())
      : folder_("energy_" + name) {
    const fs::path& root = folder_.path();
    fs::path runFolder = root / "build" / "energy_test";
    fs::create_directories(root / "templates");
    for (const char* file : {"nldm_arc.sp", "fanout.sp"})
      fs::copy_file(sourceFolder / "templates" / file, root / "templates" / file);

    auto location = kit::KitLocation::find("sky130_fd_sc_hd");
    netlist::SpiceLibrary spice(location.netlistFile());
    netlist::NetlistPreparer preparer(spice, runFolder / "netlists");
    preparer.prepare(kInverter);
    for (const auto& cell : cells)
      preparer.prepare(location.cellName(cell));
    if (!liberty.empty()) {
      fs::create_directories(runFolder / "lib" / "sky130_fd_sc_hd");
      fs::copy_file(liberty, runFolder / "lib" / "sky130_fd_sc_hd" / "tt_025C_1v80.lib");
    }

    if (leftOut)
      writeTextFile(runFolder / "tables" / "power_left_out_sky130_fd_sc_hd.csv",
                    "corner,cell,pin,related_pin,reason\n" + *leftOut);

    config_.name = "energy_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = cells;
    request.corners = {"tt_025C_1v80"};
    config_.libraries.push_back(request);
    tavlo::test::writeRunModels(root, config_);
  }

  // Exit status and standard output of the check
  std::pair<int, std::string> check() const {
    ::testing::internal::CaptureStdout();
    int status = runEnergyCheck(folder_.path(), config_);
    return {status, ::testing::internal::GetCapturedStdout()};
  }

  fs::path csv() const { return folder_.path() / "build" / "energy_test" / "checks" / "energy.csv"; }

private:
  TemporaryFolder folder_;
  RunConfig config_;
};

// The kit's hd tables, arcs and thresholds that the characteriser starts from
struct KitCellArcs {
  kit::KitLocation location;
  deck::Thresholds thresholds;
  std::vector<std::string> inputs;
  std::vector<measure::ArcSpec> arcs;
  std::vector<measure::KitArc> kitArcs;
  measure::LogicFunction function;
};

KitCellArcs kitCellArcs(const std::string& cell, const std::vector<std::string>& inputs, const std::string& function) {
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  auto library = kit::LibertyReader::readFile(location.libertyFile(kit::KitLocation::kReferenceCorner));
  auto header = kit::LibertyHeader::read(*library);
  auto kitCell = kit::KitCell::readCell(*library, cell, header);
  measure::LogicFunction logic(function);
  KitCellArcs result{location, deck::kitThresholds(header), inputs, measure::findArcs(logic, inputs, "Y"), {}, logic};
  for (const auto& arc : result.arcs)
    result.kitArcs.push_back(readKitArc(kitCell.requirePin("Y"), arc, cell));
  return result;
}

measure::CornerSetting rampCorner(const std::string& corner) {
  return {measure::Corner::parse(corner), 1, 1, 1, deck::DriverWaveform::ramp()};
}

}  // namespace

// Bound

TEST(EnergyCheck, ThreePercentWhereItExceedsTheFloor) {
  // 3% of 2 fJ is 0.06 fJ, above the 0.02 fJ floor, on either sign of the energy
  for (double direct : {2e-15, -2e-15}) {
    EXPECT_DOUBLE_EQ(EnergyCheck::bound(direct), 6e-17);
    for (double share : {0.0299, -0.0299})
      EXPECT_TRUE(EnergyCheck::judge({comparison("A", direct, share * std::fabs(direct))}).passed) << share;
    for (double share : {0.0301, -0.0301}) {
      EXPECT_FALSE(EnergyCheck::judge({comparison("A", direct, share * std::fabs(direct))}).passed) << share;
      EXPECT_FALSE(comparison("A", direct, share * std::fabs(direct)).passed()) << share;
    }
  }
}

TEST(EnergyCheck, FloorWhereThreePercentIsBelowIt) {
  // 3% of 0.1 fJ is 0.003 fJ, below the 0.02 fJ floor
  for (double direct : {1e-16, -1e-16}) {
    EXPECT_DOUBLE_EQ(EnergyCheck::bound(direct), 2e-17);
    for (double error : {1.99e-17, -1.99e-17})
      EXPECT_TRUE(EnergyCheck::judge({comparison("A", direct, error)}).passed) << error;
    for (double error : {2.01e-17, -2.01e-17})
      EXPECT_FALSE(EnergyCheck::judge({comparison("A", direct, error)}).passed) << error;
  }
  EXPECT_NEAR(comparison("A", 1e-16, 1.99e-17).error(), 1.99e-17, 1e-30);
}

TEST(EnergyCheck, WorstPointInEitherOrder) {
  std::vector<EnergyComparison> comparisons = {comparison("A", 1e-16, 0.6e-17), comparison("B", 1e-16, -1.5e-17)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = EnergyCheck::judge(comparisons);
    ASSERT_TRUE(verdict.worst.has_value());
    EXPECT_EQ(comparisons[*verdict.worst].relatedPin, "B") << order;
    EXPECT_TRUE(verdict.passed);
    std::swap(comparisons[0], comparisons[1]);
  }

  // Against its own bound: 0.05 fJ of 0.06 fJ is better than 0.019 fJ of 0.02 fJ
  comparisons = {comparison("A", 2e-15, 5e-17), comparison("B", 1e-16, 1.9e-17)};
  for (int order = 0; order < 2; ++order) {
    auto verdict = EnergyCheck::judge(comparisons);
    EXPECT_EQ(comparisons[*verdict.worst].relatedPin, "B") << order;
    std::swap(comparisons[0], comparisons[1]);
  }
}

TEST(EnergyCheck, NothingOrANumberThatIsNotFiniteFails) {
  EXPECT_FALSE(EnergyCheck::judge({}).passed);
  EXPECT_FALSE(EnergyCheck::judge({}).worst.has_value());
  auto infinite = comparison("A", 1e-16, 0);
  infinite.direct = INFINITY;
  EXPECT_THROW(EnergyCheck::judge({infinite}), Error);
  auto missing = comparison("A", 1e-16, 0);
  missing.liberty = NAN;
  EXPECT_THROW(missing.error(), Error);
}

// Liberty reads

TEST(EnergyCheck, LibertyGroupsInSiUnits) {
  auto liberty = EnergyCheck::readLiberty(goodLiberty, twoCells());
  EXPECT_DOUBLE_EQ(liberty.voltage, 1.8);
  EXPECT_DOUBLE_EQ(liberty.temperature, 25);
  EXPECT_DOUBLE_EQ(liberty.thresholds.slewUpperRise, 0.8);
  ASSERT_EQ(liberty.cells.size(), 2u);
  EXPECT_EQ(liberty.cells[0].cell, kInverter);
  ASSERT_EQ(liberty.cells[0].outputGroups.size(), 1u);
  EXPECT_TRUE(liberty.cells[0].inputGroups.empty());
  const auto& inverter = liberty.cells[0].outputGroups[0];
  EXPECT_EQ(inverter.relatedPin, "A");
  EXPECT_NEAR(inverter.fall.values[5], 1.27e-15, 1e-27);
  EXPECT_NEAR(inverter.rise.values[5], 2.39e-15, 1e-27);
  EXPECT_NEAR(inverter.rise.slews[1], 0.05e-9, 1e-21);
  EXPECT_NEAR(inverter.rise.loads[2], 10e-15, 1e-27);

  ASSERT_EQ(liberty.cells[1].outputGroups.size(), 2u);
  ASSERT_EQ(liberty.cells[1].inputGroups.size(), 2u);
  EXPECT_EQ(liberty.cells[1].outputGroups[1].relatedPin, "B");
  EXPECT_NEAR(liberty.cells[1].outputGroups[1].fall.values[0], 3.01e-15, 1e-27);
  const auto& heldB = liberty.cells[1].inputGroups[1];
  EXPECT_EQ(heldB.pin, "B");
  EXPECT_TRUE(heldB.relatedPin.empty());
  EXPECT_TRUE(heldB.rise.loads.empty());
  EXPECT_NEAR(heldB.fall.values[0], -0.4e-15, 1e-27);
  EXPECT_NEAR(heldB.rise.values[4], 0.3e-15, 1e-27);
  EXPECT_NEAR(heldB.rise.slews[4], 16e-9, 1e-20);
}

TEST(EnergyCheck, MissingOrGarbledLibertyFails) {
  TemporaryFolder folder("energy_reads");
  std::vector<fs::path> bad = {
      casesFolder / "no_such_file.lib",
      fs::path(TAVLO_TEST_CASES) / "capacitance" / "two_cells_0v40.lib",  // no internal_power at all
      variant(folder.path(), "garbled_table.lib", "0.0025, 0.0035", "0.0025, 0.00x35"),
      variant(folder.path(), "short_row.lib", "0.0025, 0.0035, 0.0052", "0.0025, 0.0035"),
      variant(folder.path(), "no_fall_power.lib", groupText("fall_power (\"power_outputs_1\")"), ""),
      variant(folder.path(), "no_rise_power_on_b.lib",
              groupText("rise_power (\"power_inputs_1\") {\n                    index_1(\"1, 2, 4, 8, 16\");\n"
                        "                    values(\"-0.0006"),
              ""),
      variant(folder.path(), "no_related_pin.lib", "related_pin : \"B\";", ""),
      variant(folder.path(), "unknown_related_pin.lib", "related_pin : \"B\";", "related_pin : \"C\";"),
      variant(folder.path(), "related_pin_twice.lib", "related_pin : \"B\";", "related_pin : \"A\";"),
      variant(folder.path(), "related_pin_on_input.lib", "fall_power (\"power_inputs_1\")",
              "related_pin : \"B\";\n                fall_power (\"power_inputs_1\")"),
      variant(folder.path(), "load_on_input.lib", "power_inputs_1\") {\n                    index_1(\"1, 2, 4, 8, 16\");",
              "power_outputs_1\") {\n                    index_1(\"1, 2, 4, 8, 16\");"),
      variant(folder.path(), "no_output_pin.lib", "pin (\"Y\")", "pin (\"Z\")"),
  };
  std::string good = readTextFile(goodLiberty);
  writeTextFile(folder.path() / "truncated.lib", good.substr(0, 2 * good.size() / 3));
  bad.push_back(folder.path() / "truncated.lib");
  for (const auto& file : bad)
    EXPECT_THROW(EnergyCheck::readLiberty(file, twoCells()), Error) << file.filename();

  // A group on an input that no state holds, a held input without one, a cell expected and not written
  auto unheldB = twoCells();
  unheldB[1].heldInputs = {"A"};
  EXPECT_THROW(EnergyCheck::readLiberty(goodLiberty, unheldB), Error);
  auto heldOnInverter = twoCells();
  heldOnInverter[0].heldInputs = {"A"};
  EXPECT_THROW(EnergyCheck::readLiberty(goodLiberty, heldOnInverter), Error);
  auto withBuffer = twoCells();
  withBuffer.push_back({"sky130_fd_sc_hd__buf_1", "X", {"A"}, {}});
  EXPECT_THROW(EnergyCheck::readLiberty(goodLiberty, withBuffer), Error);
  EXPECT_THROW(EnergyCheck::readLiberty(goodLiberty, {twoCells()[1]}), Error);
}

// Unseen points and interpolation

// nand2_1 Y from A rise_power, in fJ on slews 1, 2, 4, 8 ns and loads 1, 3, 7, 15, 31 fF:
//   1.0 1.3 1.9 2.6 3.7 / 1.1 1.5 2.2 3.0 4.4 / 1.4 1.7 2.5 3.5 5.2 / 2.0 2.1 2.8 4.1 6.3
TEST(EnergyCheck, UnseenPointsAreCellCentresOffTheGrid) {
  auto liberty = EnergyCheck::readLiberty(goodLiberty, twoCells());
  const auto& table = nandRiseFromA(liberty);
  auto points = EnergyCheck::unseenPoints(table.slews, table.loads);
  ASSERT_EQ(points.size(), 2u);

  // A middle cell, 2 to 4 ns and 3 to 7 fF, and the last, 4 to 8 ns and 15 to 31 fF
  EXPECT_NEAR(points[0].slew, 3e-9, 1e-21);
  EXPECT_NEAR(points[0].load, 5e-15, 1e-27);
  EXPECT_NEAR(points[1].slew, 6e-9, 1e-21);
  EXPECT_NEAR(points[1].load, 23e-15, 1e-27);
  for (const auto& point : points) {
    for (double slew : table.slews)
      EXPECT_GT(std::fabs(point.slew / slew - 1), 0.1);
    for (double load : table.loads)
      EXPECT_GT(std::fabs(point.load / load - 1), 0.1);
  }
  EXPECT_GT(points[1].slew, table.slews[2]);
  EXPECT_GT(points[1].load, table.loads[3]);

  // By hand: the mean of each cell's four corners, (1.5 + 2.2 + 1.7 + 2.5) / 4 and (3.5 + 5.2 + 4.1 + 6.3) / 4
  EXPECT_NEAR(table.findValue(points[0].slew, points[0].load), 1.975e-15, 1e-27);
  EXPECT_NEAR(table.findValue(points[1].slew, points[1].load), 4.775e-15, 1e-27);

  // Off the centre in the last cell, 3/4 along slew and 1/4 along load: 3.5 + 1.7 / 4 = 3.925 and
  // 4.1 + 2.2 / 4 = 4.65, then 3.925 + 0.725 * 3/4 = 4.46875. Fractions exchanged would give 5.01875.
  EXPECT_NEAR(table.findValue(7e-9, 19e-15), 4.46875e-15, 1e-27);
}

// nand2_1 A rise_power, in fJ on slews 1, 2, 4, 8, 16 ns: 0.5 0.9 0.7 1.6 1.1
TEST(EnergyCheck, UnseenSlewsOfAnInputPinAreIntervalCentres) {
  auto liberty = EnergyCheck::readLiberty(goodLiberty, twoCells());
  const auto& table = liberty.cells[1].inputGroups[0].rise;
  auto slews = EnergyCheck::unseenSlews(table.slews);
  ASSERT_EQ(slews.size(), 2u);
  EXPECT_NEAR(slews[0], 3e-9, 1e-21);
  EXPECT_NEAR(slews[1], 12e-9, 1e-21);
  EXPECT_NEAR(table.findValue(slews[0], 0), 0.8e-15, 1e-27);
  EXPECT_NEAR(table.findValue(slews[1], 0), 1.35e-15, 1e-27);
  EXPECT_NEAR(table.findValue(10e-9, 0), 1.475e-15, 1e-27);
}

TEST(EnergyCheck, AxisTooShortOrNotRisingThrows) {
  EXPECT_THROW(EnergyCheck::unseenPoints({1e-9, 2e-9}, {1e-15, 2e-15, 3e-15}), Error);
  EXPECT_THROW(EnergyCheck::unseenPoints({1e-9, 2e-9, 3e-9}, {1e-15, 3e-15, 2e-15}), Error);
  EXPECT_THROW(EnergyCheck::unseenSlews({1e-9, 2e-9}), Error);
  EXPECT_THROW(EnergyCheck::unseenSlews({1e-9, NAN, 3e-9}), Error);
}

TEST(EnergyCheck, WrittenAxisMustHoldTheStartingGrid) {
  EXPECT_NO_THROW(EnergyCheck::requireOnAxis({1e-9, 1.5e-9, 2e-9, 4e-9}, {1e-9, 2e-9, 4e-9}, "axis"));
  EXPECT_NO_THROW(EnergyCheck::requireOnAxis({1e-9, 2.0000001e-9}, {1e-9, 2e-9}, "axis"));
  EXPECT_THROW(EnergyCheck::requireOnAxis({1e-9, 2.00001e-9}, {1e-9, 2e-9}, "axis"), Error);
  EXPECT_THROW(EnergyCheck::requireOnAxis({1e-9, 4e-9}, {1e-9, 2e-9, 4e-9}, "axis"), Error);
}

// Direct points

TEST(EnergyCheck, DirectWindowIsFourTimesTheRetryWindow) {
  auto inverter = kitCellArcs(kInverter, {"A"}, "(!A)");
  auto corner = rampCorner("tt_025C_1v80");
  const auto& kit = inverter.kitArcs[0];
  double slew = 0.1e-9, load = 5e-15;
  auto point = EnergyCheck::planArcPoint(inverter.arcs[0], 0, kit, corner, inverter.thresholds, false, slew, load);
  double edge = deck::DriverWaveform::ramp().edge(slew, inverter.thresholds, true).duration;
  EXPECT_NEAR(edge, slew / 0.6, 1e-21);
  auto first = measure::placeWindow(kit.tables[1], kit.tables[3], slew, load, 1, 1, edge, 1);
  auto retry = measure::placeWindow(kit.tables[1], kit.tables[3], slew, load, 1, 1, edge, 4);
  EXPECT_TRUE(point.inputRises);
  EXPECT_FALSE(point.outputRises);
  EXPECT_DOUBLE_EQ(point.start, first.start);
  EXPECT_DOUBLE_EQ(point.stop, 4 * retry.stop);
  EXPECT_GT(point.stop, 4 * first.stop);
  EXPECT_DOUBLE_EQ(point.maxStep, first.maxStep / 4);

  // nand2_1 A with B low holds the output high; its window covers either output edge at the kit's least load
  auto nand = kitCellArcs(kNand, {"A", "B"}, "(!A) | (!B)");
  auto states = measure::findHeldStates(nand.function, nand.inputs, "A");
  ASSERT_EQ(states.size(), 1u);
  const auto& nandKit = nand.kitArcs[0];
  auto held = EnergyCheck::planHeldPoint(states[0], nandKit, corner, nand.thresholds, false, slew);
  EXPECT_TRUE(held.outputHeld);
  EXPECT_FALSE(held.inputRises);
  EXPECT_EQ(held.sideLevels.at("B"), false);
  EXPECT_DOUBLE_EQ(held.load, nandKit.loads.front());
  double heldEdge = deck::DriverWaveform::ramp().edge(slew, nand.thresholds, false).duration;
  auto rising = measure::placeWindow(nandKit.tables[0], nandKit.tables[2], slew, held.load, 1, 1, heldEdge, 4);
  auto falling = measure::placeWindow(nandKit.tables[1], nandKit.tables[3], slew, held.load, 1, 1, heldEdge, 4);
  EXPECT_DOUBLE_EQ(held.stop, 4 * std::max(rising.stop, falling.stop));
  EXPECT_DOUBLE_EQ(held.maxStep, std::min(rising.maxStep, falling.maxStep) / 4);
}

// The direct run of hd inv_1 at 1.80 V, 0.1 ns and 5 fF with a falling output, against a deck written here by
// hand whose supply current the test integrates itself: a ramp from 20 ps over 0.1 / 0.6 ns, a 2 ns window at a
// 0.5 ps step, and leakage before the input's 50% point at the first current and after it at the last. The rising
// output's energy differs from the falling one by far more than the 1% tolerance, so exchanged edges fail, and so
// does a factor of 2.
TEST(EnergyCheckSimulation, InverterFallingOutputAt1v80AgainstAHandIntegration) {
  TemporaryFolder folder("energy_inverter");
  auto inverter = kitCellArcs(kInverter, {"A"}, "(!A)");
  netlist::SpiceLibrary spice(inverter.location.netlistFile());
  auto ports = spice.subcircuit(kInverter).ports;
  fs::path netlist = netlist::NetlistPreparer(spice, folder.path() / "netlists").prepare(kInverter);
  auto corner = rampCorner("tt_025C_1v80");
  const double slew = 0.1e-9, load = 5e-15, supply = 1.8;

  auto falling = EnergyCheck::planArcPoint(inverter.arcs[0], 0, inverter.kitArcs[0], corner, inverter.thresholds,
                                           false, slew, load);
  auto rising = EnergyCheck::planArcPoint(inverter.arcs[0], 0, inverter.kitArcs[0], corner, inverter.thresholds,
                                          true, slew, load);
  falling.id = 0;
  rising.id = 1;
  deck::NldmDeck deck("energy_direct", kInverter, ports, {"A"}, "A", "Y");
  std::string text = deck.arcText(deck::DeckTemplate::load(sourceFolder / "templates" / "nldm_arc.sp"),
                                  {inverter.location.modelLibrary(), "tt", netlist, 25}, inverter.thresholds,
                                  {falling, rising});

  fs::path raw = folder.path() / "by_hand.raw";
  std::string instance = "xinv";
  for (const auto& port : ports)
    instance += port == "A" ? " a" : port == "Y" ? " y" : (port == "VPWR" || port == "VPB") ? " vdd" : " 0";
  std::string byHand = "* hand-written inverter into 5 fF, input rising\n";
  byHand += ".lib \"" + inverter.location.modelLibrary().string() + "\" tt\n";
  byHand += ".include \"" + netlist.string() + "\"\n";
  byHand += ".option gmin=1e-15 method=gear\n.temp 25\nvdd vdd 0 1.8\n";
  byHand += "vin a 0 pwl(0 0 20p 0 186.6666667p 1.8)\n";
  byHand += instance + " " + kInverter + "\ncload y 0 5f\n";
  byHand += ".control\nset filetype=ascii\ntran 0.5p 2n 0 0.5p\nwrite " + raw.string() + " i(vdd)\nquit\n.endc\n.end\n";

  run::SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 2);
  auto outcomes = runner.run({{"energy_direct", text, 2}, {"energy_by_hand", byHand, 0}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double direct = EnergyCheck::directEnergy(outcomes[0].result.points.at(0), falling);
  double directRising = EnergyCheck::directEnergy(outcomes[0].result.points.at(1), rising);

  // Supply energy less leakage, the start current until 20p + 0.5 * 0.1 / 0.6 ns and the end current after it
  auto columns = readAsciiRaw(raw);
  ASSERT_EQ(columns.count("time"), 1u);
  ASSERT_EQ(columns.count("i(vdd)"), 1u);
  const auto& time = columns["time"];
  const auto& current = columns["i(vdd)"];
  double charge = 0;
  for (size_t index = 1; index < time.size(); ++index)
    charge += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1]);
  double halfway = 20e-12 + 0.5 * slew / 0.6;
  double leakage = -supply * (current.front() * halfway + current.back() * (time.back() - halfway));
  double byHandEnergy = -supply * charge - leakage;

  // The falling output returns charge to the supply through the input's coupling, so its energy is negative
  double tolerance = 0.01 * std::fabs(byHandEnergy);
  EXPECT_GT(std::fabs(byHandEnergy), 1e-16);
  EXPECT_LT(std::fabs(leakage), 0.1 * tolerance);
  EXPECT_GT(std::fabs(directRising - byHandEnergy), tolerance);
  EXPECT_NEAR(direct, byHandEnergy, tolerance);
}

// The whole check on a made-up project root, each failing before any simulation

TEST(EnergyCheckRun, MissingLibertyFails) {
  EnergyRoot root("missing", {"inv_1", "nand2_1"}, {});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_1v80: "), std::string::npos) << output;
  EXPECT_NE(output.find("tt_025C_1v80.lib"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
  EXPECT_FALSE(fs::exists(root.csv()));
}

TEST(EnergyCheckRun, GarbledTableFails) {
  TemporaryFolder folder("energy_garbled");
  EnergyRoot root("garbled", {"inv_1", "nand2_1"},
                  variant(folder.path(), "garbled.lib", "0.0025, 0.0035", "0.0025, 0.00x35"));
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_1v80: "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}

TEST(EnergyCheckRun, MissingTableFails) {
  TemporaryFolder folder("energy_no_table");
  EnergyRoot root("no_table", {"inv_1", "nand2_1"},
                  variant(folder.path(), "no_fall_power.lib", groupText("fall_power (\"power_outputs_1\")"), ""));
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("0 fall_power tables"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}

// The run's table of left-out groups: missing, it fails; a group listed there and absent is not looked for; a group
// listed there and written all the same fails
TEST(EnergyCheckRun, LeftOutTableMissingFails) {
  EnergyRoot root("left_out_missing", {"inv_1"}, fs::path(TAVLO_TEST_CASES) / "capacitance" / "inverter_1v80.lib",
                  std::nullopt);
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("power_left_out_sky130_fd_sc_hd.csv"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}

TEST(EnergyCheckRun, LeftOutGroupIsNotLookedFor) {
  EnergyRoot root("left_out", {"inv_1"}, fs::path(TAVLO_TEST_CASES) / "capacitance" / "inverter_1v80.lib",
                  std::string("tt_025C_1v80,sky130_fd_sc_hd__inv_1,Y,A,\"fall_power missed\"\n"));
  auto [status, output] = root.check();
  EXPECT_EQ(output.find("has no internal_power for related pin A"), std::string::npos) << output;
  EXPECT_NE(output.find("no internal power was compared"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}

TEST(EnergyCheckRun, LeftOutGroupThatIsWrittenFails) {
  TemporaryFolder folder("energy_left_out_written");
  EnergyRoot root("left_out_written", {"inv_1", "nand2_1"},
                  variant(folder.path(), "same.lib", "0.0025, 0.0035", "0.0025, 0.0035"),
                  std::string("tt_025C_1v80,sky130_fd_sc_hd__nand2_1,Y,B,\"rise_power missed\"\n"));
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_1v80: "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}

TEST(EnergyCheckRun, LibertyWithoutInternalPowerFails) {
  EnergyRoot root("no_power", {"inv_1"}, fs::path(TAVLO_TEST_CASES) / "capacitance" / "inverter_1v80.lib");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("has no internal_power for related pin A"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "energy check FAIL") << output;
}
