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

// Each point echoes rise_delay and fall_delay from the input's 50% crossing to the last stage's, and
// rise_transition and fall_transition (20% to 80% of the supply) at the last stage.
class ChainDeck {
public:
  static constexpr int kStages = 50;
  static constexpr int kExtraLoads = 3;

  ChainDeck(std::string name, std::string cell, std::vector<std::string> ports);

  std::string text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                   const std::vector<ChainPoint>& points) const;

  // Node of stage k's output; n0 is the chain's input
  static std::string stageNode(int stage);

private:
  std::string instance(const std::string& name, const std::string& input, const std::string& output) const;

  std::string name_;
  std::string cell_;
  std::vector<std::string> ports_;
};

}  // namespace tavlo::variation
