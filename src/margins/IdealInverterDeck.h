// ----------------------------------------------------------------------------
// IdealInverterDeck.h
// Decks of the ideal inverter's width solve
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"

namespace tavlo::margins {

// One switching-voltage evaluation: a pfet width at a supply
struct WidthEvaluation {
  double width = 0;    // um
  double voltage = 0;  // V
};

// One transfer sweep: a pfet width at a supply, from 0 V to the supply in fixed steps
struct TransferSweep {
  double width = 0;
  double voltage = 0;
  int samples = 0;  // the supply over the step, plus one
};

// The deck holds one inverter with its input tied to its output and one with its input swept, sharing
// the pfet width parameter wp. A width change is alterparam and reset, which re-reads the binned model.
class IdealInverterDeck {
public:
  IdealInverterDeck(std::filesystem::path models, std::string section, double temperature);

  // Point i echoes vm=V of evaluations[i]
  std::string switchingText(const deck::DeckTemplate& deckTemplate, const std::string& name,
                            const std::vector<WidthEvaluation>& evaluations) const;

  // Points of each sweep follow one another; each echoes vin and vout
  std::string transferText(const deck::DeckTemplate& deckTemplate, const std::string& name,
                           const std::vector<TransferSweep>& sweeps, double step) const;

  static int sampleCount(double voltage, double step);

private:
  std::string fill(const deck::DeckTemplate& deckTemplate, const std::string& name, const std::string& purpose,
                   const std::string& control) const;

  std::filesystem::path models_;
  std::string section_;
  double temperature_;
};

}  // namespace tavlo::margins
