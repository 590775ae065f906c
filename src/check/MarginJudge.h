// ----------------------------------------------------------------------------
// MarginJudge.h
// Solver levels against the closed-form inverter
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "check/ClosedFormInverter.h"

namespace tavlo::margins {
struct MarginRow;
}

namespace tavlo::check {

// The rail that a level is measured from
enum class Rail { Ground, Supply };

struct MarginLevel {
  std::string name;        // VOL, VOH, VIL, VIH
  Rail rail = Rail::Ground;
  double voltage = 0;      // V, the supply
  double solver = 0;       // V, from tables/margins.csv
  double closedForm = 0;   // V

  // Distances of both values to the level's own rail; throws unless both are positive and finite
  double solverDistance() const;
  double closedFormDistance() const;

  // Solver distance over closed-form distance
  double ratio() const;
};

struct MarginVerdict {
  bool passed = false;
  std::optional<size_t> worst;  // index of the level with the largest |ln ratio|; empty when there is none
  double worstRatio = 0;
};

class MarginJudge {
public:
  // The ratio of each distance to its rail lies within [1/kBound, kBound]. The solver's levels in the sample run
  // at 0.40 and 0.625 V, 25 C, against this closed form with the measured slope factors, gave ratios from 0.929
  // to 1.055, the worst VDD - VIH at 0.40 V (0.1708 V against 0.1838 V). The bound leaves room for that and
  // still fails a factor of 2 and exchanged VOH and VOL.
  static constexpr double kBound = 1.25;

  // VOL, VOH, VIL and VIH of one solver row and the closed form at the same supply
  static std::vector<MarginLevel> levels(const margins::MarginRow& row, const InverterLevels& closedForm);

  static bool withinBound(double ratio);

  // Passes when there is at least one level and every ratio lies within the bound
  static MarginVerdict judge(const std::vector<MarginLevel>& levels);
};

}  // namespace tavlo::check
