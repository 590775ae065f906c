// ----------------------------------------------------------------------------
// LeakageMeter.h
// Static supply current of every input vector
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "measure/Characteriser.h"
#include "measure/Corner.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::measure {

struct LeakageState {
  std::map<std::string, bool> levels;  // one level per input
  std::string when;                    // "!A&B", pins in input order
  double current = 0;                  // A, delivered by the supply
};

// One cell at one corner: every input vector once
struct CellLeakage {
  bool complete = false;
  std::string failure;
  std::vector<LeakageState> states;

  // Throws when there is no state
  double meanCurrent() const;
};

// Every input vector once, counting up from all low with the first input as the most significant bit
std::vector<std::map<std::string, bool>> inputVectors(const std::vector<std::string>& inputs);

// Liberty condition of one vector, "!A&B", pins in input order. Throws when an input has no level.
std::string vectorCondition(const std::vector<std::string>& inputs, const std::map<std::string, bool>& levels);

class LeakageMeter {
public:
  LeakageMeter(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
               std::string deckPrefix);

  // Results indexed by cell, then corner, from one deck per cell and corner with one operating point per input
  // vector. Every corner shares the circuit's process and temperature. A state whose current is missing or not
  // positive leaves its cell's leakage incomplete at that corner.
  std::vector<std::vector<CellLeakage>> measure(const std::vector<CellSetup>& cells,
                                                const std::vector<Corner>& corners);

  int decks() const { return decks_; }

private:
  run::SpiceRunner& runner_;
  deck::CircuitSetting circuit_;
  std::string deckPrefix_;
  deck::DeckTemplate template_;
  int decks_ = 0;
};

}  // namespace tavlo::measure
