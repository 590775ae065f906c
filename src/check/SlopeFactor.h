// ----------------------------------------------------------------------------
// SlopeFactor.h
// Subthreshold slope factor of the kit's nfet
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "run/ResultParser.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::check {

struct SlopeCorner {
  std::filesystem::path models;  // the combined model library
  std::string section;           // tt
  double temperature = 25;       // C
  double voltage = 0;            // V, on the drain; the gate sits either side of half of it
};

// n = (VGS2 - VGS1) / (phi_t ln(I2 / I1)); throws unless both currents are positive and finite and
// the higher gate gives the higher current
double slopeFactor(double lowGate, double lowCurrent, double highGate, double highCurrent, double temperature);

// One sky130_fd_pr__nfet_01v8 with its drain at the supply and two operating points, the gate at
// VDD/2 - 25 mV and VDD/2 + 25 mV, each echoing gate= and current=
class SlopeFactorDeck {
public:
  static constexpr double kWidth = 0.65;       // um, the ideal inverter's nfet
  static constexpr double kLength = 0.15;      // um
  static constexpr double kGateStep = 0.025;   // V either side of VDD/2
  static constexpr double kGmin = 1e-15;
  static constexpr int kPoints = 2;

  explicit SlopeFactorDeck(std::string name);

  const std::string& name() const { return name_; }
  std::string text(const deck::DeckTemplate& deckTemplate, const SlopeCorner& corner) const;

  // n from the deck's output. A failed deck, a missing or failed point or a missing value throws.
  double slopeFactor(const run::DeckResult& result, double temperature) const;

private:
  std::string name_;
};

// n at each supply of one temperature, every deck in one run of the runner
std::map<double, double> measureSlopeFactors(run::SpiceRunner& runner, const deck::DeckTemplate& deckTemplate,
                                             const std::filesystem::path& models, const std::string& section,
                                             double temperature, const std::vector<double>& voltages);

}  // namespace tavlo::check
