// ----------------------------------------------------------------------------
// PathDeck.h
// ngspice deck of one timed path
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/StructuralDesign.h"
#include "check/TimedPath.h"
#include "deck/DeckTemplate.h"
#include "deck/DriverWaveform.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// A cell's netlist as the deck includes it, and its subcircuit's ports in order
struct CellNetlist {
  std::filesystem::path include;
  std::vector<std::string> ports;
};

struct PathCircuit {
  std::filesystem::path models;  // a model library, the run's or the kit's combined one
  std::string section;           // tt
  double temperature = 25;       // C
  double voltage = 0;            // V
};

// One transient per input edge, both with the same window
struct PathStimulus {
  double slew = 0;     // input slew between the slew thresholds, as the Liberty index gives it, s
  double load = 0;     // F
  double start = 0;    // start of the input edge, s
  double stop = 0;     // end of the transient, s
  double maxStep = 0;  // s
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();  // the corner's input edge
};

// Every instance of the design becomes one subcircuit call: signal pins on their nets in lower case, tied
// pins and the supply and well ports on the rails. Point 0 is the rising input and point 1 the falling one,
// each the stimulus waveform's edge of that direction at the stimulus slew; each echoes delay=, from the input
// threshold of the input edge to the output threshold of the output edge.
class PathDeck {
public:
  PathDeck(std::string name, const StructuralDesign& design, const TimedPath& path,
           std::map<std::string, CellNetlist> netlists);

  std::string text(const deck::DeckTemplate& deckTemplate, const PathCircuit& circuit,
                   const deck::Thresholds& thresholds, const PathStimulus& stimulus) const;

  static constexpr int kPoints = 2;

private:
  std::string instanceLine(const CellInstance& instance) const;
  std::string controlBlock(const PathCircuit& circuit, const deck::Thresholds& thresholds,
                           const PathStimulus& stimulus) const;

  std::string name_;
  StructuralDesign design_;
  TimedPath path_;
  std::map<std::string, CellNetlist> netlists_;
};

}  // namespace tavlo::check
