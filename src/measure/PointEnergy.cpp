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

}  // namespace

EnergyReadings readEnergy(const run::PointResult& result, double stop) {
  EnergyReadings readings;
  readings.inputHalfway = result.value("input_half");
  readings.charge = result.value("charge");
  readings.tailCharge = result.value("tail_charge");
  readings.startCurrent = result.value("start_current");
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
  double tailTime = deck::kSettleShare * window.stop;
  energy.tailExcess = -volts * readings.tailCharge + volts * readings.endCurrent * tailTime;
  energy.tailBound = std::max(kSettledShareOfInternal * std::fabs(energy.internal), kSettledFloor);
  energy.settled = std::fabs(energy.tailExcess) < energy.tailBound;
  return energy;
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
