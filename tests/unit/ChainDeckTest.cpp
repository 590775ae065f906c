// ----------------------------------------------------------------------------
// ChainDeckTest.cpp
// Chain points and the Monte Carlo chain deck text
// ----------------------------------------------------------------------------
#include <filesystem>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "variation/ChainDeck.h"

using namespace tavlo;
using variation::ChainDeck;
using variation::ChainPoint;
using variation::ChainSample;

namespace {

const std::filesystem::path templates = std::filesystem::path(TAVLO_SOURCE_DIR) / "templates";
const std::vector<std::string> inverterPorts{"A", "VGND", "VNB", "VPB", "VPWR", "Y"};

// The lines of the control block that order the samples and points
std::vector<std::string> orderingLines(const std::string& text) {
  auto start = text.find("\n.control\n");
  auto end = text.find("\n.endc\n");
  std::vector<std::string> lines;
  if (start == std::string::npos || end == std::string::npos)
    return lines;
  for (const auto& line : splitLines(text.substr(start, end - start)))
    for (const std::string word : {"setseed ", "mc_source", "alter vvpwr ", "tran ", "echo ", "remcirc", "quit"})
      if (line.rfind(word, 0) == 0)
        lines.push_back(line.substr(0, line.find(" rise_delay=")));
  return lines;
}

}  // namespace

// Points

// 69 ns mean and 51 ns fastest: ramp 69 / 0.6 = 115 ns, each window 150 x 69 ns = 10.35 us, step 51 / 5 ns
TEST(ChainPoint, PlannedFromTheTransitionsByHand) {
  auto point = ChainDeck::planPoint(3, 0.6, 0.0147, 0.5854, 69e-9, 51e-9);
  EXPECT_EQ(point.id, 3);
  EXPECT_EQ(point.voltage, 0.6);
  EXPECT_EQ(point.vol, 0.0147);
  EXPECT_EQ(point.voh, 0.5854);
  EXPECT_NEAR(point.ramp, 115e-9, 1e-18);
  EXPECT_NEAR(point.riseStart, 115e-9, 1e-18);
  EXPECT_NEAR(point.fallStart, 10.465e-6, 1e-15);
  EXPECT_NEAR(point.stop, 20.815e-6, 1e-15);
  EXPECT_NEAR(point.maxStep, 10.2e-9, 1e-18);
}

TEST(ChainPoint, TransitionsOutOfOrderOrNotPositiveThrow) {
  EXPECT_NO_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 69e-9, 69e-9));
  EXPECT_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 69e-9, 69.001e-9), Error);
  EXPECT_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 51e-9, 69e-9), Error);
  for (double bad : {0.0, -69e-9, std::numeric_limits<double>::quiet_NaN()}) {
    EXPECT_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, bad, 51e-9), Error) << bad;
    EXPECT_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 69e-9, bad), Error) << bad;
    EXPECT_THROW(ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, bad, bad), Error) << bad;
  }
}

// Windows of 10.35 us become 41.4 us, then 165.6 us
TEST(ChainPoint, ExtendedWindowsAreFourTimesLonger) {
  auto point = ChainDeck::planPoint(3, 0.6, 0.0147, 0.5854, 69e-9, 51e-9);
  auto longer = ChainDeck::extended(point);
  EXPECT_EQ(longer.id, point.id);
  EXPECT_EQ(longer.voltage, point.voltage);
  EXPECT_EQ(longer.vol, point.vol);
  EXPECT_EQ(longer.voh, point.voh);
  EXPECT_EQ(longer.ramp, point.ramp);
  EXPECT_EQ(longer.riseStart, point.riseStart);
  EXPECT_EQ(longer.maxStep, point.maxStep);
  EXPECT_NEAR(longer.fallStart - longer.riseStart, 41.4e-6, 1e-15);
  EXPECT_NEAR(longer.stop - longer.fallStart, 41.4e-6, 1e-15);
  auto longest = ChainDeck::extended(longer);
  EXPECT_EQ(longest.riseStart, point.riseStart);
  EXPECT_NEAR(longest.fallStart - longest.riseStart, 165.6e-6, 1e-14);
  EXPECT_NEAR(longest.stop - longest.fallStart, 165.6e-6, 1e-14);
}

// Monte Carlo text

TEST(ChainDeckMonteCarlo, SamplesInTurnEachWithEveryPoint) {
  ChainDeck chain("chain", "inv", inverterPorts);
  auto deckTemplate = deck::DeckTemplate::load(templates / "fo4_chain.sp");
  deck::CircuitSetting circuit{"models.lib", "tt_mc", "inv.spice", 25};
  std::vector<ChainPoint> points{ChainDeck::planPoint(0, 0.4, 0.0148, 0.3854, 2e-6, 1.5e-6),
                                 ChainDeck::planPoint(1, 0.6, 0.0147, 0.5854, 69e-9, 51e-9)};
  auto text = chain.monteCarloText(deckTemplate, circuit, points, {{0, 20261}, {1, 20262}});
  EXPECT_NE(text.find(".lib \"models.lib\" tt_mc\n"), std::string::npos);

  std::string tran0 = "tran 3e-07 0.0006033333333 0 3e-07";
  std::string tran1 = "tran 1.02e-08 2.0815e-05 0 1.02e-08";
  std::string echo = "echo \"@ deck=chain point=";
  std::string globals = " probe_current=$&probe_current";
  EXPECT_EQ(orderingLines(text),
            (std::vector<std::string>{"setseed 20261",
                                      "mc_source",
                                      "alter vvpwr dc = 0.4",
                                      tran0,
                                      echo + "0 sample=0 seed=20261" + globals,
                                      "alter vvpwr dc = 0.6",
                                      tran1,
                                      echo + "1 sample=0 seed=20261" + globals,
                                      "remcirc",
                                      "setseed 20262",
                                      "mc_source",
                                      "alter vvpwr dc = 0.4",
                                      tran0,
                                      echo + "2 sample=1 seed=20262" + globals,
                                      "alter vvpwr dc = 0.6",
                                      tran1,
                                      echo + "3 sample=1 seed=20262" + globals,
                                      "remcirc",
                                      "quit"}))
      << text;
  EXPECT_NE(text.find("point=3 sample=1 seed=20262 probe_current=$&probe_current "
                      "rise_delay=$&rise_delay fall_delay=$&fall_delay "
                      "rise_transition=$&rise_transition fall_transition=$&fall_transition\"\ndestroy all\nremcirc\n"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("meas tran probe_current find i(vprobe) at=0\n"), std::string::npos) << text;
  EXPECT_NE(text.find("vprobe vpwr probe 0\nxprobe probe probe vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\n"
                      ".control\n"),
            std::string::npos)
      << text;
}

TEST(ChainDeckMonteCarlo, EmptySamplesOrPointsThrow) {
  ChainDeck chain("chain", "inv", inverterPorts);
  auto deckTemplate = deck::DeckTemplate::load(templates / "fo4_chain.sp");
  deck::CircuitSetting circuit{"models.lib", "tt_mc", "inv.spice", 25};
  std::vector<ChainPoint> points{ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 69e-9, 51e-9)};
  EXPECT_NO_THROW(chain.monteCarloText(deckTemplate, circuit, points, {{0, 20261}}));
  EXPECT_THROW(chain.monteCarloText(deckTemplate, circuit, points, {}), Error);
  EXPECT_THROW(chain.monteCarloText(deckTemplate, circuit, {}, {{0, 20261}}), Error);
  EXPECT_THROW(chain.monteCarloText(deckTemplate, circuit, {}, {}), Error);
}
