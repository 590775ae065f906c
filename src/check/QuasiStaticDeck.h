// ----------------------------------------------------------------------------
// QuasiStaticDeck.h
// Deck text for a pin's small-signal capacitance sweep
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "deck/CapacitanceDeck.h"
#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"

namespace tavlo::check {

// The pin on a source stepped from 0 to the supply, the cell's other inputs on DC sources at their side levels,
// and its output driving CapacitanceDeck::kLoads inverters. Each point runs one ac analysis at kFrequency and
// echoes vpin= and capacitance= (Im of the current into the pin over 2 pi f, for an ac amplitude of 1 V).
//
// kSteps gives 5 mV steps at 1.80 V. The input capacitance of hd inv_1 there peaks over about 100 mV around
// its switching point, and half as many steps moved the integral by 2e-5. At kFrequency the sweep is
// quasi-static: 1 kHz and 1 MHz gave the same capacitances within 1e-5, while at 100 MHz, where the output
// node no longer follows its DC level, the integral of hd inv_1 was 3% lower.
class QuasiStaticDeck {
public:
  static constexpr int kSteps = 360;
  static constexpr int kPoints = kSteps + 1;
  static constexpr double kFrequency = 1e3;  // Hz

  // The circuit's driver fields name the inverter of the loads; its pin is the one swept. Throws unless
  // every other input has a level.
  QuasiStaticDeck(std::string name, deck::CapacitanceCircuit circuit, std::map<std::string, bool> sideLevels);

  std::string text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& setting, double voltage) const;

  // The pin's level at each point, 0 to the supply in kSteps equal steps
  static std::vector<double> voltages(double supply);

private:
  std::string inverterLine(const std::string& name, const std::string& input, const std::string& output) const;

  std::string name_;
  deck::CapacitanceCircuit circuit_;
  std::map<std::string, bool> sideLevels_;
};

}  // namespace tavlo::check
