// ----------------------------------------------------------------------------
// LoadedChainDeck.h
// ngspice deck of the chain check's loaded chain
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// One transient, launched by one edge of the driver waveform at node n0
struct ChainTransient {
  bool inputRises = true;
  double slew = 0;     // s, the edge's Liberty slew
  double start = 0;    // s, start of the input edge
  double stop = 0;     // s
  double maxStep = 0;  // s
};

// deck::LoadedChain of the library's inverter from n0 to nN. Point K is transient K; it echoes edge=, delay=
// (n0 at its input threshold to nN at its output threshold, s) and transition= (nN between its slew
// thresholds, s). Only v(n0) and v(nN) are saved.
class LoadedChainDeck {
public:
  LoadedChainDeck(std::string name, std::string inverter, std::vector<std::string> ports, int stages);

  std::string text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                   const deck::Thresholds& thresholds, double voltage, const deck::DriverWaveform& waveform,
                   const std::vector<ChainTransient>& transients) const;

  // Whether nN rises with the input edge
  bool outputRises(bool inputRises) const;

private:
  std::string controlBlock(const deck::Thresholds& thresholds, double voltage, const deck::DriverWaveform& waveform,
                           const std::vector<ChainTransient>& transients) const;

  std::string name_;
  std::string inverter_;
  std::vector<std::string> ports_;
  int stages_;
};

}  // namespace tavlo::check
