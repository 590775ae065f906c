// ----------------------------------------------------------------------------
// PinCapacitanceMeter.h
// Input pin charge driven by the library's inverter
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "deck/CapacitanceDeck.h"
#include "deck/DeckTemplate.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"
#include "measure/CapacitancePlan.h"
#include "measure/Characteriser.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::measure {

// One pin at one corner. Half-swing values are the charge into the pin until it crosses 50% of the swing
// over half the swing; full-swing values the whole charge over the swing.
struct PinCharge {
  bool complete = false;
  std::string failure;
  double riseHalf = 0;   // F
  double fallHalf = 0;   // F
  double riseFull = 0;   // F
  double fallFull = 0;   // F
  double riseDelay = 0;  // s, the driver's 50% delay into the pin
  double fallDelay = 0;  // s
};

// A corner's supply, FO4 slews and driver waveform
struct CapacitanceCorner {
  std::string name;
  double voltage = 0;  // V
  Fo4Slews slews;
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();
};

// The library's inverter as driver and load
struct DriverCell {
  std::string name;
  std::vector<std::string> ports;
  std::filesystem::path netlist;  // as the decks include it
};

class PinCapacitanceMeter {
public:
  PinCapacitanceMeter(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
                      deck::Thresholds thresholds, DriverCell driver, std::string deckPrefix);

  // Results indexed by cell, then corner, then pin. Every corner shares the circuit's process and temperature.
  // A point that fails or whose pin has not settled on its rail runs once more with a window four times longer.
  std::vector<std::vector<std::map<std::string, PinCharge>>> measure(const std::vector<CellSetup>& cells,
                                                                     const std::vector<CapacitanceCorner>& corners);

  int decks() const { return decks_; }
  int points() const { return points_; }
  int retriedPoints() const { return retried_; }

private:
  struct Request {
    size_t cell;
    std::string pin;
    size_t corner;
    bool pinRises;
  };
  struct Measured {
    double half = 0;
    double full = 0;
    double delay = 0;
  };

  void runRequests(const std::vector<Request>& requests, const std::string& stem, double windowFactor,
                   std::map<size_t, Measured>& measured, std::vector<size_t>& failed,
                   const std::vector<size_t>& members);

  run::SpiceRunner& runner_;
  deck::CircuitSetting circuit_;
  deck::Thresholds thresholds_;
  DriverCell driver_;
  std::string deckPrefix_;
  deck::DeckTemplate template_;
  const std::vector<CellSetup>* cells_ = nullptr;
  const std::vector<CapacitanceCorner>* corners_ = nullptr;
  int decks_ = 0;
  int points_ = 0;
  int retried_ = 0;
};

}  // namespace tavlo::measure
