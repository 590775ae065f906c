// ----------------------------------------------------------------------------
// NominalChain.h
// Fanout-of-four chain without variation, one deck per supply
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "variation/ChainDeck.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

// The nominal chain at one supply
struct ChainResult {
  std::string corner;
  double voltage = 0;
  double riseDelay = 0;       // s
  double fallDelay = 0;
  double riseTransition = 0;  // s, 20% to 80% at the last stage
  double fallTransition = 0;
  int extensions = 0;         // window extensions the point needed
  double delay() const;       // the larger of the two delays
  double fastestTransition() const;
  double meanTransition() const;
};

// One library's chain at one supply
struct NominalChainJob {
  std::string library;  // label, for the deck name
  std::string corner;
  std::string inverter;
  std::vector<std::string> ports;
  deck::CircuitSetting circuit;
  variation::ChainPoint point;
};

// Runs every job as deck chain_LIBRARY_CORNER, and a job whose output never crosses again with windows
// four times longer, at most twice. Returns the results in job order and adds the decks run to `decks`.
// A failed deck, or a point that never crosses, throws.
std::vector<ChainResult> runNominalChains(run::SpiceRunner& runner, const deck::DeckTemplate& chainTemplate,
                                          const std::vector<NominalChainJob>& jobs, int& decks);

}  // namespace tavlo
