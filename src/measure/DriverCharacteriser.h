// ----------------------------------------------------------------------------
// DriverCharacteriser.h
// FO4 driver shapes of a library per corner
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/DriverDeck.h"
#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"
#include "measure/DriverShapeTable.h"
#include "measure/SlewPilot.h"
#include "run/SpiceRunner.h"

namespace tavlo::measure {

struct DriverRequest {
  std::string corner;  // tt_025C_0v40
  double voltage = 0;  // V
  PilotSlews pilot;    // the slew pilot's at this supply, which place the first run's window
};

// Times at which one stage crossed every shape level, as the driver deck echoes them, counted from its 50%
// crossing in units of its own 20% to 80% time. Throws unless there is one time per level.
std::vector<double> normalizedCrossings(const std::vector<double>& crossings);

// The driver deck's largest step must not exceed this share of the fastest transition it measures
constexpr double kDriverStepsPerTransition = 400;

// Throws naming the corner unless step is at most transition / kDriverStepsPerTransition
void requireDriverStep(double step, double transition, const std::string& where);

// Runs the driver deck of every requested corner in two rounds. A first run with a window from the pilot's
// slews finds the chain's timing and transitions; where it misses a crossing it runs once more with a window
// four times longer. A second run measures the shapes with an input ramp slower than the chain's own edges,
// its step at most 1/400 of the fastest transition and its window past the last stage; a missed level there
// fails the corner.
class DriverCharacteriser {
public:
  DriverCharacteriser(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
                      deck::Thresholds thresholds, std::string inverter, std::vector<std::string> ports,
                      std::string deckPrefix);

  std::vector<DriverCorner> measure(const std::vector<DriverRequest>& requests);

  int decks() const { return decks_; }
  int retriedTransients() const { return retried_; }

private:
  struct Timing {
    std::vector<double> crossings;  // t1 to t7, s
    std::vector<double> transitions;  // w3, w4, w5, s
  };

  std::vector<run::DeckOutcome> runDecks(const std::vector<DriverRequest>& requests,
                                         const std::vector<std::vector<deck::DriverTransient>>& plans,
                                         const std::string& stem, bool withShapes);
  static Timing readTiming(const run::PointResult& point);

  run::SpiceRunner& runner_;
  deck::CircuitSetting circuit_;
  deck::Thresholds thresholds_;
  deck::DeckTemplate template_;
  std::string inverter_;
  std::vector<std::string> ports_;
  std::string deckPrefix_;
  int decks_ = 0;
  int retried_ = 0;
};

}  // namespace tavlo::measure
