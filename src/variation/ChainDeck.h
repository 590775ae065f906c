// ----------------------------------------------------------------------------
// ChainDeck.h
// Fifty-stage fanout-of-four inverter chain deck
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"

namespace tavlo::variation {

// One supply of the chain. The input rises from VOL to VOH at riseStart and falls back at fallStart,
// each over ramp seconds.
struct ChainPoint {
  int id = 0;
  double voltage = 0;
  double vol = 0;
  double voh = 0;
  double ramp = 0;
  double riseStart = 0;
  double fallStart = 0;
  double stop = 0;
  double maxStep = 0;
};

// One Monte Carlo sample of a run and its seed
struct ChainSample {
  int sample = 0;
  int seed = 0;
};

// Each point echoes rise_delay and fall_delay from the input's 50% crossing to the last stage's, and
// rise_transition and fall_transition (20% to 80% of the supply) at the last stage.
class ChainDeck {
public:
  static constexpr int kStages = 50;
  static constexpr int kExtraLoads = 3;

  // Window of each edge in transitions of the chain's stage, how much a window that missed a crossing
  // grows, how often at most, and the largest step in parts of the fastest transition (method section 5.1)
  static constexpr double kEdgeWindowTransitions = 3 * kStages;
  static constexpr double kWindowExtension = 4;
  static constexpr int kMostExtensions = 2;
  static constexpr double kStepsPerTransition = 5;

  // An input edge's full swing lasts a 20-80% transition over 0.6, as a straight ramp
  static constexpr double kRampShare = 0.6;

  // A point from the stage's mean and fastest 20-80% transitions at that supply
  static ChainPoint planPoint(int id, double voltage, double vol, double voh, double transition, double fastest);

  // The same point with each edge's window kWindowExtension times longer
  static ChainPoint extended(const ChainPoint& point);

  ChainDeck(std::string name, std::string cell, std::vector<std::string> ports);

  std::string text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                   const std::vector<ChainPoint>& points) const;

  // Monte Carlo samples, each `setseed SEED` and `mc_source`, then every point, then `remcirc`. The point
  // numbers run sample by sample, and each result line also echoes sample, seed and the probe device's current. The circuit's section
  // must turn the kit's random switches on.
  std::string monteCarloText(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                             const std::vector<ChainPoint>& points, const std::vector<ChainSample>& samples) const;

  // Node of stage k's output; n0 is the chain's input
  static std::string stageNode(int stage);

private:
  std::string instance(const std::string& name, const std::string& input, const std::string& output) const;

  // The alter, tran, meas and echo lines of one point, echoing its number, the given fields and, for a
  // Monte Carlo point, the probe device's on-current
  std::string pointControl(const ChainPoint& point, int number, const std::string& fields, bool probe) const;

  std::string fill(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                   const std::vector<ChainPoint>& points, std::string control) const;

  std::string name_;
  std::string cell_;
  std::vector<std::string> ports_;
};

}  // namespace tavlo::variation
