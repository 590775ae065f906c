// ----------------------------------------------------------------------------
// MarginSolverTest.cpp
// Bisection, width scan, transfer curve and margins table
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "margins/Bisection.h"
#include "margins/MarginTable.h"
#include "margins/TransferCurve.h"
#include "margins/WidthScan.h"

using namespace tavlo;
using margins::Bisection;
using margins::BisectionScale;

namespace {

std::filesystem::path scratch(const std::string& name) {
  return std::filesystem::temp_directory_path() / ("tavlo_margins_" + std::to_string(::getpid()) + "_" + name);
}

// Falling tanh curve: vout = V/2 (1 - tanh(k (vin - V/2))), sampled every step from 0 to V
margins::TransferCurve tanhCurve(double supply, double slope, double step) {
  std::vector<double> inputs;
  std::vector<double> outputs;
  int samples = int(std::lround(supply / step)) + 1;
  for (int sample = 0; sample < samples; ++sample) {
    double input = sample * step;
    inputs.push_back(input);
    outputs.push_back(supply / 2 * (1 - std::tanh(slope * (input - supply / 2))));
  }
  return {inputs, outputs, "tanh curve"};
}

}  // namespace

// Bisection

TEST(Bisection, RootOutsideTheBracketFails) {
  // f(x) = x, target 5, bracket 1 to 4: both ends lie below the target
  EXPECT_THROW(Bisection("outside", 1, 4, 1, 4, 5, BisectionScale::linear), Error);
  EXPECT_THROW(Bisection("outside below", 6, 9, 6, 9, 5, BisectionScale::linear), Error);
}

TEST(Bisection, EndsOutOfOrderOrNotNumbersFail) {
  EXPECT_THROW(Bisection("order", 4, 1, 4, 1, 2, BisectionScale::linear), Error);
  EXPECT_THROW(Bisection("nan", 1, 4, std::nan(""), 4, 2, BisectionScale::linear), Error);
  EXPECT_THROW(Bisection("log of zero", 0, 4, 0, 4, 2, BisectionScale::logarithmic), Error);
  Bisection bisection("midpoint", 1, 4, 1, 4, 2, BisectionScale::linear);
  EXPECT_THROW(bisection.narrow(std::nan("")), Error);
}

TEST(Bisection, RisingAndFallingFunctionsConverge) {
  // Rising: f(x) = x * x, root of 2 at sqrt(2)
  Bisection rising("rising", 1, 2, 1, 4, 2, BisectionScale::linear);
  for (int halving = 0; halving < 30; ++halving) {
    double x = rising.midpoint();
    rising.narrow(x * x);
  }
  EXPECT_NEAR(rising.low(), std::sqrt(2.0), 1e-8);
  EXPECT_EQ(rising.halvings(), 30);

  // Falling: f(x) = 10 - x, root of 7 at 3
  Bisection falling("falling", 0, 8, 10, 2, 7, BisectionScale::linear);
  for (int halving = 0; halving < 30; ++halving)
    falling.narrow(10 - falling.midpoint());
  EXPECT_NEAR(falling.high(), 3.0, 1e-8);
}

TEST(Bisection, LogarithmicMidpointIsGeometric) {
  Bisection bisection("widths", 1, 100, 0, 1, 0.5, BisectionScale::logarithmic);
  EXPECT_DOUBLE_EQ(bisection.midpoint(), 10);
  // f(w) = log10(w) / 2, target 0.5 at w = 10
  for (int halving = 0; halving < 40; ++halving)
    bisection.narrow(std::log10(bisection.midpoint()) / 2);
  EXPECT_NEAR(bisection.nearerEnd(), 10, 1e-8);
}

TEST(Bisection, NearerEndInEitherOrder) {
  Bisection low("low nearer", 0, 1, 0.9, 2, 1, BisectionScale::linear);
  EXPECT_DOUBLE_EQ(low.nearerEnd(), 0);
  Bisection high("high nearer", 0, 1, 0, 1.1, 1, BisectionScale::linear);
  EXPECT_DOUBLE_EQ(high.nearerEnd(), 1);
}

// Width scan

TEST(WidthScan, LogGridKeepsBothEnds) {
  auto grid = margins::logGrid(0.42, 1000, 24);
  EXPECT_DOUBLE_EQ(grid.front(), 0.42);
  EXPECT_DOUBLE_EQ(grid.back(), 1000);
  EXPECT_EQ(grid.size(), 83u);
  EXPECT_NEAR(grid[24] / grid[0], 10, 1e-9);
  EXPECT_THROW(margins::logGrid(0, 1, 4), Error);
  EXPECT_THROW(margins::logGrid(2, 1, 4), Error);
}

TEST(WidthScan, NarrowestBracketWhereTwoExist) {
  // Rises through 0.2 between 2 and 3, falls back below and rises through again between 5 and 6
  std::vector<double> widths{1, 2, 3, 4, 5, 6};
  std::vector<double> voltages{0.10, 0.19, 0.22, 0.21, 0.18, 0.25};
  auto bracket = margins::findBracket(widths, voltages, 0.2, "test");
  EXPECT_DOUBLE_EQ(bracket.low, 2);
  EXPECT_DOUBLE_EQ(bracket.high, 3);
  EXPECT_EQ(bracket.count, 3);
}

TEST(WidthScan, NoBracketFailsWithTheRangeSeen) {
  std::vector<double> widths{1, 2, 3};
  try {
    margins::findBracket(widths, {0.12, 0.19, 0.15}, 0.2, "cold");
    FAIL() << "no bracket exists";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("0.12 to 0.19"), std::string::npos) << error.what();
  }
}

TEST(WidthScan, GarbledScanFails) {
  EXPECT_THROW(margins::findBracket({1, 2}, {0.1}, 0.2, "sizes"), Error);
  EXPECT_THROW(margins::findBracket({2, 1}, {0.1, 0.3}, 0.2, "order"), Error);
  EXPECT_THROW(margins::findBracket({1, 2}, {0.1, std::nan("")}, 0.2, "nan"), Error);
}

// Transfer curve

// For the tanh curve the gain is -(V k / 2) sech^2(k (x - V/2)), which is -1 where
// cosh(k (x - V/2)) = sqrt(V k / 2). With V = 0.4 V and k = 50 per volt, acosh(sqrt(10)) = 1.8184465 gives
// VIL = 0.2 - 0.03636893 = 0.16363107 V and VIH = 0.23636893 V. The output there is 0.2 (1 +- tanh(1.8184465)),
// tanh = 0.9486833, so VOH = 0.38973666 V and VOL = 0.01026334 V. The 1 mV samples and the midpoint gains
// leave about 0.1 mV of error.
TEST(TransferCurve, TanhCurveAgainstHandCalculation) {
  auto levels = tanhCurve(0.4, 50, 0.001).levels();
  EXPECT_NEAR(levels.vil, 0.16363107, 1e-4);
  EXPECT_NEAR(levels.vih, 0.23636893, 1e-4);
  EXPECT_NEAR(levels.voh, 0.38973666, 1e-4);
  EXPECT_NEAR(levels.vol, 0.01026334, 1e-4);
  EXPECT_NEAR(levels.switching, 0.2, 1e-6);
  EXPECT_GT(levels.voh, levels.vol);
}

TEST(TransferCurve, OutputOffTheSamplesAndInTheLastInterval) {
  margins::TransferCurve curve({0, 0.1, 0.2, 0.3}, {0.30, 0.28, 0.05, 0.01}, "four samples");
  EXPECT_NEAR(curve.outputAt(0.05), 0.29, 1e-12);
  EXPECT_NEAR(curve.outputAt(0.125), 0.2225, 1e-12);
  EXPECT_NEAR(curve.outputAt(0.275), 0.02, 1e-12);
  EXPECT_NEAR(curve.outputAt(0.3), 0.01, 1e-12);
  EXPECT_THROW(curve.outputAt(0.31), Error);
}

TEST(TransferCurve, GarbledCurvesFail) {
  EXPECT_THROW(margins::TransferCurve({0, 0.1}, {0.4, 0}, "short"), Error);
  EXPECT_THROW(margins::TransferCurve({0, 0.2, 0.1}, {0.4, 0.2, 0}, "order"), Error);
  EXPECT_THROW(margins::TransferCurve({0, 0.1, 0.2}, {0, 0.2, 0.4}, "rising"), Error);
  EXPECT_THROW(margins::TransferCurve({0, 0.1, 0.2}, {0.4, std::nan(""), 0}, "nan"), Error);

  // A gentle line never reaches a gain of -1
  margins::TransferCurve gentle({0, 0.1, 0.2, 0.3, 0.4}, {0.4, 0.35, 0.3, 0.25, 0.2}, "gentle");
  EXPECT_THROW(gentle.levels(), Error);
}

// Margins table

TEST(MarginTable, WrittenTableReadsBack) {
  margins::MarginRow row{25, 0.4, 39.78, 0.2, 0.1724, 0.2292, 0.01478, 0.38536, 1, 10};
  margins::MarginRow hot{125, 0.4, 0.425, 0.2, 0.1708, 0.2309, 0.01987, 0.3797, 1, 10};
  auto path = scratch("roundtrip.csv");
  margins::MarginTable({row, hot}).write(path);
  auto table = margins::MarginTable::read(path);
  ASSERT_EQ(table.rows().size(), 2u);
  EXPECT_DOUBLE_EQ(table.find(0.40004, 125).voh, 0.3797);
  EXPECT_DOUBLE_EQ(table.find(0.4, 25).vol, 0.01478);
  EXPECT_THROW(table.find(0.4002, 25), Error);
  EXPECT_THROW(table.find(0.4, -40), Error);
  std::filesystem::remove(path);
}

TEST(MarginTable, MissingOrGarbledTableFails) {
  EXPECT_THROW(margins::MarginTable::read(scratch("absent.csv")), Error);
  auto path = scratch("garbled.csv");
  std::string header = "temperature_c,supply_v,pfet_width_um,switching_v,vil_v,vih_v,vol_v,voh_v,brackets,halvings\n";
  for (const std::string& body : {std::string("25,0.4,39.78,0.2,0.17,0.23,low,0.385,1,10\n"),
                                  std::string("25,0.4,39.78,0.2,0.17,0.23,0.0148,0.385,1\n"),
                                  std::string("25,0.4,39.78,0.2,0.17,0.23,0.0148,0.385,1.5,10\n"),
                                  std::string("25,0.4,39.78,0.2,0.17,0.23,0.0148,0.385,1,10\n"
                                              "25,0.4,39.70,0.2,0.17,0.23,0.0148,0.385,1,10\n"),
                                  std::string("")}) {
    writeTextFile(path, header + body);
    EXPECT_THROW(margins::MarginTable::read(path), Error) << body;
  }
  writeTextFile(path, "temperature,supply_v\n25,0.4\n");
  EXPECT_THROW(margins::MarginTable::read(path), Error);
  std::filesystem::remove(path);
}

// CSV reader

TEST(CsvTable, QuotedFieldsAndStrictRows) {
  auto table = CsvTable::parse("a,b\n\"x, y\",\"say \"\"hi\"\"\"\n", "quoted");
  EXPECT_EQ(table.text(0, "a"), "x, y");
  EXPECT_EQ(table.text(0, "b"), "say \"hi\"");
  EXPECT_THROW(CsvTable::parse("a,b\n1\n", "ragged"), Error);
  EXPECT_THROW(CsvTable::parse("", "empty"), Error);
  EXPECT_THROW(CsvTable::parse("a\n\"open\n", "unclosed"), Error);
  EXPECT_THROW(CsvTable::parse("a,b\n1,2\n\n", "blank line"), Error);
  auto numbers = CsvTable::parse("v\n1e-3\n0x\n", "numbers");
  EXPECT_DOUBLE_EQ(numbers.number(0, "v"), 1e-3);
  EXPECT_THROW(numbers.number(1, "v"), Error);
  EXPECT_THROW(numbers.number(0, "w"), Error);

  auto counts = CsvTable::parse("n\n3\n1.5\n-1\n", "counts");
  EXPECT_EQ(counts.count(0, "n"), 3);
  EXPECT_THROW(counts.count(1, "n"), Error);
  EXPECT_THROW(counts.count(2, "n"), Error);
}

TEST(CsvTable, ReadWithRowsNeedsTheColumnsAndARow) {
  auto path = scratch("with_rows.csv");
  writeTextFile(path, "a,b\n1,2\n");
  auto table = CsvTable::readWithRows(path, {"a", "b"}, "things");
  ASSERT_EQ(table.rows().size(), 1u);
  EXPECT_DOUBLE_EQ(table.number(0, "b"), 2);

  // Columns exchanged, a header alone, and no file
  EXPECT_THROW(CsvTable::readWithRows(path, {"b", "a"}, "things"), Error);
  writeTextFile(path, "a,b\n");
  try {
    CsvTable::readWithRows(path, {"a", "b"}, "things");
    FAIL() << "no error for a table without rows";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), path.string() + ": no things");
  }
  std::filesystem::remove(path);
  EXPECT_THROW(CsvTable::readWithRows(path, {"a", "b"}, "things"), Error);
}
