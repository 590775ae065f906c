// ----------------------------------------------------------------------------
// MarginSolver.h
// Ideal-inverter width solve and noise-margin levels
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "margins/MarginTable.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::margins {

// A supply and temperature that could not be solved, with the reason
struct UnsolvedCorner {
  double temperature = 0;
  double voltage = 0;
  std::string reason;
};

struct MarginOutcome {
  MarginTable table;
  std::vector<UnsolvedCorner> unsolved;
  int decks = 0;
};

// The solve of section 6 of the method: per supply and temperature, a log scan of the pfet width, a
// bisection inside the narrowest bracket that straddles VDD / 2, then the transfer curve at that width.
// One deck per temperature and step, so the model library loads once per deck.
class MarginSolver {
public:
  MarginSolver(run::SpiceRunner& runner, std::filesystem::path templates, std::filesystem::path models,
               std::string section);

  MarginOutcome solve(const std::string& deckPrefix, const std::vector<double>& temperatures,
                      const std::vector<double>& voltages);

  // Scan and bisection settings
  static constexpr double kLeastWidth = 0.42;     // um, the kit's least pfet width
  static constexpr double kGreatestWidth = 1000;  // um, above which the model's switching voltage stops moving
  static constexpr int kWidthsPerDecade = 24;
  static constexpr int kHalvings = 10;
  static constexpr double kSweepStep = 0.001;     // V

private:
  run::SpiceRunner& runner_;
  std::filesystem::path templates_;
  std::filesystem::path models_;
  std::string section_;
};

}  // namespace tavlo::margins
