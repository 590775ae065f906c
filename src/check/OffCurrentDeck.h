// ----------------------------------------------------------------------------
// OffCurrentDeck.h
// Off-currents of an inverter's two devices, each alone
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "netlist/SpiceLibrary.h"

namespace tavlo::run {
struct PointResult;
}

namespace tavlo::check {

// The off-currents of one input level each, in A
struct OffCurrents {
  double nfet = 0;  // with the input low: the current into the nfet's output terminal
  double pfet = 0;  // with the input high: the current into the pfet's supply and well terminals
};

// The nfet and the pfet card of a cut inverter netlist, each alone at the bias it sees in the cell when it is
// off, from off_current.sp. The nfet has its output terminal at the supply and its gate, source and body at
// 0; the pfet has its output terminal at 0 and its gate, source and body at the supply. Each draws its current
// through a zero-volt source from the supply, at the terminals that carry the cell's VPWR current in that
// state. One operating point, point 0, echoes nfet= and pfet=.
class OffCurrentDeck {
public:
  static constexpr int kPoints = 1;

  // Throws unless the subcircuit holds one nfet and one pfet card and nothing else, each of four terminals on
  // the input, the output and the rails
  OffCurrentDeck(std::string name, const netlist::Subcircuit& inverter, const std::string& input,
                 const std::string& output);

  std::string text(const deck::DeckTemplate& deviceTemplate, const deck::CircuitSetting& circuit, double voltage,
                   double gmin) const;

  // Both currents of point 0; throws when one is missing, not a number or not positive
  static OffCurrents read(const run::PointResult& result);

private:
  std::string name_;
  std::string nfetCard_;
  std::string pfetCard_;
};

}  // namespace tavlo::check
