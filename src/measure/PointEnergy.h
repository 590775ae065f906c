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
  double endCurrent = 0;    // A, at the window's end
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
};

// Reads the five energy fields of a result line. Throws tavlo::Error when a field is missing, empty or not a
// number, or when the 50% point lies outside the window.
EnergyReadings readEnergy(const run::PointResult& result, double stop);

PointEnergy computeEnergy(const EnergyReadings& readings, const EnergyWindow& window);

// Energies of one point over its side states, or of one edge of an input pin over its held states
struct StateEnergies {
  double mean = 0;
  double largest = 0;
  double smallest = 0;
};

// Throws tavlo::Error when there is no state
StateEnergies combineStates(const std::vector<double>& energies);

}  // namespace tavlo::measure
