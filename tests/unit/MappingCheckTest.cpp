// ----------------------------------------------------------------------------
// MappingCheckTest.cpp
// Stat parser, verdicts and real Yosys mapping runs
// ----------------------------------------------------------------------------
#include <sys/stat.h>
#include <unistd.h>

#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/MappingCheck.h"
#include "check/YosysLog.h"
#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::check {
namespace {

namespace fs = std::filesystem;

const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "mapping";
const fs::path sourceFolder = TAVLO_SOURCE_DIR;

MappingDesign sampleDesign() {
  return {sourceFolder / "synth" / "mapping.ys", sourceFolder / "designs" / "mapping_sample.v", "mapping_sample"};
}

MappingDesign caseDesign(const std::string& file, const std::string& top) {
  return {sourceFolder / "synth" / "mapping.ys", casesFolder / file, top};
}

// Areas of small.lib, as written there
constexpr double inverterArea = 2.5;
constexpr double nandArea = 3.75;
constexpr double bufferArea = 40;

std::vector<LibertyCell> smallCells() {
  return {{"tavlo_test__inv", inverterArea}, {"tavlo_test__nand2", nandArea}, {"tavlo_test__buf", bufferArea}};
}

std::string statLog() { return readTextFile(casesFolder / "stat_log.txt"); }

// text with its one occurrence of from replaced
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
  const size_t at = text.find(from);
  if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
    throw Error("'" + from + "' does not occur exactly once");
  return text.substr(0, at) + to + text.substr(at + from.size());
}

bool mentions(const MappingOutcome& outcome, const std::string& text) {
  for (const auto& failure : outcome.failures)
    if (failure.find(text) != std::string::npos)
      return true;
  return false;
}

std::string failureText(const MappingOutcome& outcome) {
  std::string text;
  for (const auto& failure : outcome.failures)
    text += failure + "\n";
  return text;
}

run::ProcessResult finishedRun(const std::string& output, int exitStatus = 0) {
  run::ProcessResult process;
  process.started = true;
  process.output = output;
  process.exitStatus = exitStatus;
  return process;
}

MappingOutcome judged(const std::string& log, std::optional<std::vector<LibertyCell>> cells = smallCells(),
                      int exitStatus = 0) {
  MappingOutcome outcome;
  outcome.libertyCells = std::move(cells);
  MappingCheck::judge(outcome, finishedRun(log, exitStatus), "mapping_sample");
  return outcome;
}

// The folder is named by a counter: a test name in a path would show in every log line that prints it
class MappingCheckTest : public ::testing::Test {
protected:
  void SetUp() override {
    static int counter = 0;
    folder_ = fs::temp_directory_path() /
              ("tavlo-mapping-" + std::to_string(getpid()) + "-" + std::to_string(counter++));
    fs::remove_all(folder_);
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
};

// Stat parser

TEST_F(MappingCheckTest, StatParserReadsTopLevelSection) {
  const StatSection section = YosysLog(statLog()).findStatSection("mapping_sample");
  EXPECT_EQ(section.module, "mapping_sample");
  EXPECT_EQ(section.cellCount, 54);
  ASSERT_TRUE(section.chipArea.has_value());
  EXPECT_DOUBLE_EQ(*section.chipArea, 173.75);

  // Synth's own stat section, numbered 3.25, is not the one read
  ASSERT_EQ(section.cellTypes.size(), 2u);
  EXPECT_EQ(section.cellTypes[0].type, "tavlo_test__inv");
  EXPECT_EQ(section.cellTypes[0].count, 23);
  EXPECT_DOUBLE_EQ(section.cellTypes[0].area.value(), 57.5);
  EXPECT_EQ(section.cellTypes[1].type, "tavlo_test__nand2");
  EXPECT_EQ(section.cellTypes[1].count, 31);
  EXPECT_DOUBLE_EQ(section.cellTypes[1].area.value(), 116.25);
}

TEST_F(MappingCheckTest, StatParserReadsTableWithoutAreas) {
  const StatSection section =
      YosysLog(readTextFile(casesFolder / "stat_log_no_area.txt")).findStatSection("mapping_sample");
  EXPECT_EQ(section.cellCount, 19);
  EXPECT_FALSE(section.chipArea.has_value());
  ASSERT_EQ(section.cellTypes.size(), 2u);
  EXPECT_EQ(section.cellTypes[0].type, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(section.cellTypes[0].count, 11);
  EXPECT_FALSE(section.cellTypes[0].area.has_value());
  EXPECT_EQ(section.cellTypes[1].count, 8);
}

struct GarbledStat {
  std::string name;
  std::string from;
  std::string to;
  std::string message;
};

TEST_F(MappingCheckTest, StatParserRejectsGarbledSection) {
  const std::string chipLine = "   Chip area for module '\\mapping_sample': 173.750000\n";
  const std::vector<GarbledStat> cases = {
      {"no top-level section", "7. Printing statistics.", "7. Printing nothing.", "no top-level stat section"},
      {"second section", "End of script.", "8. Printing statistics.\n\nEnd of script.", "2 top-level stat sections"},
      {"log cut inside the section", "\nEnd of script. Logfile hash: 0000000000, time: 0.17s\n", "\n",
       "ends inside the stat section"},
      {"other module", "=== mapping_sample ===\n\n        +----------Local Count, excluding submodules.\n        |  ",
       "=== mapping_other ===\n\n        +----------Local Count, excluding submodules.\n        |  ",
       "of module mapping_other"},
      {"garbled count", "       23     57.5   tavlo_test__inv", "       2x3     57.5   tavlo_test__inv",
       "unparsed row"},
      {"garbled area", "     57.5   tavlo_test__inv", "     57.5.1   tavlo_test__inv", "is not a number"},
      {"count one over", "       54   173.75 cells", "       55   173.75 cells", "add up to 54"},
      {"count one under", "       54   173.75 cells", "       53   173.75 cells", "add up to 54"},
      {"cell area doubled", "     57.5   tavlo_test__inv", "      115   tavlo_test__inv", "not to the chip area"},
      {"chip area doubled", chipLine, "   Chip area for module '\\mapping_sample': 347.500000\n",
       "differs from the chip area"},
      {"no chip area", chipLine + "     of which used for sequential elements: 0.000000 (0.00%)\n", "",
       "no chip area line"},
      {"chip area of another module", chipLine, "   Chip area for module '\\mapping_other': 173.750000\n",
       "of module mapping_other"},
      {"unknown count row", "       6        - ports", "       6        - portals", "unparsed count row"},
      {"extra line", chipLine, chipLine + "   Something else entirely\n", "unparsed line"},
      {"no cells row", "       54   173.75 cells\n", "", "unparsed count row"},
      {"cell type twice", "       31   116.25   tavlo_test__nand2",
       "       31   116.25   tavlo_test__nand2\n       31   116.25   tavlo_test__nand2", "listed twice"},
      {"unknown area of a listed type", chipLine,
       "   Area for cell type \\tavlo_test__inv is unknown!\n\n" + chipLine, "contradict"},
  };
  for (const auto& garbled : cases) {
    SCOPED_TRACE(garbled.name);
    const std::string text = replaced(statLog(), garbled.from, garbled.to);
    try {
      YosysLog(text).findStatSection("mapping_sample");
      ADD_FAILURE() << "no throw";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(garbled.message), std::string::npos) << error.what();
    }
  }
  EXPECT_THROW(YosysLog("").findStatSection("mapping_sample"), Error);
}

// stat prints table areas to about five digits; the sums allow 1e-4 of the chip area either way
TEST_F(MappingCheckTest, StatParserAreaLimitBothWays) {
  const std::string cells = "       54   173.75 cells";
  EXPECT_NO_THROW(YosysLog(replaced(statLog(), cells, "       54   173.76 cells")).findStatSection("mapping_sample"));
  EXPECT_NO_THROW(YosysLog(replaced(statLog(), cells, "       54   173.74 cells")).findStatSection("mapping_sample"));
  EXPECT_THROW(YosysLog(replaced(statLog(), cells, "       54   173.77 cells")).findStatSection("mapping_sample"),
               Error);
  EXPECT_THROW(YosysLog(replaced(statLog(), cells, "       54   173.73 cells")).findStatSection("mapping_sample"),
               Error);
}

TEST_F(MappingCheckTest, WarningsFoundInAnyCase) {
  const YosysLog log("Warning: first\nABC: warning: second\n  WARNINGS third\nno such word\nwarn fourth\n");
  const std::vector<std::string> expected = {"Warning: first", "ABC: warning: second", "WARNINGS third"};
  EXPECT_EQ(log.findWarnings(), expected);
  EXPECT_TRUE(YosysLog(statLog()).findWarnings().empty());
}

// Verdicts on a given log

TEST_F(MappingCheckTest, CleanLogPasses) {
  const MappingOutcome outcome = judged(statLog());
  EXPECT_TRUE(outcome.passed()) << failureText(outcome);
  EXPECT_EQ(outcome.count("tavlo_test__inv"), 23);
  EXPECT_EQ(outcome.count("tavlo_test__buf"), 0);
  EXPECT_TRUE(outcome.unmappedCells.empty());
}

TEST_F(MappingCheckTest, WarningLineFails) {
  const std::string after = "Found and reported 0 problems.\n";
  for (const char* line : {"Warning: Replacing memory \\m with list of registers.",
                                  "ABC: warning: the network is combinational"}) {
    SCOPED_TRACE(line);
    const MappingOutcome outcome = judged(replaced(statLog(), after, after + line + "\n"));
    EXPECT_FALSE(outcome.passed());
    ASSERT_EQ(outcome.warnings.size(), 1u);
    EXPECT_EQ(outcome.warnings.front(), line);
    EXPECT_TRUE(mentions(outcome, "1 warning line, the first: " + std::string(line))) << failureText(outcome);
    EXPECT_TRUE(outcome.stat.has_value());
  }
}

TEST_F(MappingCheckTest, ExitSignalOrNoStartFails) {
  EXPECT_TRUE(mentions(judged(statLog() + "ERROR: something\n", smallCells(), 1), "status 1: ERROR: something"));

  MappingOutcome signalled;
  run::ProcessResult process = finishedRun(statLog(), 139);
  process.signal = 11;
  MappingCheck::judge(signalled, process, "mapping_sample");
  EXPECT_TRUE(mentions(signalled, "ended by signal 11")) << failureText(signalled);

  MappingOutcome notStarted;
  run::ProcessResult absent;
  absent.startError = "yosys: No such file or directory";
  MappingCheck::judge(notStarted, absent, "mapping_sample");
  EXPECT_TRUE(mentions(notStarted, "could not be started")) << failureText(notStarted);
}

TEST_F(MappingCheckTest, AbcAbortReasonIsGiven) {
  const std::string abort = "Library with only 2 cell classes cannot be used.\n** cmd error: aborting 'source x'\n"
                            "ERROR: ABC script did not complete successfully\n";
  const MappingOutcome outcome = judged(replaced(statLog(), "7. Printing statistics.", abort), smallCells(), 1);
  EXPECT_TRUE(mentions(outcome, "Library with only 2 cell classes cannot be used.")) << failureText(outcome);
  EXPECT_TRUE(mentions(outcome, "no top-level stat section")) << failureText(outcome);
}

TEST_F(MappingCheckTest, UnmappedCellIsNamed) {
  // A flip-flop that stat found no area for
  std::string log = replaced(statLog(), "       54   173.75 cells", "       55   173.75 cells");
  log = replaced(log, "   tavlo_test__nand2\n", "   tavlo_test__nand2\n        1        -   $_DFF_P_\n\n"
                                                 "   Area for cell type $_DFF_P_ is unknown!\n");
  MappingOutcome outcome = judged(log);
  EXPECT_FALSE(outcome.passed());
  EXPECT_EQ(outcome.unmappedCells, std::vector<std::string>{"$_DFF_P_"});
  EXPECT_TRUE(mentions(outcome, "unmapped cells: $_DFF_P_ x1")) << failureText(outcome);

  // A cell with an area in the log that the Liberty read here does not hold
  outcome = judged(statLog(), std::vector<LibertyCell>{{"tavlo_test__inv", inverterArea}});
  EXPECT_EQ(outcome.unmappedCells, std::vector<std::string>{"tavlo_test__nand2"});

  // With the Liberty unread, a type without an area is still named
  outcome = judged(log, std::nullopt);
  EXPECT_EQ(outcome.unmappedCells, std::vector<std::string>{"$_DFF_P_"});
}

// 23 x 2.5 + 31 x 3.75 = 173.75, the chip area of the log
TEST_F(MappingCheckTest, ChipAreaAgainstLibertyAreas) {
  EXPECT_DOUBLE_EQ(23 * inverterArea + 31 * nandArea, 173.75);
  EXPECT_TRUE(judged(statLog()).passed());

  std::vector<LibertyCell> cells = smallCells();
  cells[1].area = 3.7501;
  EXPECT_TRUE(mentions(judged(statLog(), cells), "is not the Liberty areas' sum 173.7531"));
  cells = smallCells();
  cells[0].area = 2 * inverterArea;
  EXPECT_TRUE(mentions(judged(statLog(), cells), "is not the Liberty areas' sum 231.25"));
  cells = smallCells();
  cells[1].area = nandArea / 2;
  EXPECT_FALSE(judged(statLog(), cells).passed());

  // The limit is 1e-6 of the sum plus half the last printed decimal, 1.74e-4 here: 31 x 5e-6 is inside,
  // 31 x 6e-6 outside, either way
  for (const double step : {5e-6, -5e-6}) {
    cells = smallCells();
    cells[1].area = nandArea + step;
    EXPECT_TRUE(judged(statLog(), cells).passed()) << step;
  }
  for (const double step : {6e-6, -6e-6}) {
    cells = smallCells();
    cells[1].area = nandArea + step;
    EXPECT_FALSE(judged(statLog(), cells).passed()) << step;
  }
}

TEST_F(MappingCheckTest, NoCellFails) {
  std::string log = replaced(statLog(), "       54   173.75 cells\n       23     57.5   tavlo_test__inv\n"
                                        "       31   116.25   tavlo_test__nand2\n",
                             "        0        0 cells\n");
  log = replaced(log, "173.750000", "0.000000");
  const MappingOutcome outcome = judged(log);
  EXPECT_TRUE(mentions(outcome, "no cell was mapped")) << failureText(outcome);
}

// Real Yosys runs

TEST_F(MappingCheckTest, SampleDesignPassesOnHandWrittenLibrary) {
  const MappingCheck check(sampleDesign());
  const MappingOutcome outcome = check.check(casesFolder / "small.lib", folder_, "small");
  ASSERT_TRUE(outcome.passed()) << failureText(outcome);
  EXPECT_TRUE(outcome.warnings.empty());
  EXPECT_TRUE(fs::is_regular_file(folder_ / "small.log"));

  // An inverter and NAND netlist of a few dozen cells, its area counted by hand from small.lib
  const long inverters = outcome.count("tavlo_test__inv");
  const long nands = outcome.count("tavlo_test__nand2");
  EXPECT_EQ(outcome.count("tavlo_test__buf"), 0);
  EXPECT_EQ(inverters + nands, outcome.stat->cellCount);
  EXPECT_GE(outcome.stat->cellCount, 24);
  EXPECT_LE(outcome.stat->cellCount, 96);
  EXPECT_NEAR(*outcome.stat->chipArea, inverters * 2.5 + nands * 3.75, 1e-6);
}

TEST_F(MappingCheckTest, FlipFlopIsNamedUnmapped) {
  const MappingCheck check(caseDesign("flop.v", "mapping_flop"));
  const MappingOutcome outcome = check.check(casesFolder / "small.lib", folder_, "flop");
  EXPECT_FALSE(outcome.passed());
  ASSERT_TRUE(outcome.stat.has_value()) << failureText(outcome);
  EXPECT_EQ(outcome.unmappedCells, std::vector<std::string>{"$_DFF_P_"});
  EXPECT_TRUE(mentions(outcome, "unmapped cells: $_DFF_P_ x1")) << failureText(outcome);
  EXPECT_TRUE(outcome.warnings.empty());
}

// The sample libraries hold two cell classes too, and fail here
TEST_F(MappingCheckTest, TwoCellClassLibraryFails) {
  const MappingCheck check(sampleDesign());
  const MappingOutcome outcome = check.check(casesFolder / "two_cell.lib", folder_, "two_cell");
  EXPECT_FALSE(outcome.passed());
  EXPECT_TRUE(mentions(outcome, "Library with only 2 cell classes cannot be used.")) << failureText(outcome);
  EXPECT_FALSE(outcome.stat.has_value());
}

TEST_F(MappingCheckTest, MissingLibertyFails) {
  const MappingCheck check(sampleDesign());
  const MappingOutcome outcome = check.check(folder_ / "absent.lib", folder_, "absent");
  EXPECT_FALSE(outcome.passed());
  EXPECT_TRUE(mentions(outcome, "no Liberty file")) << failureText(outcome);
  EXPECT_TRUE(outcome.log.empty());
  EXPECT_FALSE(fs::exists(folder_ / "absent.log"));
}

TEST_F(MappingCheckTest, TruncatedOrGarbledLibertyFails) {
  const MappingCheck check(sampleDesign());
  for (const std::string name : {"truncated", "garbled"}) {
    SCOPED_TRACE(name);
    const MappingOutcome outcome = check.check(casesFolder / (name + ".lib"), folder_, name);
    EXPECT_FALSE(outcome.passed());
    EXPECT_FALSE(outcome.libertyCells.has_value());
    EXPECT_TRUE(mentions(outcome, "Tavlo's Liberty reader")) << failureText(outcome);
    EXPECT_TRUE(mentions(outcome, "yosys exited with status")) << failureText(outcome);
  }
}

TEST_F(MappingCheckTest, YosysWarningFails) {
  const MappingCheck check(caseDesign("implicit_net.v", "mapping_implicit"));
  const MappingOutcome outcome = check.check(casesFolder / "small.lib", folder_, "implicit");
  EXPECT_FALSE(outcome.passed());
  ASSERT_TRUE(outcome.stat.has_value()) << failureText(outcome);
  EXPECT_TRUE(outcome.unmappedCells.empty());
  ASSERT_FALSE(outcome.warnings.empty());
  EXPECT_NE(outcome.warnings.front().find("Identifier `\\inner' is implicitly declared."), std::string::npos)
      << outcome.warnings.front();
  EXPECT_EQ(outcome.failures.size(), 1u) << failureText(outcome);
}

TEST_F(MappingCheckTest, MissingYosysFails) {
  const MappingCheck check(sampleDesign(), (folder_ / "yosys").string());
  const MappingOutcome outcome = check.check(casesFolder / "small.lib", folder_, "missing");
  EXPECT_FALSE(outcome.passed());
  EXPECT_TRUE(mentions(outcome, "yosys could not be started")) << failureText(outcome);
}

TEST_F(MappingCheckTest, CrashedYosysFails) {
  const fs::path program = folder_ / "crashing";
  writeTextFile(program, "#!/bin/sh\nkill -SEGV $$\n");
  ASSERT_EQ(chmod(program.c_str(), 0755), 0);
  const MappingCheck check(sampleDesign(), program.string());
  const MappingOutcome outcome = check.check(casesFolder / "small.lib", folder_, "crashing");
  EXPECT_FALSE(outcome.passed());
  EXPECT_TRUE(mentions(outcome, "ended by signal 11")) << failureText(outcome);
  EXPECT_TRUE(mentions(outcome, "no top-level stat section")) << failureText(outcome);
}

TEST_F(MappingCheckTest, MissingScriptOrDesignThrows) {
  MappingDesign design = sampleDesign();
  design.script = folder_ / "absent.ys";
  EXPECT_THROW(MappingCheck{design}, Error);
  design = sampleDesign();
  design.design = folder_ / "absent.v";
  EXPECT_THROW(MappingCheck{design}, Error);
}

}  // namespace
}  // namespace tavlo::check
