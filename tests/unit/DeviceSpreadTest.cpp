// ----------------------------------------------------------------------------
// DeviceSpreadTest.cpp
// Device on-current spread: statistics, decks, outcomes, ngspice
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "kit/KitLocation.h"
#include "run/ResultParser.h"
#include "run/SpiceRunner.h"
#include "variation/DeviceSpread.h"
#include "variation/VariationModels.h"

#include "TemporaryFolder.h"

using namespace tavlo;
using test::TemporaryFolder;
using variation::DeviceSpread;
using variation::SpreadRow;
using variation::SpreadSetting;
using variation::SpreadVariation;
using variation::Variation;

namespace {

namespace fs = std::filesystem;

const fs::path templates = fs::path(TAVLO_SOURCE_DIR) / "templates";
constexpr double kNotANumber = std::numeric_limits<double>::quiet_NaN();
constexpr double kInfinity = std::numeric_limits<double>::infinity();
const std::vector<std::string> deviceKeys{"nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8"};

SpreadSetting caseSetting(int samples) {
  SpreadSetting setting;
  setting.kitModels = "kit.lib";
  setting.nominalSection = "tt";
  setting.variationModels = "models.lib";
  setting.sections = {{Variation::Both, "tt_mc"}, {Variation::Global, "tt_mc_global"},
                      {Variation::Mismatch, "tt_mc_mismatch"}};
  setting.temperature = 25;
  setting.voltage = 0.4;
  setting.baseSeed = 100;
  setting.samples = samples;
  return setting;
}

// One echoed line as the decks write it; the seed is 100 + sample as in caseSetting
// Twins take the device's own currents unless given
std::string resultLine(const std::string& deck, int point, bool sampled, const std::vector<std::string>& currents,
                       std::vector<std::string> twins = {}) {
  if (twins.empty())
    twins = currents;
  std::string line = "@ deck=" + deck + " point=" + std::to_string(point);
  if (sampled)
    line += " sample=" + std::to_string(point) + " seed=" + std::to_string(100 + point);
  for (size_t index = 0; index < deviceKeys.size(); ++index)
    line += " " + deviceKeys[index] + "=" + currents[index];
  for (size_t index = 0; index < deviceKeys.size(); ++index)
    line += " " + deviceKeys[index] + "_twin=" + twins[index];
  return line + "\n";
}

run::DeckOutcome outcomeOf(const std::string& name, const std::string& output, int points) {
  run::DeckOutcome outcome;
  outcome.name = name;
  outcome.output = output;
  outcome.exitStatus = 0;
  outcome.result = run::parseDeckOutput(output, points);
  return outcome;
}

// Two samples per Monte Carlo deck. Under global only the special nfet keeps its current.
std::vector<run::DeckOutcome> caseOutcomes() {
  const std::string stem = "spread_case";
  return {outcomeOf(stem + "_none", resultLine(stem + "_none", 0, false, {"9E-10", "1.2E-10", "7E-10"}), 1),
          outcomeOf(stem + "_global",
                    resultLine(stem + "_global", 0, true, {"8E-10", "1E-10", "7E-10"}) +
                        resultLine(stem + "_global", 1, true, {"1E-09", "1.4E-10", "7E-10"},
                                   {"1.1E-09", "1.4E-10", "7E-10"}),
                    2),
          outcomeOf(stem + "_mismatch",
                    resultLine(stem + "_mismatch", 0, true, {"2E-09", "1E-10", "6E-10"}) +
                        resultLine(stem + "_mismatch", 1, true, {"1E-09", "1.2E-10", "1E-10"}),
                    2),
          outcomeOf(stem + "_both",
                    resultLine(stem + "_both", 0, true, {"3E-09", "1.3E-10", "5E-10"}) +
                        resultLine(stem + "_both", 1, true, {"1E-09", "1.1E-10", "9E-10"}),
                    2)};
}

size_t countOf(const std::string& text, const std::string& part) {
  size_t count = 0;
  for (size_t position = text.find(part); position != std::string::npos; position = text.find(part, position + 1))
    ++count;
  return count;
}

}  // namespace

// Statistics

// Mean 3 nA; squares about it 4 + 1 + 1 + 4 = 10 nA^2 over N - 1 = 3 gives sigma sqrt(10/3) = 1.825742 nA
TEST(DeviceSpreadStatistics, HandCalculationInEitherOrder) {
  for (const auto& currents : {std::vector<double>{1e-9, 2e-9, 4e-9, 5e-9}, std::vector<double>{5e-9, 4e-9, 2e-9, 1e-9},
                               std::vector<double>{4e-9, 5e-9, 1e-9, 2e-9}}) {
    auto row = SpreadRow::fromCurrents("sky130_fd_pr__nfet_01v8", SpreadVariation::Both, currents);
    EXPECT_EQ(row.device, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(row.variation, SpreadVariation::Both);
    EXPECT_EQ(row.samples, 4);
    EXPECT_NEAR(row.mean, 3e-9, 1e-21);
    EXPECT_NEAR(row.sigma, 1.825742e-9, 1e-15);
    EXPECT_NEAR(row.sigmaOverMean, 0.6085806, 1e-6);
    EXPECT_EQ(row.least, 1e-9);
    EXPECT_EQ(row.greatest, 5e-9);
    EXPECT_TRUE(row.varies);
  }
}

// Two samples: mean 1.5 nA, sigma |1 - 2| nA / sqrt(2) = 0.7071068 nA
TEST(DeviceSpreadStatistics, TwoSamplesAreTheLeast) {
  auto row = SpreadRow::fromCurrents("d", SpreadVariation::Global, {2e-9, 1e-9});
  EXPECT_NEAR(row.mean, 1.5e-9, 1e-21);
  EXPECT_NEAR(row.sigma, 0.7071068e-9, 1e-15);
  EXPECT_EQ(row.least, 1e-9);
  EXPECT_EQ(row.greatest, 2e-9);
  EXPECT_THROW(SpreadRow::fromCurrents("d", SpreadVariation::Global, {2e-9}), Error);
  EXPECT_THROW(SpreadRow::fromCurrents("d", SpreadVariation::Global, {}), Error);
}

// The smallest change that six echoed digits show still varies
TEST(DeviceSpreadStatistics, EqualCurrentsDoNotVaryAndOneDigitApartDo) {
  auto equal = SpreadRow::fromCurrents("d", SpreadVariation::Global, {6.92504e-10, 6.92504e-10, 6.92504e-10});
  EXPECT_FALSE(equal.varies);
  EXPECT_EQ(equal.sigma, 0);
  EXPECT_EQ(equal.least, equal.greatest);
  auto twenty = SpreadRow::fromCurrents("d", SpreadVariation::Global, std::vector<double>(20, 6.92504e-10));
  EXPECT_FALSE(twenty.varies);
  EXPECT_EQ(twenty.mean, 6.92504e-10);
  EXPECT_EQ(twenty.sigma, 0);
  EXPECT_EQ(twenty.sigmaOverMean, 0);
  for (const auto& currents : {std::vector<double>{6.92504e-10, 6.92504e-10, 6.92505e-10},
                               std::vector<double>{6.92505e-10, 6.92504e-10, 6.92504e-10}}) {
    auto row = SpreadRow::fromCurrents("d", SpreadVariation::Global, currents);
    EXPECT_TRUE(row.varies);
    EXPECT_EQ(row.least, 6.92504e-10);
    EXPECT_EQ(row.greatest, 6.92505e-10);
  }
}

TEST(DeviceSpreadStatistics, CurrentsThatAreNotPositiveNumbersThrow) {
  for (double bad : {0.0, -1e-9, kNotANumber, kInfinity}) {
    EXPECT_THROW(SpreadRow::fromCurrents("d", SpreadVariation::Mismatch, {1e-9, bad}), Error) << bad;
    EXPECT_THROW(SpreadRow::fromCurrents("d", SpreadVariation::Mismatch, {bad, 1e-9}), Error) << bad;
    EXPECT_THROW(SpreadRow::nominal("d", bad), Error) << bad;
  }
  auto row = SpreadRow::nominal("d", 1e-30);
  EXPECT_EQ(row.samples, 1);
  EXPECT_EQ(row.mean, 1e-30);
  EXPECT_EQ(row.sigma, 0);
  EXPECT_FALSE(row.varies);
}

// Decks

TEST(DeviceSpreadDeck, MonteCarloDeckLoopsEverySeed) {
  auto deckTemplate = deck::DeckTemplate::load(templates / "device_current.sp");
  DeviceSpread spread("spread_case", caseSetting(3));
  std::string text = spread.text(deckTemplate, SpreadVariation::Mismatch);
  for (const std::string expected :
       {".lib \"models.lib\" tt_mc_mismatch\n", ".option gmin=1e-15\n", ".temp 25\n", "vvdd vdd 0 0.4\n",
        "vi_nfet_01v8 vdd d_nfet_01v8 0\n", "x_nfet_01v8 d_nfet_01v8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n",
        "vi_pfet_01v8_hvt d_pfet_01v8_hvt 0 0\n",
        "x_pfet_01v8_hvt d_pfet_01v8_hvt 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n",
        "vi_special_nfet_01v8 vdd d_special_nfet_01v8 0\n",
        "x_special_nfet_01v8 d_special_nfet_01v8 vdd 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n",
        "setseed 100\nmc_source\nop\n", "setseed 101\nmc_source\nop\n", "setseed 102\nmc_source\nop\n",
        "let pfet_01v8_hvt = i(vi_pfet_01v8_hvt)\n",
        "x_nfet_01v8_twin d_nfet_01v8_twin vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n",
        "let special_nfet_01v8_twin = i(vi_special_nfet_01v8_twin)\n",
        "echo \"@ deck=spread_case_mismatch point=2 sample=2 seed=102 nfet_01v8=$&nfet_01v8 "
        "pfet_01v8_hvt=$&pfet_01v8_hvt special_nfet_01v8=$&special_nfet_01v8 nfet_01v8_twin=$&nfet_01v8_twin "
        "pfet_01v8_hvt_twin=$&pfet_01v8_hvt_twin special_nfet_01v8_twin=$&special_nfet_01v8_twin\"\n"
        "destroy all\nremcirc\n"})
    EXPECT_NE(text.find(expected), std::string::npos) << expected;
  EXPECT_EQ(countOf(text, "setseed "), 3u);
  EXPECT_EQ(countOf(text, "mc_source"), 3u);
  EXPECT_EQ(countOf(text, "remcirc"), 3u);
  EXPECT_EQ(text.find("setseed 103"), std::string::npos);
  EXPECT_NE(spread.text(deckTemplate, SpreadVariation::Global).find(".lib \"models.lib\" tt_mc_global\n"),
            std::string::npos);
  EXPECT_NE(spread.text(deckTemplate, SpreadVariation::Both).find(".lib \"models.lib\" tt_mc\n"), std::string::npos);
}

TEST(DeviceSpreadDeck, NominalDeckIsOnePointOfTheKitSection) {
  auto deckTemplate = deck::DeckTemplate::load(templates / "device_current.sp");
  DeviceSpread spread("spread_case", caseSetting(3));
  std::string text = spread.text(deckTemplate, SpreadVariation::None);
  EXPECT_NE(text.find(".lib \"kit.lib\" tt\n"), std::string::npos);
  EXPECT_NE(text.find("op\nlet nfet_01v8 = i(vi_nfet_01v8)\n"), std::string::npos);
  EXPECT_NE(text.find("@ deck=spread_case_none point=0 nfet_01v8="), std::string::npos);
  EXPECT_EQ(text.find("setseed"), std::string::npos);
  EXPECT_EQ(text.find("mc_source"), std::string::npos);

  auto jobs = spread.jobs(deckTemplate);
  ASSERT_EQ(jobs.size(), 4u);
  std::vector<std::string> names;
  std::vector<int> points;
  for (const auto& job : jobs) {
    names.push_back(job.name);
    points.push_back(job.expectedPoints);
  }
  EXPECT_EQ(names, (std::vector<std::string>{"spread_case_none", "spread_case_global", "spread_case_mismatch",
                                             "spread_case_both"}));
  EXPECT_EQ(points, (std::vector<int>{1, 3, 3, 3}));
}

TEST(DeviceSpreadDeck, SettingsJustPastEachLimitThrow) {
  EXPECT_NO_THROW(DeviceSpread("spread_case", caseSetting(2)));
  EXPECT_THROW(DeviceSpread("spread_case", caseSetting(1)), Error);
  EXPECT_THROW(DeviceSpread("spread_case", caseSetting(0)), Error);

  auto setting = caseSetting(2);
  setting.baseSeed = 1;
  EXPECT_NO_THROW(DeviceSpread("spread_case", setting));
  setting.baseSeed = 0;
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);

  setting = caseSetting(2);
  setting.voltage = 0;
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);
  setting.voltage = kNotANumber;
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);

  setting = caseSetting(2);
  setting.temperature = kInfinity;
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);

  setting = caseSetting(2);
  setting.sections.erase(Variation::Mismatch);
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);
  setting = caseSetting(2);
  setting.sections[Variation::Global] = "";
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);
  setting = caseSetting(2);
  setting.variationModels.clear();
  EXPECT_THROW(DeviceSpread("spread_case", setting), Error);
  EXPECT_THROW(DeviceSpread("", caseSetting(2)), Error);
}

// Outcomes

TEST(DeviceSpreadRows, RowsFromEchoedCurrents) {
  DeviceSpread spread("spread_case", caseSetting(2));
  auto rows = spread.rows(caseOutcomes());
  ASSERT_EQ(rows.size(), 12u);
  std::map<std::string, const SpreadRow*> byName;
  for (const auto& row : rows)
    byName[row.device + " " + variation::variationLabel(row.variation)] = &row;
  EXPECT_EQ(rows[0].device, "sky130_fd_pr__nfet_01v8");
  EXPECT_EQ(rows[0].variation, SpreadVariation::None);
  EXPECT_EQ(rows[3].variation, SpreadVariation::Both);
  EXPECT_EQ(rows[4].device, "sky130_fd_pr__pfet_01v8_hvt");
  EXPECT_EQ(rows[11].device, "sky130_fd_pr__special_nfet_01v8");

  // Nominal
  const auto& nominal = *byName.at("sky130_fd_pr__nfet_01v8 none");
  EXPECT_EQ(nominal.samples, 1);
  EXPECT_EQ(nominal.mean, 9e-10);
  EXPECT_EQ(nominal.sigma, 0);
  EXPECT_FALSE(nominal.varies);

  // 3 nA and 1 nA: mean 2 nA, sigma 2 nA / sqrt(2)
  const auto& both = *byName.at("sky130_fd_pr__nfet_01v8 both");
  EXPECT_EQ(both.samples, 2);
  EXPECT_NEAR(both.mean, 2e-9, 1e-21);
  EXPECT_NEAR(both.sigma, 1.4142136e-9, 1e-15);
  EXPECT_NEAR(both.sigmaOverMean, 0.7071068, 1e-6);
  EXPECT_EQ(both.least, 1e-9);
  EXPECT_EQ(both.greatest, 3e-9);

  // Twins: the nfet's under global lies 10% apart in sample 1
  EXPECT_NEAR(byName.at("sky130_fd_pr__nfet_01v8 global")->twinApart, 0.1, 1e-12);
  EXPECT_EQ(byName.at("sky130_fd_pr__nfet_01v8 none")->twinApart, 0);
  EXPECT_EQ(byName.at("sky130_fd_pr__nfet_01v8 mismatch")->twinApart, 0);

  // The made-up special nfet keeps its current under global only
  EXPECT_FALSE(byName.at("sky130_fd_pr__special_nfet_01v8 global")->varies);
  EXPECT_TRUE(byName.at("sky130_fd_pr__special_nfet_01v8 mismatch")->varies);
  EXPECT_TRUE(byName.at("sky130_fd_pr__pfet_01v8_hvt global")->varies);

  auto text = DeviceSpread::table(rows).text();
  EXPECT_EQ(text.substr(0, text.find('\n')),
            "device,variation,samples,mean_a,sigma_a,sigma_over_mean,least_a,greatest_a,varies,twin_apart");
  EXPECT_NE(text.find("\nsky130_fd_pr__special_nfet_01v8,global,2,7e-10,0,0,7e-10,7e-10,no,0\n"), std::string::npos)
      << text;
  EXPECT_NE(text.find("\nsky130_fd_pr__nfet_01v8,none,1,9e-10,0,0,9e-10,9e-10,no,0\n"), std::string::npos) << text;
}

TEST(DeviceSpreadRows, FailedGarbledOrMisplacedOutcomesThrow) {
  DeviceSpread spread("spread_case", caseSetting(2));
  ASSERT_NO_THROW(spread.rows(caseOutcomes()));
  const std::string deck = "spread_case_mismatch";
  const auto first = resultLine(deck, 0, true, {"2E-09", "1E-10", "6E-10"});

  // One Monte Carlo deck replaced by a broken one
  auto withMismatch = [&](const std::string& output) {
    auto outcomes = caseOutcomes();
    outcomes[2] = outcomeOf(deck, output, 2);
    return outcomes;
  };
  EXPECT_THROW(spread.rows(withMismatch(first)), Error);
  EXPECT_THROW(spread.rows(withMismatch(first + resultLine(deck, 1, true, {"1E-09", "abc", "1E-10"}))), Error);
  EXPECT_THROW(spread.rows(withMismatch(first + resultLine(deck, 1, true, {"1E-09", "", "1E-10"}))), Error);
  EXPECT_THROW(spread.rows(withMismatch(first + resultLine(deck, 1, true, {"1E-09", "-1.2E-10", "1E-10"}))), Error);
  EXPECT_THROW(spread.rows(withMismatch(first + resultLine(deck, 1, true, {"1E-09", "0", "1E-10"}))), Error);
  EXPECT_THROW(
      spread.rows(withMismatch(first + resultLine(deck, 1, true, {"1E-09", "1E-10", "1E-10"}) +
                               "Error: singular matrix\n")),
      Error);
  EXPECT_THROW(spread.rows(withMismatch(first + "@ deck=" + deck +
                                        " point=1 sample=1 seed=100 nfet_01v8=1E-09 pfet_01v8_hvt=1E-10 "
                                        "special_nfet_01v8=1E-10\n")),
               Error);
  EXPECT_THROW(spread.rows(withMismatch(first + "@ deck=" + deck + " point=1 sample=1 seed=101 nfet_01v8=1E-09\n")),
               Error);

  // A failed nominal deck
  auto outcomes = caseOutcomes();
  outcomes[0] = outcomeOf("spread_case_none", "", 1);
  outcomes[0].exitStatus = 1;
  outcomes[0].result.failed = true;
  outcomes[0].result.errors.push_back("ngspice exited with status 1");
  EXPECT_THROW(spread.rows(outcomes), Error);

  // Outcomes out of order, one short, or of another sample count
  outcomes = caseOutcomes();
  std::swap(outcomes[1], outcomes[2]);
  EXPECT_THROW(spread.rows(outcomes), Error);
  outcomes = caseOutcomes();
  outcomes.pop_back();
  EXPECT_THROW(spread.rows(outcomes), Error);
  EXPECT_THROW(DeviceSpread("spread_case", caseSetting(3)).rows(caseOutcomes()), Error);
}

// ngspice

// Five samples per variation from VariationModels' file, and the tt_mc section with both switches set to 0 by
// a hand-written deck against the nominal deck of the kit's tt section. The hand deck biases the pfet
// sign-flipped (source and bulk at 0, gate and drain at -VDD) and reads each current at its drain supply.
TEST(DeviceSpreadSimulation, FiveSamplesAndSwitchesOffAgainstTheKitSection) {
  TemporaryFolder temporary("device_spread");
  const auto& folder = temporary.path();
  auto kit = kit::KitLocation::find("sky130_fd_sc_hd");
  variation::VariationModels models(kit.modelLibrary(), "tt", variation::VariationModels::cellLegacyDevices());
  writeTextFile(folder / "models.lib", models.text());
  auto work = folder / "work";
  run::SpiceRunner runner(work, folder / "cache", 3);

  // Four decks
  SpreadSetting setting;
  setting.kitModels = run::SpiceRunner::includePath(kit.modelLibrary(), work);
  setting.nominalSection = "tt";
  setting.variationModels = run::SpiceRunner::includePath(folder / "models.lib", work);
  for (auto variation : {Variation::Both, Variation::Global, Variation::Mismatch})
    setting.sections[variation] = models.sectionName(variation);
  setting.temperature = 25;
  setting.voltage = 0.4;
  setting.baseSeed = 20261;
  setting.samples = 5;
  DeviceSpread spread("spread_test", setting);
  auto outcomes = runner.run(spread.jobs(deck::DeckTemplate::load(templates / "device_current.sp")), "spread");
  std::vector<SpreadRow> rows;
  ASSERT_NO_THROW(rows = spread.rows(outcomes)) << outcomes[0].output;
  ASSERT_EQ(rows.size(), 12u);
  std::map<std::string, double> nominal;
  for (const auto& row : rows) {
    if (row.variation == SpreadVariation::None) {
      EXPECT_GT(row.mean, 0) << row.device;
      nominal[row.device] = row.mean;
    }
    if (row.variation == SpreadVariation::Both) {
      EXPECT_TRUE(row.varies) << row.device;
    }
  }

  // Hand deck
  std::string text = "* hand-written device-current check\n";
  text += ".lib \"" + setting.variationModels.string() + "\" " + models.sectionName(Variation::Both) + "\n";
  text += ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n";
  text += ".option gmin=1e-15\n.temp 25\n";
  text += "vgn gn 0 0.4\nvdn dn 0 0.4\nxn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  text += "vgp gp 0 -0.4\nvdp dp 0 -0.4\nxp dp gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
  text += "vds ds 0 0.4\nxs ds gn 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n";
  text += ".control\nop\nlet n = -i(vdn)\nlet p = i(vdp)\nlet s = -i(vds)\n";
  text += "echo \"@ deck=spread_hand point=0 n=$&n p=$&p s=$&s\"\nquit\n.endc\n.end\n";
  auto hand = runner.run({{"spread_hand", text, 1}}, "spread").at(0);
  ASSERT_FALSE(hand.result.failed) << hand.output;
  std::map<std::string, double> switchedOff{
      {"sky130_fd_pr__nfet_01v8", hand.result.points.at(0).value("n")},
      {"sky130_fd_pr__pfet_01v8_hvt", hand.result.points.at(0).value("p")},
      {"sky130_fd_pr__special_nfet_01v8", hand.result.points.at(0).value("s")}};
  for (const auto& [device, current] : switchedOff)
    EXPECT_NEAR(current / nominal.at(device), 1, 0.001)
        << device << ": tt_mc with both switches at 0 gives " << current << " A, the kit's tt " << nominal.at(device);
}

// The largest share apart, whichever sample holds it
TEST(DeviceSpreadRows, LargestApartInEitherOrder) {
  EXPECT_NEAR(variation::largestApart({1e-9, 2e-9}, {1.2e-9, 2.1e-9}), 0.2, 1e-12);
  EXPECT_NEAR(variation::largestApart({2e-9, 1e-9}, {2.1e-9, 1.2e-9}), 0.2, 1e-12);
  EXPECT_EQ(variation::largestApart({1e-9}, {1e-9}), 0);
  EXPECT_THROW(variation::largestApart({1e-9, 2e-9}, {1e-9}), Error);
  EXPECT_THROW(variation::largestApart({0}, {1e-9}), Error);
  EXPECT_THROW(variation::largestApart({}, {}), Error);
}
