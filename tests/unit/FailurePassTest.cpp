// ----------------------------------------------------------------------------
// FailurePassTest.cpp
// Failure rates, pass decks, sample verdicts and cycle times
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <functional>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "flow/FailurePass.h"
#include "measure/LogicFunction.h"
#include "run/ResultParser.h"
#include "run/SpiceRunner.h"
#include "variation/FailurePassDeck.h"
#include "variation/FailureRate.h"
#include "variation/PhaseSequence.h"

using namespace tavlo;

namespace {

const std::filesystem::path templates = std::filesystem::path(TAVLO_SOURCE_DIR) / "templates";
const std::vector<std::string> inverterPorts{"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
const std::vector<std::string> nandPorts{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};

std::filesystem::path scratch(const std::string& name) {
  auto folder = std::filesystem::temp_directory_path() / ("tavlo_failure_pass_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

// An inverter and a nand2 bench side by side at one supply of 0.40 V
FailurePassPlan twoBenchPlan() {
  FailurePassPlan plan;
  plan.library = "lib";
  plan.cells = {"inv_1", "nand2_1"};
  plan.corners = {"tt_025C_0v40"};
  plan.points = {{0, 0.4, 0.0148, 0.3854, 1e-3, 1e-5, 1e-6}};
  plan.circuit = {"models.lib", "tt_mc", 25, {"inv.spice", "nand.spice"}};
  plan.benches = {
      {"lib_inv_1", "inv", inverterPorts, "Y", "inv", inverterPorts,
       variation::PhaseSequence::combinational({"A"}, measure::LogicFunction("!A")), "inv_1"},
      {"lib_nand2_1", "nand", nandPorts, "Y", "inv", inverterPorts,
       variation::PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A&B)")), "nand2_1"}};
  return plan;
}

// Charge and current fields of an energy phase: 2 fC and 3 fC drawn over the two phases, with 1 pA and 2 pA at
// their ends, the source delivering
std::string energyFields(const FailurePassPlan& plan, const variation::PassPlace& place) {
  const auto& phases = plan.benches[place.bench].sequence().phases();
  if (!phases[place.phase].energy)
    return "";
  bool last = place.phase + 1 == int(phases.size());
  return last ? " charge=-3e-15 supply_current=-2e-12" : " charge=-2e-15 supply_current=-1e-12";
}

// Echo lines of the plan's deck for the given samples, each output level from a function of the place
template <typename Level>
run::DeckOutcome echoed(const FailurePassPlan& plan, const std::vector<variation::ChainSample>& samples, Level level,
                        int seedShift = 0, double probeShift = 0,
                        std::function<std::string(const variation::PassPlace&)> energy = {}) {
  auto places = plan.deck("lib").layout(samples, plan.points.size());
  std::string output;
  for (size_t index = 0; index < places.size(); ++index) {
    const auto& place = places[index];
    int seed = 0;
    for (const auto& sample : samples)
      if (sample.sample == place.sample)
        seed = sample.seed + seedShift;
    output += "@ deck=lib point=" + std::to_string(index) + " sample=" + std::to_string(place.sample) +
              " seed=" + std::to_string(seed) + " probe_current=" + formatted(1e-9 + probeShift * double(index), "%.6e") +
              " output=" + std::to_string(level(place)) + " in_a=0" +
              (energy ? energy(place) : energyFields(plan, place)) + "\n";
  }
  run::DeckOutcome outcome;
  outcome.name = "lib";
  outcome.output = output;
  outcome.exitStatus = 0;
  outcome.result = run::parseDeckOutput(output, int(places.size()));
  return outcome;
}

// Every output at its expected rail
double railLevel(const FailurePassPlan& plan, const variation::PassPlace& place) {
  const auto& phase = plan.benches[place.bench].sequence().phases()[place.phase];
  return phase.outputHigh ? 0.4 : 0.0;
}

}  // namespace

// Failure rates

TEST(FailureRate, ZeroInFiftyPrintsABound) {
  variation::FailureRate rate(0, 50);
  EXPECT_EQ(rate.text(), "< 1/50");
  EXPECT_EQ(rate.rate(), 0);
  EXPECT_DOUBLE_EQ(rate.resolution(), 0.02);
}

TEST(FailureRate, OneInFiftyIsTwoPercentWithItsResolution) {
  variation::FailureRate rate(1, 50);
  EXPECT_EQ(rate.text(), "0.02");
  EXPECT_DOUBLE_EQ(rate.rate(), 0.02);
  EXPECT_DOUBLE_EQ(rate.resolution(), 0.02);
  EXPECT_EQ(variation::FailureRate(50, 50).text(), "1");
}

TEST(FailureRate, ImpossibleCountsThrow) {
  EXPECT_THROW(variation::FailureRate(51, 50), Error);
  EXPECT_THROW(variation::FailureRate(-1, 50), Error);
  EXPECT_THROW(variation::FailureRate(0, 0), Error);
}

// Cycle times

TEST(FailurePass, BenchWithoutACycleTimeForItsSupplyIsTurnedDown) {
  auto table = scratch("cycle.csv");
  writeTextFile(table,
                "row,corner,supply_v,temperature_c,sample,seed,rise_delay_s,fall_delay_s,delay_s,window_extensions,"
                "samples,mean_s,sigma_s,cycle_s,probe_current_a\n"
                "sample,tt_025C_0v40,0.4,25,0,20261,1e-3,9e-4,1e-3,0,,,,,1e-9\n"
                "cycle,tt_025C_0v40,0.4,25,,,,,,,2,1e-3,1e-4,1.3e-3,\n");
  EXPECT_DOUBLE_EQ(cycleTimeOf(table, "tt_025C_0v40"), 1.3e-3);
  try {
    cycleTimeOf(table, "tt_025C_0v45");
    FAIL() << "a supply without its cycle time was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("holds no cycle time for tt_025C_0v45"), std::string::npos);
  }
  auto zero = scratch("cycle_zero.csv");
  writeTextFile(zero, readTextFile(table).replace(readTextFile(table).find("1.3e-3"), 6, "0"));
  EXPECT_THROW(cycleTimeOf(zero, "tt_025C_0v40"), Error);
  EXPECT_THROW(cycleTimeOf(scratch("absent.csv"), "tt_025C_0v40"), Error);
}

// Pass decks

TEST(FailurePassDeck, EachSampleDrawsThenRunsEveryBenchInOneTransient) {
  auto plan = twoBenchPlan();
  auto deckTemplate = deck::DeckTemplate::load(templates / "failure_pass.sp");
  auto text = plan.deck("lib").text(deckTemplate, plan.circuit, plan.points, {{3, 20264}, {4, 20265}});
  EXPECT_NE(text.find("setseed 20264\nmc_source\n"), std::string::npos);
  EXPECT_NE(text.find("setseed 20265\nmc_source\n"), std::string::npos);
  EXPECT_NE(text.find("vdut_inv_1 vdut_inv_1 0 0.4\nvdut_nand2_1 vdut_nand2_1 0 0.4\n"), std::string::npos) << text;
  EXPECT_NE(text.find("xdut_nand2_1 nand2_1_a nand2_1_b vgnd vgnd vdut_nand2_1 vdut_nand2_1 nand2_1_y nand"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("xload4_inv_1 inv_1_y vgnd vgnd vpwr vpwr inv_1_load4 inv"), std::string::npos) << text;

  // The window of the longer bench, eight phases of the nand2 and one ramp
  EXPECT_NE(text.find("tran 1e-06 0.00801 0 1e-06\n"), std::string::npos) << text;
  size_t transients = 0;
  for (size_t place = text.find("\ntran "); place != std::string::npos; place = text.find("\ntran ", place + 1))
    ++transients;
  EXPECT_EQ(transients, 2u);
  EXPECT_EQ(text.find("remcirc"), text.rfind("remcirc", text.find("setseed 20265")));

  // Echo numbers run over samples, then benches and phases: 5 + 8 per sample
  EXPECT_NE(text.find("point=22 sample=4 seed=20265 probe_current=$&probe_current output=$&nand2_1_output_4"),
            std::string::npos)
      << text;
  EXPECT_EQ(plan.deck("lib").layout({{3, 20264}, {4, 20265}}, 1).size(), 26u);

  // Each bench's energy phases integrate its own supply source, with the bench's prefix
  EXPECT_NE(text.find("meas tran nand2_1_charge_6 integ i(vdut_nand2_1) from=0.006 to=0.007\n"), std::string::npos)
      << text;
  EXPECT_NE(text.find("meas tran inv_1_supply_current_4 find i(vdut_inv_1) at=0.005\n"), std::string::npos) << text;
  EXPECT_NE(text.find(" output=$&nand2_1_output_7 in_a=$&nand2_1_in_a_7 in_b=$&nand2_1_in_b_7 "
                      "charge=$&nand2_1_charge_7 supply_current=$&nand2_1_supply_current_7\""),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("nand2_1_charge_5"), std::string::npos);
}

// A replay deck of sample k holds the looped deck's netlist, so that it parses the same circuit
TEST(FailurePassDeck, ReplayDeckKeepsTheLoopedNetlist) {
  auto plan = twoBenchPlan();
  auto deckTemplate = deck::DeckTemplate::load(templates / "failure_pass.sp");
  auto looped = plan.deck("looped").text(deckTemplate, plan.circuit, plan.points, {{0, 20261}, {1, 20262}});
  auto replay = plan.deck("replay").text(deckTemplate, plan.circuit, plan.points, {{1, 20262}});
  auto netlist = [](const std::string& text) {
    auto start = text.find('\n');
    return text.substr(start, text.find(".control") - start);
  };
  EXPECT_EQ(netlist(looped), netlist(replay));
  EXPECT_NE(replay.find("setseed 20262\nmc_source\n"), std::string::npos);
  EXPECT_EQ(replay.find("setseed 20261"), std::string::npos);
}

// Sample verdicts

TEST(FailurePass, AllRailsPassEveryCheck) {
  auto plan = twoBenchPlan();
  std::vector<variation::ChainSample> samples{{0, 20261}, {1, 20262}};
  auto results = judgeSamples(plan, echoed(plan, samples, [&](const auto& place) { return railLevel(plan, place); }),
                              samples);
  ASSERT_EQ(results.verdicts.size(), 8u);
  for (const auto& verdict : results.verdicts)
    EXPECT_TRUE(verdict.passed) << verdict.cell << " " << verdict.check;
  // Scored phases: inverter 2, nand2 4, per sample
  EXPECT_EQ(results.phases.size(), 12u);
  EXPECT_EQ(results.energies.size(), 4u);
  EXPECT_EQ(results.probes.size(), 2u);
}

// Sample 1's nand2 output sags below VOH in phase 1 and phase 4, so its first failing phase is phase 1, and
// sample 0 passes, whichever sample the deck lists first
TEST(FailurePass, FailingSampleNamesItsFirstFailingPhaseInEitherOrder) {
  auto plan = twoBenchPlan();
  for (bool reversed : {false, true}) {
    std::vector<variation::ChainSample> samples{{0, 20261}, {1, 20262}};
    if (reversed)
      std::swap(samples[0], samples[1]);
    auto level = [&](const variation::PassPlace& place) {
      if (place.sample == 1 && place.bench == 1 && (place.phase == 1 || place.phase == 4))
        return 0.30;
      return railLevel(plan, place);
    };
    auto results = judgeSamples(plan, echoed(plan, samples, level), samples);
    int failed = 0;
    for (const auto& verdict : results.verdicts) {
      if (verdict.passed)
        continue;
      ++failed;
      EXPECT_EQ(verdict.sample, 1);
      EXPECT_EQ(verdict.cell, "nand2_1");
      EXPECT_EQ(verdict.check, "output high");
      EXPECT_EQ(verdict.firstFailingPhase, "A=0 B=1");
      EXPECT_NEAR(verdict.leastMargin, 0.30 - 0.3854, 1e-12);
    }
    EXPECT_EQ(failed, 1) << (reversed ? "reversed" : "in order");
  }
}

TEST(FailurePass, EchoOfAnotherSeedOrProbeThrows) {
  auto plan = twoBenchPlan();
  std::vector<variation::ChainSample> samples{{0, 20261}};
  auto rail = [&](const auto& place) { return railLevel(plan, place); };
  EXPECT_THROW(judgeSamples(plan, echoed(plan, samples, rail, 1), samples), Error);
  EXPECT_THROW(judgeSamples(plan, echoed(plan, samples, rail, 0, 1e-10), samples), Error);
  auto missing = echoed(plan, samples, rail);
  missing.result = run::parseDeckOutput(missing.output.substr(0, missing.output.rfind("@ deck")), 13);
  EXPECT_THROW(judgeSamples(plan, missing, samples), Error);
}

// Energy per operation

// Echoed charges of -2 fC and -3 fC at 0.40 V make 2 fJ. The end currents of -1 pA and -2 pA over 1 ms phases
// make 1.2 fJ of leakage, leaving 0.8 fJ dynamic. A sign lost on either field makes a part negative.
TEST(FailurePass, EnergyPerOperationFromEchoedChargeAndCurrent) {
  auto plan = twoBenchPlan();
  std::vector<variation::ChainSample> samples{{0, 20261}, {1, 20262}};
  auto results = judgeSamples(plan, echoed(plan, samples, [&](const auto& place) { return railLevel(plan, place); }),
                              samples);
  ASSERT_EQ(results.energies.size(), 4u);
  for (const auto& entry : results.energies) {
    EXPECT_NEAR(entry.energy.total, 2e-15, 1e-27) << entry.cell;
    EXPECT_NEAR(entry.energy.leakage, 1.2e-15, 1e-27) << entry.cell;
    EXPECT_NEAR(entry.energy.dynamic, 0.8e-15, 1e-27) << entry.cell;
    EXPECT_EQ(entry.corner, "tt_025C_0v40");
  }
  EXPECT_EQ(results.energies[0].cell, "inv_1");
  EXPECT_EQ(results.energies[1].cell, "nand2_1");
  EXPECT_EQ(results.energies[3].sample, 1);
  EXPECT_EQ(results.energies[3].seed, 20262);
}

// A latch's four operations share its charge: 8 fC and 4 pA at each phase's end give 0.8 fJ and 0.4 fJ
TEST(FailurePass, EnergyIsSharedAmongTheOperations) {
  std::vector<PhaseCharge> phases{{-1e-15, -1e-12}, {-2e-15, -1e-12}, {-3e-15, -1e-12}, {-2e-15, -1e-12}};
  auto four = operationEnergy(phases, 0.4, 1e-3, 4);
  EXPECT_NEAR(four.total, 0.8e-15, 1e-27);
  EXPECT_NEAR(four.leakage, 0.4e-15, 1e-27);
  EXPECT_NEAR(four.dynamic, 0.4e-15, 1e-27);
  auto one = operationEnergy(phases, 0.4, 1e-3, 1);
  EXPECT_NEAR(one.total, 3.2e-15, 1e-27);

  // A source that takes charge back gives a negative energy, which the minimum-energy supply turns down
  auto reversed = operationEnergy({{2e-15, 1e-12}}, 0.4, 1e-3, 1);
  EXPECT_LT(reversed.total, 0);
  EXPECT_LT(reversed.leakage, 0);

  EXPECT_THROW(operationEnergy({}, 0.4, 1e-3, 1), Error);
  EXPECT_THROW(operationEnergy(phases, 0.4, 1e-3, 0), Error);
  EXPECT_THROW(operationEnergy(phases, 0.4, 0, 1), Error);
}

TEST(FailurePass, MissingOrEmptyChargeOrCurrentFailsThePass) {
  auto plan = twoBenchPlan();
  std::vector<variation::ChainSample> samples{{0, 20261}};
  auto rail = [&](const auto& place) { return railLevel(plan, place); };
  auto without = [&](const std::string& field) {
    return [&plan, field](const variation::PassPlace& place) {
      std::string fields = energyFields(plan, place);
      if (place.bench == 1 && place.phase == 7) {
        auto start = fields.find(" " + field + "=");
        fields.erase(start, fields.find(' ', start + 1) - start);
      }
      return fields;
    };
  };
  EXPECT_NO_THROW(judgeSamples(plan, echoed(plan, samples, rail), samples));
  EXPECT_THROW(judgeSamples(plan, echoed(plan, samples, rail, 0, 0, without("charge")), samples), Error);
  EXPECT_THROW(judgeSamples(plan, echoed(plan, samples, rail, 0, 0, without("supply_current")), samples), Error);
  auto empty = [&](const variation::PassPlace& place) {
    return place.bench == 0 && place.phase == 3 ? std::string(" charge= supply_current=-1e-12")
                                                : energyFields(plan, place);
  };
  EXPECT_THROW(judgeSamples(plan, echoed(plan, samples, rail, 0, 0, empty), samples), Error);
}

// Three samples of 1, 2 and 4 fJ: mean 7/3 fJ, sample deviation sqrt(7/3) fJ, standard error sqrt(7/9) fJ
TEST(FailurePass, EnergySummaryTakesMeansAndTheStandardError) {
  auto plan = twoBenchPlan();
  std::vector<SampleEnergy> energies;
  double totals[] = {1e-15, 2e-15, 4e-15};
  for (int sample = 0; sample < 3; ++sample) {
    energies.push_back({"nand2_1", "tt_025C_0v40", 0.4, sample, 20261 + sample,
                        {totals[sample], totals[sample] - 0.5e-15, 0.5e-15}});
    energies.push_back({"inv_1", "tt_025C_0v40", 0.4, sample, 20261 + sample, {1e-15, 0.9e-15, 0.1e-15}});
  }
  auto summaries = summarizeEnergies(plan, energies);
  ASSERT_EQ(summaries.size(), 2u);
  EXPECT_EQ(summaries[0].cell, "inv_1");
  EXPECT_NEAR(summaries[0].standardError, 0, 1e-30);
  const auto& nand = summaries[1];
  EXPECT_EQ(nand.cell, "nand2_1");
  EXPECT_EQ(nand.samples, 3);
  EXPECT_EQ(nand.operations, 1);
  EXPECT_NEAR(nand.energy, 7e-15 / 3, 1e-27);
  EXPECT_NEAR(nand.standardError, std::sqrt(7.0 / 9.0) * 1e-15, 1e-27);
  EXPECT_NEAR(nand.dynamic, 7e-15 / 3 - 0.5e-15, 1e-27);
  EXPECT_NEAR(nand.leakage, 0.5e-15, 1e-27);

  // One sample has no standard error, and a cell outside the plan fails
  std::vector<SampleEnergy> single{energies[0], energies[1]};
  EXPECT_THROW(summarizeEnergies(plan, single), Error);
  energies.push_back({"a21oi_1", "tt_025C_0v40", 0.4, 0, 20261, {1e-15, 1e-15, 0}});
  EXPECT_THROW(summarizeEnergies(plan, energies), Error);
}

// Report

// hd runs inv_1 at two supplies and dlxtp_1 at one; hdll runs inv_1 alone, so its dlxtp_1 is a dash
TEST(FailurePass, ReportSetsTheTwinsSideBySide) {
  FailurePassOutcome outcome;
  outcome.samples = 50;
  outcome.seed = 20261;
  LibraryPass hd;
  hd.library = "sky130_fd_sc_hd";
  hd.energies = {{"inv_1", "tt_025C_0v40", 0.40, 50, 1, 2.0e-15, 1e-17, 1.5e-15, 0.5e-15},
                 {"inv_1", "tt_025C_0v45", 0.45, 50, 1, 1.8e-15, 1e-17, 1.5e-15, 0.3e-15},
                 {"dlxtp_1", "tt_025C_0v40", 0.40, 50, 4, 3.0e-15, 2e-17, 2.0e-15, 1.0e-15}};
  LibraryPass hdll;
  hdll.library = "sky130_fd_sc_hdll";
  hdll.energies = {{"inv_1", "tt_025C_0v40", 0.40, 50, 1, 1.7e-15, 1e-17, 1.2e-15, 0.5e-15},
                   {"inv_1", "tt_025C_0v45", 0.45, 50, 1, 1.9e-15, 1e-17, 1.6e-15, 0.3e-15}};
  outcome.libraries = {hd, hdll};
  auto text = failurePassReportSection(outcome, 7);
  EXPECT_NE(text.find("| Cell | Corner | Energy (fJ) | Standard error (fJ) | Dynamic (fJ) | Leakage (fJ) | Samples |"),
            std::string::npos);
  EXPECT_NE(text.find("| dlxtp_1 | tt_025C_0v40 | 3 | 0.02 | 2 | 1 | 50 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| Cell | sky130_fd_sc_hd | sky130_fd_sc_hdll |\n|---|---|---|\n"), std::string::npos) << text;
  EXPECT_NE(text.find("| inv_1 | at or above 0.450 V, 1.8 fJ at 0.450 V | at or below 0.400 V, 1.7 fJ at 0.400 V |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| dlxtp_1 | one supply only, 3 fJ at 0.400 V | - |"), std::string::npos) << text;
  EXPECT_NE(text.find("(variation/global, not met), so no sample holds one process shift. Each phase"),
            std::string::npos)
      << text;
}
