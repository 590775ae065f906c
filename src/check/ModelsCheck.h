// ----------------------------------------------------------------------------
// ModelsCheck.h
// Echoed results with the kit's and the run's models
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "run/ResultParser.h"

namespace tavlo::check {

// One deck run twice, once on the kit's combined library and once on the run's model library
struct ModelsComparison {
  std::string deck;     // what the deck measures, such as sky130_fd_sc_hd__inv_1 at tt_025C_0v40
  int point = 0;
  std::string field;    // delay, transition, rise_delay, ...
  std::string kitText;  // as echoed
  std::string runText;
  bool identical() const { return kitText == runText; }
};

class ModelsCheck {
public:
  // Every field of every point of both results, by name. Throws when a deck failed, a point failed or is
  // missing on either side, or the two points do not echo the same fields. The deck= field names the deck
  // itself and is not compared.
  static std::vector<ModelsComparison> compare(const std::string& deck, const run::DeckResult& kit,
                                               const run::DeckResult& run, int points);

  // Passes when there is at least one comparison and every one is identical as text
  static bool judge(const std::vector<ModelsComparison>& comparisons);
};

}  // namespace tavlo::check
