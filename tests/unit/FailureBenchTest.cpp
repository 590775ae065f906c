// ----------------------------------------------------------------------------
// FailureBenchTest.cpp
// Phase sequences, failure judge, bench inputs and chain deck
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <regex>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "deck/DeckTemplate.h"
#include "measure/LogicFunction.h"
#include "variation/ChainDeck.h"
#include "variation/FailureBench.h"
#include "variation/FailureJudge.h"
#include "variation/PhaseSequence.h"

using namespace tavlo;
using variation::FailureJudge;
using variation::PhaseLevel;
using variation::PhaseSequence;

namespace {

const std::filesystem::path templates = std::filesystem::path(TAVLO_SOURCE_DIR) / "templates";
const std::vector<std::string> inverterPorts{"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

std::vector<std::string> phaseNames(const PhaseSequence& sequence) {
  std::vector<std::string> names;
  for (const auto& phase : sequence.phases())
    names.push_back(phase.name);
  return names;
}

}  // namespace

// Phase sequences

TEST(PhaseSequence, InverterReturnsToItsFirstVectorAndScoresIt) {
  auto sequence = PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  EXPECT_EQ(phaseNames(sequence),
            (std::vector<std::string>{"A=0", "A=1", "A=0", "A=1, energy", "A=0, energy"}));
  const auto& phases = sequence.phases();
  EXPECT_FALSE(phases[0].scored);
  EXPECT_EQ(phases[1].check, "output low");
  EXPECT_EQ(phases[2].check, "output high");
  EXPECT_TRUE(phases[2].outputHigh);
  EXPECT_EQ(sequence.checks(), (std::vector<std::string>{"output low", "output high"}));
}

TEST(PhaseSequence, NandTakesGrayOrder) {
  auto sequence = PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A&B)"));
  EXPECT_EQ(phaseNames(sequence),
            (std::vector<std::string>{"A=0 B=0", "A=0 B=1", "A=1 B=1", "A=1 B=0", "A=0 B=0", "A=0 B=1, setup",
                                      "A=1 B=1, energy", "A=0 B=1, energy"}));
  std::vector<bool> high;
  for (const auto& phase : sequence.phases())
    high.push_back(phase.outputHigh);
  EXPECT_EQ(high, (std::vector<bool>{true, true, false, true, true, true, false, true}));
  EXPECT_THROW(PhaseSequence::combinational({"A"}, measure::LogicFunction("!(A&B)")), Error);
  EXPECT_THROW(PhaseSequence::combinational({}, measure::LogicFunction("1")), Error);
}

// The inverter toggles A after its Gray phases, an output rise and fall, with no setup phase
TEST(PhaseSequence, InverterEnergyPhasesNeedNoSetup) {
  auto sequence = PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  const auto& phases = sequence.phases();
  ASSERT_EQ(phases.size(), 5u);
  for (size_t index = 0; index < 3; ++index)
    EXPECT_FALSE(phases[index].energy) << index;
  EXPECT_TRUE(phases[3].energy);
  EXPECT_TRUE(phases[4].energy);
  EXPECT_FALSE(phases[3].scored);
  EXPECT_FALSE(phases[4].scored);
  EXPECT_TRUE(phases[3].levels.at("A"));
  EXPECT_FALSE(phases[4].levels.at("A"));
  EXPECT_FALSE(phases[3].outputHigh);
  EXPECT_TRUE(phases[4].outputHigh);
  EXPECT_EQ(sequence.operations(), 1);
}

// The nand2 ends its Gray phases at B=0, where A cannot switch the output, so a setup phase sets B=1 first
TEST(PhaseSequence, NandSetsItsSideInputBeforeTheEnergyPhases) {
  auto sequence = PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A&B)"));
  const auto& phases = sequence.phases();
  ASSERT_EQ(phases.size(), 8u);
  EXPECT_FALSE(phases[5].energy);
  EXPECT_FALSE(phases[5].scored);
  EXPECT_FALSE(phases[5].levels.at("A"));
  EXPECT_TRUE(phases[5].levels.at("B"));
  EXPECT_TRUE(phases[6].energy);
  EXPECT_TRUE(phases[7].energy);
  EXPECT_TRUE(phases[6].levels.at("A"));
  EXPECT_TRUE(phases[6].levels.at("B"));
  EXPECT_FALSE(phases[7].levels.at("A"));
  EXPECT_TRUE(phases[7].levels.at("B"));
  EXPECT_NE(phases[6].outputHigh, phases[7].outputHigh);
  EXPECT_EQ(sequence.operations(), 1);

  // Energy phases are never scored, so the checks and their phases stay those of the Gray order
  EXPECT_EQ(sequence.checks(), (std::vector<std::string>{"output high", "output low"}));
  for (const auto& phase : phases)
    EXPECT_FALSE(phase.energy && phase.scored) << phase.name;
}

// The side vector is the lowest that sensitises: nor2 needs none past B=0, and a 3-input and only the last, B=C=1
TEST(PhaseSequence, SetupTakesTheLowestSensitisingSideVector) {
  auto nor = PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A|B)"));
  EXPECT_EQ(nor.phases().size(), 7u);
  EXPECT_EQ(nor.phases()[5].name, "A=1 B=0, energy");

  auto and3 = PhaseSequence::combinational({"A", "B", "C"}, measure::LogicFunction("A&B&C"));
  const auto& phases = and3.phases();
  ASSERT_EQ(phases.size(), 9u + 3u);
  EXPECT_EQ(phases[9].name, "A=0 B=1 C=1, setup");
  EXPECT_EQ(phases[10].name, "A=1 B=1 C=1, energy");
  EXPECT_EQ(phases[11].name, "A=0 B=1 C=1, energy");
  EXPECT_TRUE(phases[10].outputHigh);
  EXPECT_FALSE(phases[11].outputHigh);

  // B=1 C=0 sensitises A as well, and is lower than B=1 C=1
  auto mixed = PhaseSequence::combinational({"A", "B", "C"}, measure::LogicFunction("A&B | C&!C"));
  EXPECT_EQ(mixed.phases()[9].name, "A=0 B=1 C=0, setup");
}

TEST(PhaseSequence, FirstInputThatNeverSensitisesIsTurnedDown) {
  EXPECT_THROW(PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!B")), Error);
  EXPECT_THROW(PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("A&B | !A&B")), Error);
  EXPECT_THROW(PhaseSequence::combinational({"A"}, measure::LogicFunction("A | !A")), Error);
  EXPECT_NO_THROW(PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!A&B")));
}

TEST(PhaseSequence, LatchWritesZeroFirstAndHoldsChangeDataLater) {
  auto sequence = PhaseSequence::latch("D", "GATE_N", false);
  EXPECT_EQ(phaseNames(sequence), (std::vector<std::string>{"write 0", "disable, D=1", "write high", "hold high",
                                                            "write low", "hold low"}));
  const auto& phases = sequence.phases();
  EXPECT_FALSE(phases[0].scored);
  EXPECT_FALSE(phases[1].scored);
  EXPECT_FALSE(phases[0].levels.at("GATE_N"));  // open, active low
  EXPECT_TRUE(phases[3].levels.at("GATE_N"));
  EXPECT_TRUE(phases[3].levels.at("D"));
  EXPECT_FALSE(phases[3].halfLevels.at("D"));
  EXPECT_TRUE(phases[5].halfLevels.at("D"));
  EXPECT_TRUE(phases[2].halfLevels.empty());
  EXPECT_EQ(sequence.checks(), (std::vector<std::string>{"write high", "hold high", "write low", "hold low"}));
  EXPECT_THROW(PhaseSequence::latch("D", "D", true), Error);
}

// The four scored phases hold the latch's energy, the enable's switching with them; the start is left out
TEST(PhaseSequence, LatchCountsItsFourScoredPhases) {
  auto sequence = PhaseSequence::latch("D", "GATE", true);
  std::vector<bool> energy;
  for (const auto& phase : sequence.phases())
    energy.push_back(phase.energy);
  EXPECT_EQ(energy, (std::vector<bool>{false, false, true, true, true, true}));
  EXPECT_EQ(sequence.operations(), 4);
}

// Failure judge

TEST(FailureJudge, HighPassesAtVohAndFailsOneMillivoltBelow) {
  FailureJudge judge(0.0148, 0.3854);
  EXPECT_TRUE(judge.passes(true, 0.3854));
  EXPECT_FALSE(judge.passes(true, 0.3844));
  EXPECT_NEAR(judge.margin(true, 0.3844), -0.001, 1e-12);
}

TEST(FailureJudge, LowPassesOneMillivoltBelowVolAndFailsAtIt) {
  FailureJudge judge(0.0148, 0.3854);
  EXPECT_TRUE(judge.passes(false, 0.0138));
  EXPECT_FALSE(judge.passes(false, 0.0148));
  EXPECT_THROW(judge.passes(false, std::nan("")), Error);
  EXPECT_THROW(FailureJudge(0.3854, 0.0148), Error);
}

TEST(FailureJudge, FirstFailingPhaseWhicheverOrderTheLevelsCome) {
  // nand2: phases 1, 3 and 4 high, phase 2 low. Phases 3 and 4 both fail high.
  auto sequence = PhaseSequence::combinational({"A", "B"}, measure::LogicFunction("!(A&B)"));
  FailureJudge judge(0.0148, 0.3854);
  std::vector<PhaseLevel> levels{{1, 0.39}, {2, 0.001}, {3, 0.30}, {4, 0.20}};
  for (int order = 0; order < 2; ++order) {
    auto verdicts = judge.judge(sequence, levels);
    ASSERT_EQ(verdicts.size(), 2u);
    EXPECT_EQ(verdicts[0].check, "output high");
    EXPECT_FALSE(verdicts[0].passed);
    EXPECT_EQ(verdicts[0].firstFailingPhase, 3);
    EXPECT_EQ(verdicts[0].worstPhase, 4);
    EXPECT_NEAR(verdicts[0].worstMargin, 0.20 - 0.3854, 1e-12);
    EXPECT_TRUE(verdicts[1].passed);
    EXPECT_EQ(verdicts[1].firstFailingPhase, -1);
    std::reverse(levels.begin(), levels.end());
  }
}

TEST(FailureJudge, MissingOrDoubledLevelsFail) {
  auto sequence = PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  FailureJudge judge(0.0148, 0.3854);
  EXPECT_THROW(judge.judge(sequence, {{1, 0.001}}), Error);
  EXPECT_THROW(judge.judge(sequence, {{1, 0.001}, {2, 0.39}, {2, 0.39}}), Error);
  EXPECT_THROW(judge.judge(sequence, {{1, 0.001}, {2, 0.39}, {7, 0.39}}), Error);
}

// Bench inputs

TEST(FailureBench, LevelsCarryTheOffsetInward) {
  EXPECT_DOUBLE_EQ(variation::FailureBench::drivenLevel(true, 0.4, 0.0148, 0.3854), 0.3854);
  EXPECT_DOUBLE_EQ(variation::FailureBench::drivenLevel(false, 0.4, 0.0148, 0.3854), 0.0148);
}

TEST(FailureBench, HoldPhaseMovesDataHalfAPhaseAfterTheEnable) {
  auto sequence = PhaseSequence::latch("D", "GATE", true);
  variation::FailureBench bench("bench", "latch", {"D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"}, "Q", "inv",
                                inverterPorts, sequence);
  variation::BenchPoint point{0, 0.4, 0.0148, 0.3854, 1e-3, 1e-5, 1e-6};

  // The enable closes at the hold high phase's start, 3 ms, and D falls half a phase later
  auto gate = bench.inputWave("GATE", point);
  auto data = bench.inputWave("D", point);
  auto closes = std::find_if(gate.begin(), gate.end(), [](const auto& sample) { return sample.first == 3e-3; });
  ASSERT_NE(closes, gate.end());
  EXPECT_DOUBLE_EQ(closes->second, 0.3854);
  EXPECT_DOUBLE_EQ((closes + 1)->first, 3e-3 + 1e-5);
  EXPECT_DOUBLE_EQ((closes + 1)->second, 0.0148);
  auto falls = std::find_if(data.begin(), data.end(), [](const auto& sample) { return sample.first == 3.5e-3; });
  ASSERT_NE(falls, data.end());
  EXPECT_DOUBLE_EQ(falls->second, 0.3854);
  EXPECT_DOUBLE_EQ((falls + 1)->second, 0.0148);

  // Times rise strictly through both waves
  for (const auto& wave : {gate, data})
    for (size_t index = 1; index < wave.size(); ++index)
      EXPECT_GT(wave[index].first, wave[index - 1].first);

  point.ramp = 0.6e-3;
  EXPECT_THROW(bench.inputWave("D", point), Error);
}

TEST(FailureBench, DeckSamplesEveryPhaseAndInput) {
  auto sequence = PhaseSequence::combinational({"A"}, measure::LogicFunction("!A"));
  variation::FailureBench bench("bench", "inv", inverterPorts, "Y", "inv", inverterPorts, sequence);
  auto deckTemplate = deck::DeckTemplate::load(templates / "failure_bench.sp");
  variation::BenchCircuit circuit{"models.lib", "tt", 25, "inv.spice", "inv.spice"};
  auto text = bench.text(deckTemplate, circuit, {{0, 0.4, 0.0148, 0.3854, 1e-3, 1e-5, 1e-6},
                                                 {1, 0.6, 0.0147, 0.5854, 1e-5, 1e-7, 1e-8}});
  EXPECT_NE(text.find("xdut a vgnd vgnd vdut vdut y inv"), std::string::npos);
  EXPECT_NE(text.find("xload4 y vgnd vgnd vpwr vpwr load4 inv"), std::string::npos);
  EXPECT_NE(text.find("point=7 output=$&output_2 in_a=$&in_a_2\""), std::string::npos);
  EXPECT_NE(text.find("meas tran output_2 find v(y) at=3e-05"), std::string::npos);

  // Energy phases 3 and 4 add the supply's charge over the phase and its current at the end
  EXPECT_NE(text.find("meas tran charge_3 integ i(vdut) from=3e-05 to=4e-05\n"), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran supply_current_4 find i(vdut) at=5e-05\n"), std::string::npos) << text;
  EXPECT_NE(text.find("point=8 output=$&output_3 in_a=$&in_a_3 charge=$&charge_3 "
                      "supply_current=$&supply_current_3\""),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("charge_2"), std::string::npos);
  EXPECT_EQ(text.find(".include \"inv.spice\"\n.include"), std::string::npos);
  EXPECT_THROW(variation::FailureBench("bench", "inv", inverterPorts, "Z", "inv", inverterPorts, sequence), Error);
}

// Chain deck

TEST(ChainDeck, FiftyStagesEachWithThreeMoreLoads) {
  variation::ChainDeck chain("chain", "inv", inverterPorts);
  auto deckTemplate = deck::DeckTemplate::load(templates / "fo4_chain.sp");
  deck::CircuitSetting circuit{"models.lib", "tt", "inv.spice", 25};
  variation::ChainPoint point{0, 0.4, 0.0148, 0.3854, 1e-5, 1e-5, 2e-3, 4e-3, 1e-6};
  auto text = chain.text(deckTemplate, circuit, {point});
  std::smatch match;
  auto count = [&](const std::string& pattern) {
    std::regex expression(pattern);
    return std::distance(std::sregex_iterator(text.begin(), text.end(), expression), std::sregex_iterator());
  };
  EXPECT_EQ(count(R"(\nxs\d+ )"), 50);
  EXPECT_EQ(count(R"(\nxl\d+_\d+ )"), 50 * 3 + 1);
  EXPECT_NE(text.find("xs1 n0 vgnd vgnd vpwr vpwr n1 inv"), std::string::npos);
  EXPECT_NE(text.find("xl50_4 n50"), std::string::npos);
  EXPECT_NE(text.find("targ v(n50) val=0.2 rise=1"), std::string::npos);
  point.fallStart = point.riseStart;
  EXPECT_THROW(chain.text(deckTemplate, circuit, {point}), Error);
}
