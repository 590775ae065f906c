// ----------------------------------------------------------------------------
// PathToolTest.cpp
// Paths check against real OpenSTA and ngspice runs
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/PathDeck.h"
#include "check/PathLiberty.h"
#include "check/StaPathReport.h"
#include "check/StructuralDesign.h"
#include "check/TimedPath.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "flow/RunConfig.h"
#include "kit/KitLocation.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/PathCheckRun.h"

#include "StaCheckRoot.h"

using namespace tavlo;
using namespace tavlo::check;
using tavlo::test::lastLine;
using tavlo::test::StaCheckRoot;
using tavlo::test::TemporaryFolder;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "paths";
const std::string kInverter = "sky130_fd_sc_hd__inv_1";

StaPathRequest oneInverterRequest(const fs::path& liberty, const fs::path& log) {
  StaPathRequest request;
  request.script = sourceFolder / "sta" / "path_delay.tcl";
  request.liberty = liberty;
  request.verilog = casesFolder / "one_inverter.v";
  request.top = "one_inverter";
  request.input = "in";
  request.output = "out";
  request.inputSlewRise = 0.1;  // ns, index_1[1] of the case file
  request.inputSlewFall = 0.1;
  request.outputLoad = 0.005;   // pF, index_2[1]
  request.log = log;
  return request;
}

// A project root holding the check's design, script and template, the kit's netlists cut as a run cuts
// them, and a Liberty file of the test's choice for sky130_fd_sc_hd at a corner, tt_025C_1v80 unless given
class PathCheckRoot : public StaCheckRoot {
public:
  PathCheckRoot(const std::string& name, const fs::path& design, const fs::path& liberty,
                const std::string& corner = "tt_025C_1v80")
      : StaCheckRoot("paths_" + name) {
    const fs::path& root = path();
    fs::create_directories(root / "designs");
    fs::create_directories(root / "templates");
    fs::copy_file(design, root / "designs" / "timed_path.v");
    fs::copy_file(sourceFolder / "templates" / "timed_path.sp", root / "templates" / "timed_path.sp");

    auto location = kit::KitLocation::find("sky130_fd_sc_hd");
    netlist::SpiceLibrary spice(location.netlistFile());
    netlist::NetlistPreparer preparer(spice, root / "build" / "paths_test" / "netlists");
    preparer.prepare(location.cellName("inv_1"));
    preparer.prepare(location.cellName("nand2_1"));
    preparer.prepare(location.cellName("buf_1"));
    if (!liberty.empty()) {
      fs::path written = root / "build" / "paths_test" / "lib" / "sky130_fd_sc_hd" / (corner + ".lib");
      fs::create_directories(written.parent_path());
      fs::copy_file(liberty, written);
    }

    config().name = "paths_test";
    LibraryRequest request;
    request.name = "sky130_fd_sc_hd";
    request.label = "sky130_fd_sc_hd";
    request.cells = {"inv_1", "nand2_1", "buf_1"};
    request.corners = {corner};
    config().libraries.push_back(request);
    tavlo::test::writeRunModels(path(), config());
  }

  // Exit status and standard output of the check
  std::pair<int, std::string> check() const { return runCheck(runPathCheck); }

  fs::path csv() const { return path() / "build" / "paths_test" / "checks" / "paths.csv"; }
};

}  // namespace

// OpenSTA on a hand-written table: a rising input makes the inverter's output fall, so its delay is
// cell_fall[1][1] = 0.043 ns and its end slew fall_transition[1][1] = 0.041 ns, and a falling input gives
// cell_rise[1][1] = 0.058 ns and rise_transition[1][1] = 0.061 ns. Exchanged edges or a factor of 2 miss the
// 0.1 % tolerance by far.
TEST(StaPathRun, OneInverterAtAGridPointIsTheTableValue) {
  TemporaryFolder folder("paths_grid");
  auto liberty = PathLiberty::read(casesFolder / "small_inverter.lib", {kInverter}, kInverter);
  auto request = oneInverterRequest(casesFolder / "small_inverter.lib", folder.path() / "sta.txt");
  request.inputSlewRise = liberty.inputSlew() / liberty.timeScale();
  request.inputSlewFall = request.inputSlewRise;
  request.outputLoad = liberty.outputLoad() / liberty.capacitanceScale();
  EXPECT_DOUBLE_EQ(request.inputSlewRise, 0.1);
  EXPECT_DOUBLE_EQ(request.outputLoad, 0.005);

  auto report = StaPathReport::run(request);
  EXPECT_EQ(report.rise.stages, 1);
  EXPECT_FALSE(report.rise.outputRises);
  EXPECT_TRUE(report.fall.outputRises);
  EXPECT_NEAR(report.rise.delay, 0.043e-9, 0.001 * 0.043e-9);
  EXPECT_NEAR(report.fall.delay, 0.058e-9, 0.001 * 0.058e-9);
  EXPECT_NEAR(report.rise.slew, 0.041e-9, 0.001 * 0.041e-9);
  EXPECT_NEAR(report.fall.slew, 0.061e-9, 0.001 * 0.061e-9);
  EXPECT_TRUE(fs::exists(folder.path() / "sta.txt"));
}

// Each input edge takes its own transition: a rising input of 0.5 ns makes the output fall in
// cell_fall[2][1] = 0.079 ns, and a falling input of 0.01 ns makes it rise in cell_rise[0][1] = 0.045 ns.
// Exchanged transitions would give 0.031 and 0.099 ns.
TEST(StaPathRun, EachEdgeTakesItsOwnInputSlew) {
  TemporaryFolder folder("paths_edge_slews");
  auto request = oneInverterRequest(casesFolder / "small_inverter.lib", folder.path() / "sta.txt");
  request.inputSlewRise = 0.5;
  request.inputSlewFall = 0.01;
  auto report = StaPathReport::run(request);
  EXPECT_NEAR(report.rise.delay, 0.079e-9, 0.001 * 0.079e-9);
  EXPECT_NEAR(report.fall.delay, 0.045e-9, 0.001 * 0.045e-9);

  // A transition left unset cannot be timed
  request.inputSlewFall = 0;
  EXPECT_THROW(StaPathReport::run(request), Error);
}

// OpenSTA takes 1'b1 on a side input as logic one, so the path runs through the other input's arc, and 1'b0
// as logic zero, which blocks the path. The A and B arcs of the case file have different tables.
TEST(StaPathRun, SideInputTiesAreConstants) {
  TemporaryFolder folder("paths_ties");
  auto request = oneInverterRequest(casesFolder / "small_nand.lib", folder.path() / "sta.txt");
  request.top = "one_nand";
  auto timeWith = [&](const std::string& name, const std::string& connections) {
    request.verilog = folder.path() / (name + ".v");
    writeTextFile(request.verilog, StructuralDesign::parse("module one_nand (in, out);\n  input in;\n  output out;\n"
                                                           "  sky130_fd_sc_hd__nand2_1 stage1 (" + connections +
                                                           ");\nendmodule\n", name).text());
    return StaPathReport::run(request);
  };

  auto onA = timeWith("on_a", ".A(in), .B(1'b1), .Y(out)");
  EXPECT_NEAR(onA.rise.delay, 0.044e-9, 0.001 * 0.044e-9);
  EXPECT_NEAR(onA.fall.delay, 0.034e-9, 0.001 * 0.034e-9);
  auto onB = timeWith("on_b", ".A(1'b1), .B(in), .Y(out)");
  EXPECT_NEAR(onB.rise.delay, 0.064e-9, 0.001 * 0.064e-9);
  EXPECT_NEAR(onB.fall.delay, 0.054e-9, 0.001 * 0.054e-9);
  try {
    timeWith("blocked", ".A(in), .B(1'b0), .Y(out)");
    FAIL() << "OpenSTA found a path through a NAND with a side input tied low";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("0 paths from in to out"), std::string::npos) << error.what();
  }
}

TEST(StaPathRun, WarningLineFailsTheRun) {
  TemporaryFolder folder("paths_warning");
  try {
    StaPathReport::run(oneInverterRequest(casesFolder / "warning_inverter.lib", folder.path() / "sta.txt"));
    FAIL() << "no error for an OpenSTA warning";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("OpenSTA line not understood: Warning 1245"), std::string::npos)
        << error.what();
  }
}

TEST(StaPathRun, TruncatedLibertyFailsTheRun) {
  TemporaryFolder folder("paths_truncated");
  EXPECT_THROW(StaPathReport::run(oneInverterRequest(casesFolder / "truncated_inverter.lib", folder.path() / "sta.txt")),
               Error);
}

// The path deck of a one-stage hd inv_1 at 1.80 V against inverter_by_hand.sp, which drives two copies of the
// cell from its own sources in one transient and measures with when. Rising and falling inputs differ by far
// more than the 1 % tolerance, so exchanged edges fail.
TEST(PathDeckSimulation, OneInverterAt1v80AgainstAHandWrittenDeck) {
  TemporaryFolder folder("paths_deck");
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  auto netlist = netlist::NetlistPreparer(spice, folder.path() / "netlists").prepare(kInverter);

  auto design = StructuralDesign::read(casesFolder / "one_inverter.v");
  TimedPath path(design, {{kInverter, {{"A"}, "Y", {{"A", true}}}}});
  PathDeck deck("paths_one_inverter", design, path, {{kInverter, {netlist, spice.subcircuit(kInverter).ports}}});
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  PathStimulus stimulus{1e-10, 5e-15, 2e-10, 1.5e-9, 1e-12};
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "timed_path.sp"),
                               {location.modelLibrary(), "tt", 25, 1.8}, thresholds, stimulus);
  std::string byHand = deck::DeckTemplate::load(casesFolder / "inverter_by_hand.sp")
                           .fill({{"models", location.modelLibrary().string()}, {"netlist", netlist.string()}});

  run::SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 2);
  auto outcomes = runner.run({{"paths_one_inverter", text, PathDeck::kPoints}, {"inverter_by_hand", byHand, 1}}, "test");
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;
  double rise = outcomes[0].result.points.at(0).value("delay");
  double fall = outcomes[0].result.points.at(1).value("delay");
  double handRise = outcomes[1].result.points.at(0).value("rise");
  double handFall = outcomes[1].result.points.at(0).value("fall");

  EXPECT_GT(std::fabs(handRise - handFall) / handRise, 0.1);
  EXPECT_NEAR(rise, handRise, 0.01 * handRise);
  EXPECT_NEAR(fall, handFall, 0.01 * handFall);
}

// The whole check on a made-up project root

TEST(PathCheckRun, MissingLibertyFails) {
  PathCheckRoot root("missing", sourceFolder / "designs" / "timed_path.v", {});
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_1v80: "), std::string::npos) << output;
  EXPECT_NE(output.find("tt_025C_1v80.lib"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output).rfind("PATHS FAIL: no path was timed", 0), 0u) << output;
}

TEST(PathCheckRun, TruncatedLibertyFails) {
  PathCheckRoot root("truncated", sourceFolder / "designs" / "timed_path.v", casesFolder / "truncated_inverter.lib");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_1v80: "), std::string::npos) << output;
  EXPECT_EQ(lastLine(output).rfind("PATHS FAIL", 0), 0u) << output;
}

TEST(PathCheckRun, OpenStaWarningFails) {
  PathCheckRoot root("warning", casesFolder / "one_inverter.v", casesFolder / "warning_inverter.lib");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("OpenSTA line not understood: Warning 1245"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output).rfind("PATHS FAIL", 0), 0u) << output;
}

// The hand-written tables are far faster than the kit's inverter, so both edges reach ngspice and miss
TEST(PathCheckRun, LibertyFarFromTheCellFails) {
  PathCheckRoot root("far", casesFolder / "one_inverter.v", casesFolder / "small_inverter.lib");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_EQ(output.find("could not run"), std::string::npos) << output;
  EXPECT_EQ(lastLine(output).rfind("PATHS FAIL: worst error", 0), 0u) << output;
  std::string csv = readTextFile(root.csv());
  EXPECT_EQ(csv.rfind("library,corner,edge,stages,input_slew,output_load,sta_delay,spice_delay,error_pct\n", 0), 0u);
  EXPECT_NE(csv.find("sky130_fd_sc_hd,tt_025C_1v80,rise,1,1e-10,5e-15,"), std::string::npos) << csv;
  EXPECT_NE(csv.find("sky130_fd_sc_hd,tt_025C_1v80,fall,1,1e-10,5e-15,"), std::string::npos) << csv;
}

// At a corner that the kit does not ship the deck's input is the driver waveform, which a run without its
// driver table cannot give. chain_inverter.lib is a 0.40 V inverter file, so the check gets that far.
TEST(PathCheckRun, MissingDriverTableFailsNearThreshold) {
  PathCheckRoot root("no_driver", casesFolder / "one_inverter.v", fs::path(TAVLO_TEST_CASES) / "chain" /
                     "chain_inverter.lib", "tt_025C_0v40");
  auto [status, output] = root.check();
  EXPECT_EQ(status, 1);
  EXPECT_NE(output.find("could not run: sky130_fd_sc_hd tt_025C_0v40: the driver table could not be read: "),
            std::string::npos)
      << output;
  EXPECT_NE(output.find("driver_sky130_fd_sc_hd.csv"), std::string::npos) << output;
  fs::path log = root.path() / "build" / "paths_test" / "checks" / "paths" / "sky130_fd_sc_hd_tt_025C_0v40.sta.txt";
  EXPECT_FALSE(fs::exists(log)) << "OpenSTA ran without a driver table";
  EXPECT_EQ(lastLine(output).rfind("PATHS FAIL: no path was timed", 0), 0u) << output;
}
