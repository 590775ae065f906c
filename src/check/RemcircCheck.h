// ----------------------------------------------------------------------------
// RemcircCheck.h
// Chain samples with and without remcirc
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "run/ResultParser.h"

namespace tavlo::check {

// One echoed figure of one sample in the two decks, compared as text
struct RemcircComparison {
  int point = 0;
  std::string sample;
  std::string quantity;  // rise_delay or fall_delay
  std::string with;
  std::string without;
  bool passed = false;
};

// Without remcirc ngspice keeps every earlier sample's circuit. Dropping it must change no draw, so the
// two decks must echo the same text for every delay.
class RemcircCheck {
public:
  static constexpr int kSamples = 5;

  // The deck's text without its remcirc lines; throws when it has none
  static std::string withoutRemcirc(const std::string& deckText);

  // Point by point over points 0..points-1. A failed or missing point, or a point whose sample or seed
  // differs between the decks, throws.
  static std::vector<RemcircComparison> compare(const run::DeckResult& with, const run::DeckResult& without,
                                                int points);
};

}  // namespace tavlo::check
