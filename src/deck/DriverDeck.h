// ----------------------------------------------------------------------------
// DriverDeck.h
// Deck text for the FO4 driver shapes
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"

namespace tavlo::deck {

// One transient of the driver deck, launched by one edge at the chain's input
struct DriverTransient {
  bool inputRises = true;
  double inputSlew = 0;  // s, Liberty slew of the ramp at the chain's input
  double start = 0;      // s, start of that ramp
  double stop = 0;       // s
  double maxStep = 0;    // s
};

// A chain of kStages of the library's inverter with loaded side loads (LoadedChain), driven by a ramp. Per
// transient, point 4K echoes t1= to t7= (each stage output's 50% crossing, s) and w3=, w4=, w5= (the 20% to
// 80% time of stages 3, 4 and 5, s). With shapes, points 4K+1 to 4K+3 echo stage=, edge= and l0= to lN=: the
// time at which stages 3, 4 and 5 cross each level of DriverShape::levels(), s.
class DriverDeck {
public:
  static constexpr int kStages = 6;
  static constexpr int kPointsPerTransient = 4;
  static constexpr int kShapeStages[3] = {3, 4, 5};

  DriverDeck(std::string name, std::string inverter, std::vector<std::string> ports);

  std::string text(const DeckTemplate& deckTemplate, const CircuitSetting& circuit, const Thresholds& thresholds,
                   double voltage, const std::vector<DriverTransient>& transients, bool withShapes) const;

  // Whether stage K's output rises with the chain's input edge
  static bool stageRises(int stage, bool inputRises);

private:
  std::string controlBlock(const Thresholds& thresholds, double voltage, const std::vector<DriverTransient>& transients,
                           bool withShapes) const;

  std::string name_;
  std::string inverter_;
  std::vector<std::string> ports_;
};

}  // namespace tavlo::deck
