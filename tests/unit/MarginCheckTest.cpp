// ----------------------------------------------------------------------------
// MarginCheckTest.cpp
// Margins check: closed form, slope factor, judge, inputs
// ----------------------------------------------------------------------------
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/ClosedFormInverter.h"
#include "check/MarginJudge.h"
#include "check/SlopeFactor.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitLocation.h"
#include "margins/MarginTable.h"
#include "run/ResultParser.h"
#include "run/SpiceRunner.h"
#include "tavlo/MarginCheckRun.h"

using namespace tavlo;
using namespace tavlo::check;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;
const fs::path casesFolder = fs::path(TAVLO_TEST_CASES) / "margins";

constexpr double kNotANumber = std::numeric_limits<double>::quiet_NaN();
constexpr double kInfinity = std::numeric_limits<double>::infinity();

// Vin(Vout) written out again from the formula, without the library's expm1 and log forms
double directInput(double voltage, double temperature, double slopeFactor, double output) {
  double thermal = 8.617333262e-5 * (temperature + 273.15);
  return voltage / 2 + slopeFactor * thermal / 2 *
                           std::log((1 - std::exp(-(voltage - output) / thermal)) / (1 - std::exp(-output / thermal)));
}

// Four levels at 0.40 V whose closed-form values are those of n = 1.45 and whose solver values sit at the
// given ratio of distance to the rail; one level is moved to another ratio
std::vector<MarginLevel> levelsWithRatio(const std::string& moved, double ratio) {
  const double voltage = 0.4;
  InverterLevels closedForm = ClosedFormInverter(voltage, 25, 1.45).levels();
  margins::MarginRow row;
  row.voltage = voltage;
  row.temperature = 25;
  row.vol = closedForm.vol * (moved == "VOL" ? ratio : 1);
  row.vil = closedForm.vil * (moved == "VIL" ? ratio : 1);
  row.voh = voltage - (voltage - closedForm.voh) * (moved == "VOH" ? ratio : 1);
  row.vih = voltage - (voltage - closedForm.vih) * (moved == "VIH" ? ratio : 1);
  return MarginJudge::levels(row, closedForm);
}

// Levels of the sample run's solver at 25 C, rounded
margins::MarginRow sampleRow(double voltage) {
  margins::MarginRow row;
  row.voltage = voltage;
  row.temperature = 25;
  if (voltage == 0.4) {
    row.vol = 0.01478;
    row.voh = 0.4 - 0.01464;
    row.vil = 0.1724;
    row.vih = 0.4 - 0.1708;
  } else {
    row.vol = 0.01472;
    row.voh = 0.61037;
    row.vil = 0.2792;
    row.vih = 0.3480;
  }
  return row;
}

// A run folder whose tables/margins.csv is the given case, or has none
struct CaseRun {
  fs::path root;
  RunConfig config;

  explicit CaseRun(const std::string& caseFile) {
    root = fs::temp_directory_path() / ("tavlo_margin_case_" + std::to_string(::getpid()));
    fs::remove_all(root);
    config.name = "margin_case";
    fs::create_directories(root / "build" / config.name / "tables");
    if (!caseFile.empty())
      fs::copy_file(casesFolder / caseFile, root / "build" / config.name / "tables" / "margins.csv");
  }
  ~CaseRun() { fs::remove_all(root); }

  // Exit status and the last line printed
  std::pair<int, std::string> check() const {
    testing::internal::CaptureStdout();
    int status = runMarginCheck(root, config);
    std::string output = testing::internal::GetCapturedStdout();
    while (!output.empty() && output.back() == '\n')
      output.pop_back();
    return {status, output.substr(output.find_last_of('\n') + 1)};
  }
};

bool startsWith(const std::string& text, const std::string& prefix) { return text.rfind(prefix, 0) == 0; }

}  // namespace

// Closed form

// Hand calculation at VDD = 0.40 V, 25 C, n = 1.45. phi_t = 8.617333262e-5 * 298.15 = 25.69258 mV.
// dVin/dVout = -(n/2) [1/(exp((VDD - Vout)/phi_t) - 1) + 1/(exp(Vout/phi_t) - 1)]. Near ground the first
// term is about exp(-15) = 3e-7 and is dropped, so dVin/dVout = -1 gives exp(VOL/phi_t) = 1 + n/2:
//   VOL = phi_t ln(1.725) = 25.69258 mV * 0.545227 = 14.00829 mV, VOH = VDD - VOL = 385.99171 mV.
// There exp(-VOL/phi_t) = 1/1.725, so 1 - exp(-VOL/phi_t) = n/(2 + n) and
//   VIH = VDD/2 + (n phi_t/2) ln((2 + n)/n) = 0.2 + 18.62712 mV * ln(2.379310) = 0.2161462 V,
//   VIL = VDD - VIH = 0.1838538 V.
// The dropped term moves these by well under 1 uV.
TEST(MarginClosedForm, HandCalculationAt400mV) {
  ClosedFormInverter inverter(0.4, 25, 1.45);
  EXPECT_NEAR(inverter.thermal(), 0.02569258, 1e-8);
  auto levels = inverter.levels();
  EXPECT_NEAR(levels.vol, 0.01400829, 1e-6);
  EXPECT_NEAR(levels.voh, 0.38599171, 1e-6);
  EXPECT_NEAR(levels.vih, 0.2161462, 1e-6);
  EXPECT_NEAR(levels.vil, 0.1838538, 1e-6);
}

TEST(MarginClosedForm, SymmetricLevelsAndDirectFormula) {
  for (double voltage : {0.4, 0.625}) {
    ClosedFormInverter inverter(voltage, 25, 1.45);
    auto levels = inverter.levels();
    EXPECT_NEAR(levels.vol + levels.voh, voltage, 1e-12) << voltage;
    EXPECT_NEAR(levels.vil + levels.vih, voltage, 1e-12) << voltage;
    EXPECT_LT(levels.vol, levels.vil);
    EXPECT_LT(levels.vil, levels.vih);
    EXPECT_LT(levels.vih, levels.voh);

    // VIH is the formula at VOL, and a central difference of the formula gives a slope of -1 there
    EXPECT_NEAR(levels.vih, directInput(voltage, 25, 1.45, levels.vol), 1e-12) << voltage;
    const double step = 1e-6;
    double slope = (directInput(voltage, 25, 1.45, levels.vol + step) -
                    directInput(voltage, 25, 1.45, levels.vol - step)) / (2 * step);
    EXPECT_NEAR(slope, -1, 1e-4) << voltage;
    slope = (directInput(voltage, 25, 1.45, levels.voh + step) - directInput(voltage, 25, 1.45, levels.voh - step)) /
            (2 * step);
    EXPECT_NEAR(slope, -1, 1e-4) << voltage;
  }
}

// A doubled n moves VOL past the judge's bound and VIL hardly at all. By the hand forms above,
// VOL = phi_t ln(1 + n/2) grows by ln(2.45) / ln(1.725) = 1.6435, and
// VIL = VDD/2 - (n phi_t/2) ln(1 + 2/n) goes from 0.1838538 V to 0.2 - 37.25424 mV * ln(1.689655) = 0.1804592 V.
TEST(MarginClosedForm, DoubledSlopeFactorMovesVolPastTheBound) {
  auto single = ClosedFormInverter(0.4, 25, 1.45).levels();
  auto doubled = ClosedFormInverter(0.4, 25, 2.9).levels();
  EXPECT_NEAR(doubled.vol / single.vol, 1.6435, 1e-4);
  EXPECT_GT(doubled.vol / single.vol, MarginJudge::kBound);
  EXPECT_NEAR(doubled.vil, 0.1804592, 1e-6);
}

TEST(MarginClosedForm, UnusableInputsThrow) {
  for (double voltage : {0.0, -0.4, kNotANumber, kInfinity})
    EXPECT_THROW(ClosedFormInverter(voltage, 25, 1.45), Error) << voltage;
  for (double slopeFactor : {0.0, -1.45, kNotANumber, kInfinity})
    EXPECT_THROW(ClosedFormInverter(0.4, 25, slopeFactor), Error) << slopeFactor;
  for (double temperature : {-273.15, -300.0, kNotANumber, kInfinity})
    EXPECT_THROW(ClosedFormInverter(0.4, temperature, 1.45), Error) << temperature;
  EXPECT_NO_THROW(ClosedFormInverter(0.4, -40, 1.45));

  ClosedFormInverter inverter(0.4, 25, 1.45);
  for (double output : {0.0, 0.4, -0.01, 0.41, kNotANumber}) {
    EXPECT_THROW(inverter.inputForOutput(output), Error) << output;
    EXPECT_THROW(inverter.inputSlope(output), Error) << output;
  }
}

// At 30 mV, n/(exp(VDD/(2 phi_t)) - 1) = 1.45/0.793 = 1.83: the gain at VDD/2 is below one
TEST(MarginClosedForm, NoUnityGainPointThrows) {
  EXPECT_THROW(ClosedFormInverter(0.03, 25, 1.45).levels(), Error);
  EXPECT_NO_THROW(ClosedFormInverter(0.05, 25, 1.45).levels());
}

// Slope factor without ngspice

// Currents in the ratio exp(50 mV / (1.45 phi_t)) = 3.827183 give n = 1.45 back
TEST(MarginSlopeFactor, FormulaGivesTheSlopeBack) {
  EXPECT_NEAR(slopeFactor(0.175, 1e-12, 0.225, 3.827183e-12, 25), 1.45, 1e-6);
  EXPECT_NEAR(slopeFactor(0.175, 1e-12, 0.225, 3.827183e-12 * 3.827183, 25), 0.725, 1e-6);
}

TEST(MarginSlopeFactor, UnusableCurrentsOrGatesThrow) {
  EXPECT_THROW(slopeFactor(0.175, 3.8e-12, 0.225, 1e-12, 25), Error);
  EXPECT_THROW(slopeFactor(0.225, 1e-12, 0.175, 3.8e-12, 25), Error);
  EXPECT_THROW(slopeFactor(0.175, 0, 0.225, 3.8e-12, 25), Error);
  EXPECT_THROW(slopeFactor(0.175, -1e-12, 0.225, 3.8e-12, 25), Error);
  EXPECT_THROW(slopeFactor(0.175, 1e-12, 0.225, kNotANumber, 25), Error);
  EXPECT_THROW(slopeFactor(0.175, 1e-12, 0.175, 3.8e-12, 25), Error);
  EXPECT_THROW(slopeFactor(0.175, 1e-12, 0.225, 1e-12, 25), Error);
}

TEST(MarginSlopeDeck, TextHoldsTheDeviceAndBothGates) {
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "nfet_slope.sp");
  SlopeFactorDeck deck("slope_case");
  std::string text = deck.text(deckTemplate, {"models.lib", "tt", 25, 0.4});
  for (const std::string expected :
       {".lib \"models.lib\" tt", ".option gmin=1e-15", ".temp 25", "vdrain drain 0 0.4",
        "xnfet drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "alter vgate dc = 0.175",
        "alter vgate dc = 0.225", "@ deck=slope_case point=0 ", "@ deck=slope_case point=1 "})
    EXPECT_NE(text.find(expected), std::string::npos) << expected;
  EXPECT_THROW(deck.text(deckTemplate, {"models.lib", "tt", 25, 0.05}), Error);
}

// The echoed lines of a run at 0.40 V: 50 mV / (25.69258 mV ln(8.72344 / 2.28001)) = 1.450319
TEST(MarginSlopeDeck, OutputGivesTheSlopeOrThrows) {
  SlopeFactorDeck deck("slope_case");
  const std::string low = "@ deck=slope_case point=0 gate=0.175 current=2.28001E-12\n";
  const std::string high = "@ deck=slope_case point=1 gate=0.225 current=8.72344E-12\n";
  EXPECT_NEAR(deck.slopeFactor(run::parseDeckOutput(low + high, 2), 25), 1.450319, 1e-6);
  EXPECT_NEAR(deck.slopeFactor(run::parseDeckOutput(high + low, 2), 25), 1.450319, 1e-6);

  EXPECT_THROW(deck.slopeFactor(run::parseDeckOutput(low, 2), 25), Error);
  EXPECT_THROW(deck.slopeFactor(run::parseDeckOutput(low + high + "Error: singular matrix\n", 2), 25), Error);
  EXPECT_THROW(deck.slopeFactor(run::parseDeckOutput(low + "@ deck=slope_case point=1 gate=0.225\n", 2), 25),
               Error);
  EXPECT_THROW(
      deck.slopeFactor(run::parseDeckOutput(low + "@ deck=slope_case point=1 gate=0.225 current=nan\n", 2), 25),
      Error);
}

// The deck at 0.40 V, 25 C against a second deck written here by hand: one DC sweep of the gate over the
// same two points instead of two operating points, with n worked out in the test
TEST(MarginSlopeDeck, SecondSimulationAt400mV) {
  auto folder = fs::temp_directory_path() / ("tavlo_slope_" + std::to_string(::getpid()));
  auto models = kit::KitLocation::find("sky130_fd_sc_hd").modelLibrary();
  run::SpiceRunner runner(folder / "work", folder / "cache", 2);
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "nfet_slope.sp");
  double measured = measureSlopeFactors(runner, deckTemplate, models, "tt", 25, {0.4}).at(0.4);
  EXPECT_GT(measured, 1.3);
  EXPECT_LT(measured, 1.6);

  std::string text = "* hand-written slope-factor check\n";
  text += ".lib \"" + models.string() + "\" tt\n";
  text += ".option gmin=1e-15\n.temp 25\n";
  text += "vd d 0 0.4\nvg g 0 0.2\n";
  text += "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  text += ".control\ndc vg 0.175 0.225 0.05\nlet drain = -i(vd)\nlet low = drain[0]\nlet high = drain[1]\n";
  text += "echo \"@ deck=slope_hand point=0 low=$&low high=$&high\"\nquit\n.endc\n.end\n";
  auto outcome = runner.run({{"slope_hand", text, 1}}, "slope").at(0);
  ASSERT_FALSE(outcome.result.failed) << outcome.output;
  double low = outcome.result.points.at(0).value("low");
  double high = outcome.result.points.at(0).value("high");
  double thermal = 8.617333262e-5 * 298.15;
  double hand = 0.05 / (thermal * std::log(high / low));
  EXPECT_NEAR(measured / hand, 1, 0.005) << "deck " << measured << ", hand-written deck " << hand;
  fs::remove_all(folder);
}

// Judge

TEST(MarginJudge, RatioJustInsideUpperBoundPassesAndJustPastFails) {
  for (const std::string level : {"VOL", "VOH", "VIL", "VIH"}) {
    EXPECT_TRUE(MarginJudge::judge(levelsWithRatio(level, 1.2499)).passed) << level;
    auto verdict = MarginJudge::judge(levelsWithRatio(level, 1.2501));
    EXPECT_FALSE(verdict.passed) << level;
    EXPECT_NEAR(verdict.worstRatio, 1.2501, 1e-9) << level;
  }
}

TEST(MarginJudge, RatioJustInsideLowerBoundPassesAndJustPastFails) {
  for (const std::string level : {"VOL", "VOH", "VIL", "VIH"}) {
    EXPECT_TRUE(MarginJudge::judge(levelsWithRatio(level, 0.8001)).passed) << level;
    auto verdict = MarginJudge::judge(levelsWithRatio(level, 0.7999));
    EXPECT_FALSE(verdict.passed) << level;
    EXPECT_NEAR(verdict.worstRatio, 0.7999, 1e-9) << level;
  }
}

TEST(MarginJudge, FactorOfTwoInVolFails) {
  for (double factor : {2.0, 0.5}) {
    auto levels = levelsWithRatio("VOL", factor);
    auto verdict = MarginJudge::judge(levels);
    EXPECT_FALSE(verdict.passed) << factor;
    ASSERT_TRUE(verdict.worst.has_value());
    EXPECT_EQ(levels[*verdict.worst].name, "VOL");
  }
}

// The sample rows pass at their own n; with VOH and VOL exchanged, each sits some 27 times too far from
// its rail
TEST(MarginJudge, SampleRowsPassAndExchangedOutputsFail) {
  for (auto [voltage, slope] : {std::pair{0.4, 1.45}, std::pair{0.625, 1.461}}) {
    auto closedForm = ClosedFormInverter(voltage, 25, slope).levels();
    auto row = sampleRow(voltage);
    EXPECT_TRUE(MarginJudge::judge(MarginJudge::levels(row, closedForm)).passed) << voltage;

    std::swap(row.vol, row.voh);
    auto levels = MarginJudge::levels(row, closedForm);
    auto verdict = MarginJudge::judge(levels);
    EXPECT_FALSE(verdict.passed) << voltage;
    EXPECT_GT(verdict.worstRatio, 20) << voltage;
  }
}

// Ratios 1.10 and 0.85: |ln 0.85| = 0.163 exceeds |ln 1.10| = 0.095, so VIH is the worst in either order
TEST(MarginJudge, WorstInEitherOrder) {
  auto levels = levelsWithRatio("VIL", 1.10);
  auto moved = levelsWithRatio("VIH", 0.85);
  levels[3] = moved[3];
  for (int order = 0; order < 2; ++order) {
    auto verdict = MarginJudge::judge(levels);
    EXPECT_TRUE(verdict.passed) << order;
    ASSERT_TRUE(verdict.worst.has_value());
    EXPECT_EQ(levels[*verdict.worst].name, "VIH") << order;
    EXPECT_NEAR(verdict.worstRatio, 0.85, 1e-9) << order;
    std::reverse(levels.begin(), levels.end());
  }
}

TEST(MarginJudge, NoLevelOrLevelOutsideTheRailsFails) {
  EXPECT_FALSE(MarginJudge::judge({}).passed);
  EXPECT_FALSE(MarginJudge::judge({}).worst.has_value());
  auto levels = levelsWithRatio("VOL", 1);
  levels[1].solver = 0.41;  // VOH above the supply
  EXPECT_THROW(MarginJudge::judge(levels), Error);
  levels = levelsWithRatio("VOL", 1);
  levels[0].solver = 0;
  EXPECT_THROW(MarginJudge::judge(levels), Error);
}

// Inputs of the whole check; each fails before any deck runs

TEST(MarginCheckRun, MissingTableFails) {
  CaseRun run("");
  auto [status, last] = run.check();
  EXPECT_EQ(status, 1);
  EXPECT_TRUE(startsWith(last, "margins check FAIL: ")) << last;
  EXPECT_NE(last.find("margins.csv"), std::string::npos) << last;
}

TEST(MarginCheckRun, GarbledTableFails) {
  CaseRun run("garbled.csv");
  auto [status, last] = run.check();
  EXPECT_EQ(status, 1);
  EXPECT_TRUE(startsWith(last, "margins check FAIL: ")) << last;
  EXPECT_NE(last.find("vol_v"), std::string::npos) << last;
}

TEST(MarginCheckRun, MissingRowAt400mVFails) {
  CaseRun run("without_0v40.csv");
  auto [status, last] = run.check();
  EXPECT_EQ(status, 1);
  EXPECT_EQ(last, "margins check FAIL: margins table has no row for 0.4 V and 25 C");
}

TEST(MarginCheckRun, MissingRowAt625mVFails) {
  CaseRun run("without_0v625.csv");
  auto [status, last] = run.check();
  EXPECT_EQ(status, 1);
  EXPECT_EQ(last, "margins check FAIL: margins table has no row for 0.625 V and 25 C");
  EXPECT_FALSE(fs::exists(run.root / "build" / run.config.name / "checks" / "margins.csv"));
}
