// ----------------------------------------------------------------------------
// CapacitancePlan.h
// Window, step and levels of a capacitance point
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/CapacitanceDeck.h"
#include "measure/ArcFinder.h"

namespace tavlo::measure {

// The corner's FO4 slews, in Liberty terms: the edges of inv_1 inside its FO4 chain at near-threshold
// corners, the slew pilot's at corners that keep the kit's ramp
struct Fo4Slews {
  double rise = 0;  // s
  double fall = 0;  // s
  double of(bool rising) const { return rising ? rise : fall; }
};

// Side levels that make the pin's arc sensitive: the first sensitising state of the pin's first arc.
// Throws when no arc of the pin has one.
std::map<std::string, bool> capacitanceSideLevels(const std::vector<ArcSpec>& arcs, const std::string& pin);

// One transient of a pin edge. The driver's input edge is the other direction at that direction's FO4
// slew; the pin's own edge is expected near the FO4 slew of its direction. The window holds the whole input
// edge and ten of the pin's 20% to 80% times after it, times windowFactor, and the step is a fiftieth of the
// faster of the two 20% to 80% times.
deck::CapacitancePoint planCapacitancePoint(double voltage, bool pinRises, const Fo4Slews& slews,
                                            std::map<std::string, bool> sideLevels,
                                            const deck::DriverWaveform& waveform, const deck::Thresholds& thresholds,
                                            double windowFactor);

// The pin's level at the end of the window must lie this close to its rail, as a share of the supply
constexpr double kSettledShare = 0.01;

// Whether a measured final level has settled on the rail of the pin's edge
bool settledOnRail(double finalLevel, double voltage, bool pinRises);

}  // namespace tavlo::measure
