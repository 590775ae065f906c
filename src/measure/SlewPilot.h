// ----------------------------------------------------------------------------
// SlewPilot.h
// Inverter fanout-of-four slew per supply
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::measure {

struct PilotSlews {
  double rise = 0;  // s
  double fall = 0;  // s
  double mean() const { return (rise + fall) / 2; }
};

// One window of the pilot's ladder and what it measured
struct PilotRung {
  double window = 0;     // s
  bool measured = false;
  double slew = 0;       // s, when measured
};

// Slew of the shortest window that resolves the edge: one whose edge spans a hundredth of it or more.
// Empty when no window does.
std::optional<double> findResolvedSlew(const std::vector<PilotRung>& rungs);

// Runs the library's inverter into four copies of itself at each supply. No estimate of the time
// scale exists yet, so each supply runs a ladder of windows, and the shortest window that resolves
// the output edge gives the figure.
class SlewPilot {
public:
  SlewPilot(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
            deck::Thresholds thresholds);

  std::map<double, PilotSlews> measure(const std::string& deckName, const std::string& cell,
                                       const std::vector<std::string>& ports, const std::vector<double>& voltages,
                                       double inputSlew);

  // Ratio of each supply's mean slew to the reference supply's
  static std::map<double, double> scales(const std::map<double, PilotSlews>& slews, double referenceVoltage);

  // Ratio of each supply's slew of one output edge to the reference supply's
  static std::map<double, double> edgeScales(const std::map<double, PilotSlews>& slews, double referenceVoltage,
                                             bool outputRises);

private:
  run::SpiceRunner& runner_;
  std::filesystem::path templates_;
  deck::CircuitSetting circuit_;
  deck::Thresholds thresholds_;
};

}  // namespace tavlo::measure
