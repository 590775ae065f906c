// ----------------------------------------------------------------------------
// ChainCheckTest.cpp
// Chain check: design, table, edges, judge and OpenSTA runs
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <gtest/gtest.h>

#include "check/ChainCheck.h"
#include "check/StaPathReport.h"
#include "check/TimedPath.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "tavlo/ChainCheckRun.h"
#include "tavlo/RunConfig.h"

#include "StaCheckRoot.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::StaCheckRoot;

namespace {

namespace fs = std::filesystem;

const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "chain";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";

std::map<std::string, CellPins> inverterPins() { return {{kInverter, {{"A"}, "Y", {{"A", true}}}}}; }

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

ChainRow chainRow() {
  return {"tt_025C_0v40", 0.4, 25, 7.96e-4, 8.20e-4, 2.03e-5, 6.51e-6};
}

StaPathReport staReport(bool riseEnds, bool fallEnds, int stages) {
  return {{riseEnds, stages, 7.9e-4, 1.0e-5}, {fallEnds, stages, 8.3e-4, 3.0e-6}};
}

// A project root holding sta/path_delay.tcl, and for sky130_fd_sc_hd at tt_025C_0v40 a Liberty file and a
// chain table of the test's choice; an empty path leaves the file out
class ChainCheckRoot : public StaCheckRoot {
public:
  ChainCheckRoot(const std::string& name, const fs::path& liberty, const fs::path& table)
      : StaCheckRoot("chain_" + name) {
    fs::path runFolder = path() / "build" / "chain_test";
    if (!liberty.empty()) {
      fs::create_directories(runFolder / "lib" / "sky130_fd_sc_hd");
      fs::copy_file(liberty, runFolder / "lib" / "sky130_fd_sc_hd" / "tt_025C_0v40.lib");
    }
    if (!table.empty()) {
      fs::create_directories(runFolder / "tables");
      fs::copy_file(table, runFolder / "tables" / "chain_sky130_fd_sc_hd.csv");
    }

    config().name = "chain_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = {"inv_1"};
    request.corners = {"tt_025C_0v40"};
    request.failureCells = {"inv_1"};
    config().libraries.push_back(request);
    config().failures = FailureRequest{{"tt_025C_0v40"}};
  }

  // Exit status and standard output of the check
  std::pair<int, std::string> check() const { return runCheck(runChainCheck); }

  fs::path csv() const { return path() / "build" / "chain_test" / "checks" / "chain.csv"; }
};

}  // namespace

// Design

TEST(ChainCheck, DesignIsTheDeckChain) {
  auto design = ChainCheck::design(kInverter);
  EXPECT_EQ(design.name(), "fo4_chain");
  EXPECT_EQ(design.cells(), std::vector<std::string>{kInverter});
  EXPECT_EQ(design.instances().size(), 50u + 49u * 3u + 4u);

  TimedPath path(design, inverterPins());
  ASSERT_EQ(path.stages().size(), 50u);
  for (size_t stage = 0; stage + 1 < path.stages().size(); ++stage)
    EXPECT_EQ(path.stages()[stage].extraLoads, 3) << path.stages()[stage].instance;
  EXPECT_EQ(path.stages().back().extraLoads, 4);
  EXPECT_EQ(path.stages().back().outputNet, "out");
  EXPECT_TRUE(path.outputRises(true));
  EXPECT_FALSE(path.outputRises(false));
  EXPECT_EQ(StructuralDesign::parse(design.text(), "written").text(), design.text());
}

// Table

TEST(ChainCheck, TableIsReadStrictly) {
  auto rows = ChainCheck::readTable(casesFolder / "chain_good.csv");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].corner, "tt_025C_0v60");
  EXPECT_DOUBLE_EQ(rows[1].voltage, 0.6);
  EXPECT_DOUBLE_EQ(rows[0].riseDelay, 0.000796172);
  EXPECT_DOUBLE_EQ(rows[0].fallDelay, 0.000820374);
  EXPECT_DOUBLE_EQ(rows[0].riseTransition, 2.02838e-05);
  EXPECT_DOUBLE_EQ(rows[0].fallTransition, 6.50593e-06);

  for (const char* name : {"no_such_chain.csv", "chain_garbled.csv", "chain_ragged.csv", "chain_header_only.csv",
                           "chain_columns_exchanged.csv", "chain_zero_delay.csv", "chain_corner_twice.csv"})
    EXPECT_THROW(ChainCheck::readTable(casesFolder / name), Error) << name;
}

TEST(ChainCheck, MissingRowFails) {
  auto rows = ChainCheck::readTable(casesFolder / "chain_good.csv");
  EXPECT_EQ(ChainCheck::findRow(rows, "tt_025C_0v60").corner, "tt_025C_0v60");
  EXPECT_THROW(ChainCheck::findRow(rows, "tt_025C_0v50"), Error);
  EXPECT_THROW(ChainCheck::findRow({}, "tt_025C_0v40"), Error);
}

// Edges and thresholds

TEST(ChainCheck, EachInputEdgeMeetsItsOwnColumns) {
  auto comparisons = ChainCheck::compare("sky130_fd_sc_hd", chainRow(), staReport(true, false, 50), 0.5);
  ASSERT_EQ(comparisons.size(), 2u);
  EXPECT_EQ(comparisons[0].edge, "rise");
  EXPECT_DOUBLE_EQ(comparisons[0].staDelay, 7.9e-4);
  EXPECT_DOUBLE_EQ(comparisons[0].spiceDelay, 7.96e-4);
  EXPECT_DOUBLE_EQ(comparisons[0].staSlew, 0.5e-5);
  EXPECT_DOUBLE_EQ(comparisons[0].spiceSlew, 2.03e-5);
  EXPECT_EQ(comparisons[1].edge, "fall");
  EXPECT_DOUBLE_EQ(comparisons[1].staDelay, 8.3e-4);
  EXPECT_DOUBLE_EQ(comparisons[1].spiceDelay, 8.20e-4);
  EXPECT_DOUBLE_EQ(comparisons[1].staSlew, 1.5e-6);
  EXPECT_DOUBLE_EQ(comparisons[1].spiceSlew, 6.51e-6);
  EXPECT_DOUBLE_EQ(comparisons[1].inputSlew, 0.5 * (2.03e-5 + 6.51e-6));

  EXPECT_THROW(ChainCheck::compare("sky130_fd_sc_hd", chainRow(), staReport(false, true, 50), 1), Error);
  EXPECT_THROW(ChainCheck::compare("sky130_fd_sc_hd", chainRow(), staReport(true, true, 50), 1), Error);
  EXPECT_THROW(ChainCheck::compare("sky130_fd_sc_hd", chainRow(), staReport(true, false, 49), 1), Error);
  EXPECT_THROW(ChainCheck::compare("sky130_fd_sc_hd", chainRow(), staReport(true, false, 50), 0), Error);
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

// The whole check with OpenSTA on a made-up project root. chain_inverter.lib is linear in transition S and
// load C, so OpenSTA's lookups are exact. Every stage drives four inputs of 0.002 pF, C = 0.008 pF, so the
// rise and fall transitions are 0.1 and 0.05 ns and the input transition is their mean, 0.075 ns. A rising
// input makes stage 1 fall from 0.075 ns, 24 more odd stages fall from 0.1 ns and the 25 even stages rise
// from 0.05 ns: 0.0595 + 24 x 0.062 + 25 x 0.104 = 4.1475 ns, ending on a rise of 0.1 ns. A falling input
// gives 0.109 + 24 x 0.104 + 25 x 0.062 = 4.155 ns, ending on a fall of 0.05 ns.
TEST(ChainCheckRun, HandTimedChainPasses) {
  constexpr double load = 4 * 0.002;  // pF
  double riseTransition = 0.02 + 10 * load;
  double fallTransition = 0.01 + 5 * load;
  auto cellRise = [&](double slew) { return 0.03 + 0.2 * slew + 8 * load; };
  auto cellFall = [&](double slew) { return 0.02 + 0.1 * slew + 4 * load; };
  double inputSlew = 0.5 * (riseTransition + fallTransition);
  double riseDelay = cellFall(inputSlew) + 24 * cellFall(riseTransition) + 25 * cellRise(fallTransition);
  double fallDelay = cellRise(inputSlew) + 24 * cellRise(fallTransition) + 25 * cellFall(riseTransition);
  EXPECT_NEAR(riseDelay, 4.1475, 1e-12);
  EXPECT_NEAR(fallDelay, 4.155, 1e-12);

  ChainCheckRoot root("hand", casesFolder / "chain_inverter.lib", casesFolder / "chain_by_hand.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 0) << output;
  EXPECT_EQ(lastLine(output), "chain check PASS") << output;
  auto table = CsvTable::read(root.csv());
  ASSERT_EQ(table.rows().size(), 2u);
  EXPECT_EQ(table.text(0, "edge"), "rise");
  EXPECT_EQ(table.text(1, "edge"), "fall");
  EXPECT_NEAR(table.number(0, "input_slew_s"), inputSlew * 1e-9, 1e-6 * inputSlew * 1e-9);
  EXPECT_NEAR(table.number(0, "sta_delay_s"), riseDelay * 1e-9, 1e-6 * riseDelay * 1e-9);
  EXPECT_NEAR(table.number(1, "sta_delay_s"), fallDelay * 1e-9, 1e-6 * fallDelay * 1e-9);
  EXPECT_NEAR(table.number(0, "sta_slew_s"), riseTransition * 1e-9, 1e-6 * riseTransition * 1e-9);
  EXPECT_NEAR(table.number(1, "sta_slew_s"), fallTransition * 1e-9, 1e-6 * fallTransition * 1e-9);
  EXPECT_EQ(table.text(0, "verdict"), "pass");
  EXPECT_EQ(table.text(1, "verdict"), "pass");
}

// The same chain against a table whose transitions are exchanged: the delays still agree, the end slews
// miss by 100% and 50%
TEST(ChainCheckRun, ExchangedTransitionsFail) {
  ChainCheckRoot root("exchanged", casesFolder / "chain_inverter.lib", casesFolder / "chain_transitions_exchanged.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
  auto table = CsvTable::read(root.csv());
  ASSERT_EQ(table.rows().size(), 2u);
  EXPECT_LT(table.number(0, "delay_error_pct"), 0.01);
  EXPECT_LT(table.number(1, "delay_error_pct"), 0.01);
  EXPECT_NEAR(table.number(0, "slew_error_pct"), 100, 1e-3);
  EXPECT_NEAR(table.number(1, "slew_error_pct"), 50, 1e-3);
  EXPECT_EQ(table.text(0, "verdict"), "fail");
  EXPECT_EQ(table.text(1, "verdict"), "fail");
}

// A check that could not run exits 2, apart from a judged miss's 1
TEST(ChainCheckRun, MissingTableFails) {
  ChainCheckRoot root("no_table", casesFolder / "chain_inverter.lib", {});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd: no table "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, GarbledTableFails) {
  ChainCheckRoot root("garbled", casesFolder / "chain_inverter.lib", casesFolder / "chain_garbled.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("is not a number"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, MissingRowFails) {
  ChainCheckRoot root("no_row", casesFolder / "chain_inverter.lib", casesFolder / "chain_without_0v40.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("no row for tt_025C_0v40"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, MissingLibertyFails) {
  ChainCheckRoot root("no_liberty", {}, casesFolder / "chain_by_hand.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: "), std::string::npos) << output;
  EXPECT_NE(output.find("tt_025C_0v40.lib"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, OpenStaWarningFails) {
  ChainCheckRoot root("warning", casesFolder / "chain_warning.lib", casesFolder / "chain_by_hand.csv");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("OpenSTA line not understood: Warning"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}

TEST(ChainCheckRun, NoComparisonFails) {
  ChainCheckRoot noFailures("no_failures", casesFolder / "chain_inverter.lib", casesFolder / "chain_by_hand.csv");
  noFailures.config().failures.reset();
  auto [status, output] = noFailures.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("has no [failures]"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;

  ChainCheckRoot otherCorner("other_corner", casesFolder / "chain_inverter.lib", casesFolder / "chain_by_hand.csv");
  otherCorner.config().failures = FailureRequest{{"tt_025C_0v60"}};
  std::tie(status, output) = otherCorner.check();
  EXPECT_EQ(status, 2);
  EXPECT_NE(output.find("no chain was timed"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;

  ChainCheckRoot noCells("no_cells", casesFolder / "chain_inverter.lib", casesFolder / "chain_by_hand.csv");
  noCells.config().libraries[0].failureCells.clear();
  std::tie(status, output) = noCells.check();
  EXPECT_EQ(status, 2);
  EXPECT_EQ(lastLine(output), "chain check FAIL") << output;
}
