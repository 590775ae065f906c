// ----------------------------------------------------------------------------
// PointEnergy.cpp
// Internal energy of one NLDM point from its echoes
// ----------------------------------------------------------------------------
#include "measure/PointEnergy.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "deck/StimulusPoint.h"
#include "run/ResultParser.h"

namespace tavlo::measure {

namespace {

constexpr double kSettledShareOfInternal = 1e-3;
constexpr double kSettledFloor = 1e-19;  // J
constexpr double kDriftShareOfInternal = 5e-3;
constexpr double kDriftFloor = 2e-19;  // J

// Static and steady tests of a window that ends at stop. A current falling as k / t loses V k of energy per
// e-fold of window length, and its late and end currents differ by k (1 / late - 1 / stop).
void judgeEnd(PointEnergy& energy, double volts, double stop, double tailCharge, double lateCurrent,
              double endCurrent) {
  double tailTime = deck::kSettleShare * stop;
  energy.tailExcess = -volts * tailCharge + volts * endCurrent * tailTime;
  energy.tailBound = std::max(kSettledShareOfInternal * std::fabs(energy.internal), kSettledFloor);
  energy.settled = std::fabs(energy.tailExcess) < energy.tailBound;
  double late = deck::kLateShare * stop;
  energy.drift = volts * std::fabs(lateCurrent - endCurrent) / (1 / late - 1 / stop);
  energy.driftBound = std::max(kDriftShareOfInternal * std::fabs(energy.internal), kDriftFloor);
  energy.steady = energy.drift < energy.driftBound;
}

}  // namespace

EnergyReadings readEnergy(const run::PointResult& result, double stop) {
  EnergyReadings readings;
  readings.inputHalfway = result.value("input_half");
  readings.charge = result.value("charge");
  readings.tailCharge = result.value("tail_charge");
  readings.startCurrent = result.value("start_current");
  readings.lateCurrent = result.value("late_current");
  readings.endCurrent = result.value("end_current");
  if (!(readings.inputHalfway > 0) || !(readings.inputHalfway < stop))
    throw Error("point " + std::to_string(result.point) + " gives its input's 50% point outside the window");
  return readings;
}

PointEnergy computeEnergy(const EnergyReadings& readings, const EnergyWindow& window) {
  if (!(window.voltage > 0) || !(window.load >= 0) || !(window.stop > readings.inputHalfway) ||
      !(readings.inputHalfway > 0))
    throw Error("an energy window needs a positive supply, a load, and its 50% point inside it");
  double volts = window.voltage;

  // Delivered current is the negative of ngspice's source current
  PointEnergy energy;
  energy.supply = -volts * readings.charge;
  energy.leakage = volts * (-readings.startCurrent * readings.inputHalfway -
                            readings.endCurrent * (window.stop - readings.inputHalfway));
  energy.loadEnergy = window.outputRises ? window.load * volts * volts : 0;
  energy.internal = energy.supply - energy.leakage - energy.loadEnergy;

  // Static again at the end
  judgeEnd(energy, volts, window.stop, readings.tailCharge, readings.lateCurrent, readings.endCurrent);
  return energy;
}

TailReadings readTail(const run::PointResult& result) {
  TailReadings tail;
  tail.charge = result.value("rest_charge");
  tail.tailCharge = result.value("tail_charge");
  tail.lateCurrent = result.value("late_current");
  tail.endCurrent = result.value("end_current");
  return tail;
}

PointEnergy computeEnergy(const EnergyReadings& readings, const EnergyWindow& window, const TailReadings& tail,
                          double tailStop) {
  if (!(tailStop > window.stop))
    throw Error("a tail run must end after the window that it continues");
  EnergyWindow longer = window;
  longer.stop = tailStop;
  EnergyReadings joined = readings;
  joined.charge = readings.charge + tail.charge;
  joined.tailCharge = tail.tailCharge;
  joined.lateCurrent = tail.lateCurrent;
  joined.endCurrent = tail.endCurrent;
  return computeEnergy(joined, longer);
}

StateEnergies combineStates(const std::vector<double>& energies) {
  if (energies.empty())
    throw Error("no state to take energy from");
  StateEnergies combined;
  double sum = 0;
  for (double energy : energies)
    sum += energy;
  combined.mean = sum / double(energies.size());
  combined.largest = *std::max_element(energies.begin(), energies.end());
  combined.smallest = *std::min_element(energies.begin(), energies.end());
  return combined;
}

}  // namespace tavlo::measure
