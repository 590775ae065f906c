// ----------------------------------------------------------------------------
// PointEnergy.h
// Internal energy of one NLDM point from its echoes
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::run {
struct PointResult;
}

namespace tavlo::measure {

// What one point echoes about its supply, as ngspice gives it: i(vvpwr) flows into the source's positive
// node, so it is negative while the supply delivers
struct EnergyReadings {
  double inputHalfway = 0;  // s, the input's 50% crossing
  double charge = 0;        // C, i(vvpwr) integrated over the whole window
  double tailCharge = 0;    // C, the same over the window's last kSettleShare
  double startCurrent = 0;  // A, before the input edge
  double lateCurrent = 0;   // A, at kLateShare of the window
  double endCurrent = 0;    // A, at the window's end
};

// A longer run of the same point that continues its window: the charge from the first window's end to its
// own end, and its own late and end currents and last-share charge
struct TailReadings {
  double charge = 0;       // C
  double tailCharge = 0;   // C
  double lateCurrent = 0;  // A
  double endCurrent = 0;   // A
};

// The point's stimulus, as far as its energy needs it
struct EnergyWindow {
  double voltage = 0;       // V
  double load = 0;          // F, the load capacitor
  bool outputRises = false; // the load is charged from the supply
  double stop = 0;          // s, end of the window, which starts at 0
};

struct PointEnergy {
  double supply = 0;      // J, delivered by the supply over the window
  double leakage = 0;     // J, start current until the 50% point, end current after it
  double loadEnergy = 0;  // J, C VDD^2 on a rising output, else 0
  double internal = 0;    // J, supply less leakage less load energy
  double tailExcess = 0;  // J, the last share's energy less the end current's leakage over it
  double tailBound = 0;   // J, the larger of 0.1% of the internal energy and 1e-19 J
  bool settled = false;   // the tail excess lies below its bound
  double drift = 0;       // J, energy per e-fold of window length of a tail falling as 1/t
  double driftBound = 0;  // J, the larger of 0.5% of the internal energy and 2e-19 J
  bool steady = false;    // the drift lies below its bound, so a longer window adds no more than a few bounds
};

// Reads the five energy fields of a result line. Throws tavlo::Error when a field is missing, empty or not a
// number, or when the 50% point lies outside the window.
EnergyReadings readEnergy(const run::PointResult& result, double stop);

PointEnergy computeEnergy(const EnergyReadings& readings, const EnergyWindow& window);

// Reads the four fields of a tail run. Throws tavlo::Error when one is missing, empty or not a number.
TailReadings readTail(const run::PointResult& result);

// The first window's energy continued to tailStop by a tail run, with the leakage after the 50% point taken at
// the tail run's end. Its settled and steady tests judge the tail run's end.
PointEnergy computeEnergy(const EnergyReadings& readings, const EnergyWindow& window, const TailReadings& tail,
                          double tailStop);

// Energies of one point over its side states, or of one edge of an input pin over its held states
struct StateEnergies {
  double mean = 0;
  double largest = 0;
  double smallest = 0;
};

// Throws tavlo::Error when there is no state
StateEnergies combineStates(const std::vector<double>& energies);

}  // namespace tavlo::measure
