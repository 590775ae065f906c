// ----------------------------------------------------------------------------
// CapacitancePlan.cpp
// Window, step and levels of a capacitance point
// ----------------------------------------------------------------------------
#include "measure/CapacitancePlan.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::measure {

namespace {

constexpr double kStepsPerTransition = 50;
constexpr double kSettlingTransitions = 10;

}  // namespace

std::map<std::string, bool> capacitanceSideLevels(const std::vector<ArcSpec>& arcs, const std::string& pin) {
  for (const auto& arc : arcs)
    if (arc.relatedPin == pin && !arc.sideStates.empty())
      return arc.sideStates.front().levels;
  throw Error("input " + pin + " switches no output, so it has no sensitising state for its capacitance");
}

deck::CapacitancePoint planCapacitancePoint(double voltage, bool pinRises, const Fo4Slews& slews,
                                            std::map<std::string, bool> sideLevels,
                                            const deck::DriverWaveform& waveform, const deck::Thresholds& thresholds,
                                            double windowFactor) {
  if (!(voltage > 0) || !(slews.rise > 0) || !(slews.fall > 0) || !(windowFactor >= 1))
    throw Error("a capacitance point needs a supply, both FO4 slews and a window factor of 1 or more");
  deck::CapacitancePoint point;
  point.voltage = voltage;
  point.pinRises = pinRises;
  point.driverSlew = slews.of(!pinRises);
  point.sideLevels = std::move(sideLevels);
  point.waveform = waveform;

  // Window and step from the two edges
  auto edge = waveform.edge(point.driverSlew, thresholds, !pinRises);
  double pinWidth = slews.of(pinRises) * thresholds.slewDerate;
  double driverWidth = point.driverSlew * thresholds.slewDerate;
  point.start = 0.05 * edge.duration;
  point.stop = point.start + windowFactor * (edge.duration + kSettlingTransitions * pinWidth);
  point.maxStep = std::min(pinWidth, driverWidth) / kStepsPerTransition;
  return point;
}

bool settledOnRail(double finalLevel, double voltage, bool pinRises) {
  double rail = pinRises ? voltage : 0;
  return std::isfinite(finalLevel) && std::fabs(finalLevel - rail) <= kSettledShare * voltage;
}

}  // namespace tavlo::measure
