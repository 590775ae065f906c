// ----------------------------------------------------------------------------
// CycleCheckTest.cpp
// Cycle time, its check and the cycle table reader
// ----------------------------------------------------------------------------
#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/CycleCheck.h"
#include "common/CheckCsv.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "tavlo/CycleCheckRun.h"
#include "variation/CycleTime.h"

using namespace tavlo;
using check::CycleCheck;
using check::CycleComparison;
using check::CyclePlan;

namespace {

namespace fs = std::filesystem;

const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "cycle";

// Hand calculation of the two corners below, in ns. 0.40 V: delays 1, 2, 3, 4, mean 2.5, squares about the
// mean 2.25 + 0.25 + 0.25 + 2.25 = 5, sigma sqrt(5 / 3) = 1.290994449, cycle 2.5 + 3 * 1.290994449. 0.60 V:
// delays 0.5, 0.6, 0.7, 0.9, mean 0.675, squares 0.030625 + 0.005625 + 0.000625 + 0.050625 = 0.0875, sigma
// sqrt(0.0875 / 3) = 0.1707825128, cycle 0.675 + 3 * 0.1707825128.
constexpr double kMean040 = 2.5e-9;
constexpr double kSigma040 = 1.290994449e-9;
constexpr double kCycle040 = 6.372983346e-9;
constexpr double kMean060 = 0.675e-9;
constexpr double kSigma060 = 0.1707825128e-9;
constexpr double kCycle060 = 1.187347538e-9;

constexpr int kSamples = 4;
constexpr int kSeed = 100;
const std::vector<std::string> kCorners{"tt_025C_0v40", "tt_025C_0v60"};

// Rise and fall of each sample; the larger edge alternates
const std::vector<std::pair<double, double>> kEdges040{{1.0e-9, 0.8e-9}, {1.5e-9, 2.0e-9}, {3.0e-9, 2.5e-9},
                                                       {3.9e-9, 4.0e-9}};
const std::vector<std::pair<double, double>> kEdges060{{0.5e-9, 0.45e-9}, {0.55e-9, 0.6e-9}, {0.7e-9, 0.65e-9},
                                                       {0.85e-9, 0.9e-9}};

CyclePlan plan() {
  CyclePlan result;
  result.corners = kCorners;
  result.samples = kSamples;
  result.seed = kSeed;
  return result;
}

std::string number(double value) { return CheckCsv::number(value); }

std::string sampleLine(const std::string& corner, double supply, int sample, double rise, double fall) {
  return "sample," + corner + "," + number(supply) + ",25," + std::to_string(sample) + "," +
         std::to_string(kSeed + sample) + "," + number(rise) + "," + number(fall) + "," + number(std::max(rise, fall)) +
         "," + (sample == 3 ? "1" : "0") + ",,,,,1e-09";
}

std::string cycleLine(const std::string& corner, double supply, double mean, double sigma, double cycle) {
  return "cycle," + corner + "," + number(supply) + ",25,,,,,,," + std::to_string(kSamples) + "," + number(mean) +
         "," + number(sigma) + "," + number(cycle) + ",";
}

// Header, then lines 1-4 samples and 5 cycle at 0.40 V, lines 6-9 samples and 10 cycle at 0.60 V; each
// written cycle time off the hand value by the given relative error
std::vector<std::string> tableLines(double error040 = 0, double error060 = 0) {
  std::vector<std::string> lines{
      "row,corner,supply_v,temperature_c,sample,seed,rise_delay_s,fall_delay_s,delay_s,window_extensions,samples,"
      "mean_s,sigma_s,cycle_s,probe_current_a"};
  for (int sample = 0; sample < kSamples; ++sample)
    lines.push_back(sampleLine(kCorners[0], 0.4, sample, kEdges040[sample].first, kEdges040[sample].second));
  lines.push_back(cycleLine(kCorners[0], 0.4, kMean040, kSigma040, kCycle040 * (1 + error040)));
  for (int sample = 0; sample < kSamples; ++sample)
    lines.push_back(sampleLine(kCorners[1], 0.6, sample, kEdges060[sample].first, kEdges060[sample].second));
  lines.push_back(cycleLine(kCorners[1], 0.6, kMean060, kSigma060, kCycle060 * (1 + error060)));
  return lines;
}

std::string joined(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines)
    text += line + "\n";
  return text;
}

std::vector<check::CycleCorner> parse(const std::vector<std::string>& lines, const CyclePlan& table = plan()) {
  return CycleCheck::parseCycles(joined(lines), "cycle_case.csv", table);
}

std::vector<CycleComparison> compare(double error040, double error060) {
  return CycleCheck::compare("sky130_fd_sc_hd", parse(tableLines(error040, error060)));
}

// One field of a line replaced
std::string withField(const std::string& line, size_t field, const std::string& value) {
  size_t start = 0;
  for (size_t index = 0; index < field; ++index)
    start = line.find(',', start) + 1;
  size_t end = line.find(',', start);
  return line.substr(0, start) + value + (end == std::string::npos ? "" : line.substr(end));
}

}  // namespace

TEST(CycleTime, FromDelaysMatchesHandCalculation) {
  auto cycle = variation::CycleTime::fromDelays({1, 2, 3, 4});
  EXPECT_EQ(cycle.samples, 4);
  EXPECT_DOUBLE_EQ(cycle.mean, 2.5);
  EXPECT_NEAR(cycle.sigma, 1.290994449, 1e-9);
  EXPECT_NEAR(cycle.cycle, 6.372983346, 1e-9);

  // Seconds, in another order
  auto scaled = variation::CycleTime::fromDelays({4e-9, 1e-9, 3e-9, 2e-9});
  EXPECT_NEAR(scaled.cycle / kCycle040, 1, 1e-9);
}

TEST(CycleTime, OneDelayOrNonPositiveDelayThrows) {
  EXPECT_THROW(variation::CycleTime::fromDelays({}), Error);
  EXPECT_THROW(variation::CycleTime::fromDelays({1e-9}), Error);
  EXPECT_THROW(variation::CycleTime::fromDelays({1e-9, 0}), Error);
  EXPECT_THROW(variation::CycleTime::fromDelays({-1e-9, 2e-9}), Error);
  EXPECT_THROW(variation::CycleTime::fromDelays({1e-9, std::numeric_limits<double>::quiet_NaN()}), Error);
  EXPECT_THROW(variation::CycleTime::fromDelays({1e-9, std::numeric_limits<double>::infinity()}), Error);
}

TEST(CycleCheck, RecomputeMatchesHandCalculation) {
  EXPECT_NEAR(CycleCheck::recompute({1, 2, 3, 4}), 6.372983346, 1e-9);
  EXPECT_NEAR(CycleCheck::recompute({0.9e-9, 0.5e-9, 0.7e-9, 0.6e-9}) / kCycle060, 1, 1e-9);
  EXPECT_THROW(CycleCheck::recompute({}), Error);
  EXPECT_THROW(CycleCheck::recompute({1e-9}), Error);
  EXPECT_THROW(CycleCheck::recompute({1e-9, 0}), Error);
  EXPECT_THROW(CycleCheck::recompute({-1e-9, 2e-9}), Error);
}

TEST(CycleCheck, JustInsideBoundPassesAndJustPastFails) {
  for (double sign : {1.0, -1.0}) {
    auto inside = compare(sign * 0.0009, sign * 0.0009);
    ASSERT_EQ(inside.size(), 2u);
    EXPECT_TRUE(inside[0].passed) << sign;
    EXPECT_TRUE(inside[1].passed) << sign;
    EXPECT_NEAR(inside[0].error, sign * 0.0009, 1e-8);

    auto past040 = compare(sign * 0.0011, 0);
    EXPECT_FALSE(past040[0].passed) << sign;
    EXPECT_TRUE(past040[1].passed) << sign;
    auto past060 = compare(0, sign * 0.0011);
    EXPECT_TRUE(past060[0].passed) << sign;
    EXPECT_FALSE(past060[1].passed) << sign;
  }
}

TEST(CycleCheck, HandValuesRecomputedAndInPlanOrder) {
  auto comparisons = compare(0, 0);
  ASSERT_EQ(comparisons.size(), 2u);
  EXPECT_EQ(comparisons[0].corner, "tt_025C_0v40");
  EXPECT_EQ(comparisons[0].samples, 4);
  EXPECT_NEAR(comparisons[0].recomputed / kCycle040, 1, 1e-9);
  EXPECT_NEAR(comparisons[1].recomputed / kCycle060, 1, 1e-9);
  EXPECT_NEAR(comparisons[0].error, 0, 1e-9);

  // Corner blocks in the other order still come back in the plan's order
  auto lines = tableLines();
  std::vector<std::string> swapped{lines[0]};
  swapped.insert(swapped.end(), lines.begin() + 6, lines.end());
  swapped.insert(swapped.end(), lines.begin() + 1, lines.begin() + 6);
  auto corners = parse(swapped);
  EXPECT_EQ(corners[0].corner, "tt_025C_0v40");
  EXPECT_EQ(corners[1].corner, "tt_025C_0v60");
  EXPECT_DOUBLE_EQ(corners[0].delays[3], 4e-9);
}

TEST(CycleCheck, MeanMinusThreeSigmaIsCaught) {
  auto lines = tableLines();
  lines[5] = cycleLine(kCorners[0], 0.4, kMean040, kSigma040, kMean040 - 3 * kSigma040);
  lines[10] = cycleLine(kCorners[1], 0.6, kMean060, kSigma060, kMean060 - 3 * kSigma060);
  auto comparisons = CycleCheck::compare("sky130_fd_sc_hd", parse(lines));
  EXPECT_FALSE(comparisons[0].passed);
  EXPECT_FALSE(comparisons[1].passed);
}

TEST(CycleCheck, WorstInEitherOrder) {
  EXPECT_EQ(CycleCheck::findWorst(compare(0.0002, -0.0007)), 1u);
  EXPECT_EQ(CycleCheck::findWorst(compare(-0.0007, 0.0002)), 0u);
  EXPECT_EQ(CycleCheck::findWorst(compare(0.0011, 0.0003)), 0u);
  EXPECT_EQ(CycleCheck::findWorst(compare(0.0003, 0.0011)), 1u);
  auto comparisons = compare(0.0002, -0.0007);
  std::reverse(comparisons.begin(), comparisons.end());
  EXPECT_EQ(CycleCheck::findWorst(comparisons), 0u);
  EXPECT_THROW(CycleCheck::findWorst({}), Error);
}

TEST(CycleCheck, MissingSampleRowFails) {
  for (size_t line : {1, 3, 4, 9}) {
    auto lines = tableLines();
    lines.erase(lines.begin() + line);
    EXPECT_THROW(parse(lines), Error) << line;
  }
}

TEST(CycleCheck, ExtraSampleRowFails) {
  auto lines = tableLines();
  lines.insert(lines.begin() + 5, sampleLine(kCorners[0], 0.4, 4, 2e-9, 2e-9));
  EXPECT_THROW(parse(lines), Error);

  // The run's four samples against five written
  lines[6] = withField(lines[6], 10, "5");
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, DuplicatedSampleFails) {
  auto lines = tableLines();
  lines.insert(lines.begin() + 3, lines[2]);
  EXPECT_THROW(parse(lines), Error);

  // Sample 1 twice and sample 2 not at all
  lines = tableLines();
  lines[3] = lines[2];
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, GarbledNumberFails) {
  // Fields: 2 supply_v, 3 temperature_c, 4 sample, 5 seed, 6 rise, 7 fall, 8 delay, 9 extensions
  for (size_t field : {2, 3, 4, 5, 6, 7, 8, 9})
    for (const char* value : {"", "1.0e-9ns", "nan", "x"}) {
      auto lines = tableLines();
      lines[2] = withField(lines[2], field, value);
      EXPECT_THROW(parse(lines), Error) << field << " " << value;
    }

  // Fields: 10 samples, 11 mean, 12 sigma, 13 cycle
  for (size_t field : {10, 11, 12, 13})
    for (const char* value : {"", "6.37e-9s", "inf", "x"}) {
      auto lines = tableLines();
      lines[5] = withField(lines[5], field, value);
      EXPECT_THROW(parse(lines), Error) << field << " " << value;
    }

  // A negative delay and a ragged line
  auto lines = tableLines();
  lines[2] = sampleLine(kCorners[0], 0.4, 1, -1.5e-9, -2e-9);
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines[2] += ",";
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, MissingCycleRowFails) {
  for (size_t line : {5, 10}) {
    auto lines = tableLines();
    lines.erase(lines.begin() + line);
    EXPECT_THROW(parse(lines), Error) << line;
  }

  // A corner of the plan with no rows at all
  auto lines = tableLines();
  lines.erase(lines.begin() + 6, lines.end());
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, UnknownRowKindOrCornerFails) {
  auto lines = tableLines();
  lines[5] = withField(lines[5], 0, "cycle_time");
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines[2] = withField(lines[2], 0, "Sample");
  EXPECT_THROW(parse(lines), Error);

  // A corner outside [montecarlo], and a supply that names another corner
  lines = tableLines();
  lines.push_back(sampleLine("tt_025C_0v50", 0.5, 0, 1e-9, 1e-9));
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines[2] = withField(lines[2], 2, "0.45");
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines[2] = withField(lines[2], 3, "125");
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, WrongSeedOrDelayFails) {
  auto lines = tableLines();
  lines[2] = withField(lines[2], 5, "100");
  EXPECT_THROW(parse(lines), Error);

  auto otherSeed = plan();
  otherSeed.seed = 101;
  EXPECT_THROW(parse(tableLines(), otherSeed), Error);

  // delay_s the smaller edge
  lines = tableLines();
  lines[2] = withField(lines[2], 8, number(1.5e-9));
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, RowsOutOfPlaceFail) {
  // The cycle row before the last sample row, and a fifth sample after the cycle row
  auto lines = tableLines();
  std::swap(lines[4], lines[5]);
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines.insert(lines.begin() + 6, sampleLine(kCorners[0], 0.4, 4, 2e-9, 2e-9));
  EXPECT_THROW(parse(lines), Error);

  // A second cycle row
  lines = tableLines();
  lines.push_back(lines[5]);
  EXPECT_THROW(parse(lines), Error);

  // A cycle row holding a sample field, a sample row holding a cycle field
  lines = tableLines();
  lines[5] = withField(lines[5], 4, "0");
  EXPECT_THROW(parse(lines), Error);
  lines = tableLines();
  lines[2] = withField(lines[2], 13, number(kCycle040));
  EXPECT_THROW(parse(lines), Error);
}

TEST(CycleCheck, RunSampleCountMustMatch) {
  auto more = plan();
  more.samples = 5;
  EXPECT_THROW(parse(tableLines(), more), Error);
  auto fewer = plan();
  fewer.samples = 3;
  EXPECT_THROW(parse(tableLines(), fewer), Error);
  auto extraCorner = plan();
  extraCorner.corners.push_back("tt_025C_0v50");
  EXPECT_THROW(parse(tableLines(), extraCorner), Error);
  auto noCorner = plan();
  noCorner.corners.clear();
  EXPECT_THROW(parse(tableLines(), noCorner), Error);
}

TEST(CycleCheck, MissingEmptyOrGarbledFileFails) {
  EXPECT_THROW(CycleCheck::readCycles(casesFolder / "no_such_cycle.csv", plan()), Error);
  EXPECT_THROW(CycleCheck::parseCycles("", "empty.csv", plan()), Error);
  EXPECT_THROW(parse({tableLines()[0]}), Error);

  // Columns out of order
  auto lines = tableLines();
  lines[0] = "corner,row,supply_v,temperature_c,sample,seed,rise_delay_s,fall_delay_s,delay_s,window_extensions,"
             "samples,mean_s,sigma_s,cycle_s,probe_current_a";
  EXPECT_THROW(parse(lines), Error);

  auto corners = CycleCheck::readCycles(casesFolder / "cycle_good.csv", plan());
  ASSERT_EQ(corners.size(), 2u);
  EXPECT_EQ(corners[1].samples, 4);
  EXPECT_DOUBLE_EQ(corners[1].delays[3], 0.9e-9);
  EXPECT_DOUBLE_EQ(corners[0].cycle, kCycle040);
}

namespace {

// A run folder with a cycle table per listed library, each written off by the given error at 0.60 V
struct CaseRun {
  fs::path root;
  RunConfig config;

  explicit CaseRun(const std::vector<std::pair<std::string, double>>& tables) {
    static int counter = 0;
    root = fs::temp_directory_path() /
           ("tavlo_cycle_case_" + std::to_string(::getpid()) + "_" + std::to_string(counter++));
    fs::remove_all(root);
    config.name = "cycle_case";
    MonteCarloRequest request;
    request.seed = kSeed;
    request.samples = kSamples;
    request.temperature = 25;
    request.supplies = {0.4, 0.6};
    request.libraries = {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"};
    config.monteCarlo = request;
    for (const auto& [label, error] : tables)
      writeTextFile(root / "build" / config.name / "tables" / ("cycle_" + label + ".csv"),
                    joined(tableLines(0, error)));
  }
  ~CaseRun() { fs::remove_all(root); }

  // Exit status and the last line printed
  std::pair<int, std::string> check() const {
    testing::internal::CaptureStdout();
    int status = runCycleCheck(root, config);
    std::string output = testing::internal::GetCapturedStdout();
    output.pop_back();
    return {status, output.substr(output.rfind('\n') + 1)};
  }
};

}  // namespace

TEST(CycleCheckRun, PassesWritesTableAndFailsPastBound) {
  CaseRun good({{"sky130_fd_sc_hd", 0.0009}, {"sky130_fd_sc_hdll", -0.0009}});
  auto [status, last] = good.check();
  EXPECT_EQ(status, 0);
  EXPECT_EQ(last, "cycle check PASS");
  auto table = CsvTable::read(good.root / "build" / "cycle_case" / "checks" / "cycle.csv");
  ASSERT_EQ(table.rows().size(), 4u);
  EXPECT_EQ(table.text(3, "library"), "sky130_fd_sc_hdll");
  EXPECT_EQ(table.text(3, "corner"), "tt_025C_0v60");
  EXPECT_NEAR(table.number(3, "error_pct"), -0.09, 1e-6);
  EXPECT_EQ(table.text(3, "verdict"), "pass");

  CaseRun past({{"sky130_fd_sc_hd", 0}, {"sky130_fd_sc_hdll", 0.0011}});
  auto [pastStatus, pastLast] = past.check();
  EXPECT_EQ(pastStatus, 1);
  EXPECT_EQ(pastLast.rfind("cycle check FAIL", 0), 0u) << pastLast;
}

TEST(CycleCheckRun, MissingTableOrMonteCarloFails) {
  CaseRun missing({{"sky130_fd_sc_hd", 0}});
  auto [status, last] = missing.check();
  EXPECT_EQ(status, 1);
  EXPECT_EQ(last.rfind("cycle check FAIL", 0), 0u) << last;

  CaseRun withoutMonteCarlo({{"sky130_fd_sc_hd", 0}, {"sky130_fd_sc_hdll", 0}});
  withoutMonteCarlo.config.monteCarlo.reset();
  auto [noStatus, noLast] = withoutMonteCarlo.check();
  EXPECT_EQ(noStatus, 1);
  EXPECT_EQ(noLast.rfind("cycle check FAIL", 0), 0u) << noLast;
}
