// ----------------------------------------------------------------------------
// CapacitanceDeck.h
// Deck text for an input pin driven by inv_1
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"

namespace tavlo::deck {

// One transient: the pin's edge, driven by the library's inverter whose own input is the corner's driver
// waveform at the driver slew
struct CapacitancePoint {
  int id = 0;
  double voltage = 0;      // V
  bool pinRises = true;    // the driver's input edge is the other one
  double driverSlew = 0;   // s, Liberty slew of the driver's input edge
  std::map<std::string, bool> sideLevels;  // every other input of the cell
  double start = 0;        // start of the driver's input edge, s
  double stop = 0;         // end of the transient, s
  double maxStep = 0;      // s
  DriverWaveform waveform = DriverWaveform::ramp();
};

// A cell with its inverter as the driver of one pin
struct CapacitanceCircuit {
  std::string cell;
  std::vector<std::string> ports;   // the cell subcircuit's ports in order
  std::vector<std::string> inputs;
  std::string pin;                  // the pin under test
  std::string output;               // loaded by kLoads inverters
  std::filesystem::path netlist;    // the cell's netlist as the deck includes it
  std::string inverter;             // the library's inv_1, the driver and the loads
  std::vector<std::string> inverterPorts;
  std::filesystem::path inverterNetlist;
};

// Each point echoes delay= (the driver's input at its input threshold to the pin at its output threshold),
// charge_half= (the charge into the pin from the start of the edge until the pin crosses kChargeLevel of the
// swing), charge_full= (over the whole transient) and final= (the pin's voltage one step before the end, since
// a find at the last time point can fall past it by rounding). Charges are signed as they enter the pin.
class CapacitanceDeck {
public:
  static constexpr int kLoads = 4;
  static constexpr double kChargeLevel = 0.5;

  CapacitanceDeck(std::string name, CapacitanceCircuit circuit);

  // The pin itself, the cell's other inputs on sources and its output into kLoads inverters
  std::string pinText(const DeckTemplate& deckTemplate, const CircuitSetting& setting, const Thresholds& thresholds,
                      const std::vector<CapacitancePoint>& points) const;

  // A capacitor in the pin's place, one value per point (F)
  std::string substituteText(const DeckTemplate& deckTemplate, const CircuitSetting& setting,
                             const Thresholds& thresholds, const std::vector<CapacitancePoint>& points,
                             const std::vector<double>& capacitances) const;

private:
  std::string text(const DeckTemplate& deckTemplate, const CircuitSetting& setting, const std::string& load,
                   const std::string& control, bool withCell, double voltage) const;
  std::string controlBlock(const Thresholds& thresholds, const std::vector<CapacitancePoint>& points,
                           const std::vector<double>* capacitances) const;
  std::string inverterLine(const std::string& name, const std::string& input, const std::string& output) const;

  std::string name_;
  CapacitanceCircuit circuit_;
};

}  // namespace tavlo::deck
