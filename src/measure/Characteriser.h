// ----------------------------------------------------------------------------
// Characteriser.h
// NLDM tables from ngspice rounds
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "deck/StimulusPoint.h"
#include "measure/ArcFinder.h"
#include "measure/Corner.h"
#include "measure/GridPlanner.h"
#include "measure/SideStateChoice.h"
#include "measure/TableModel.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo::measure {

// The kit's 1.80 V grid and tables of one arc. The grid starts every table; the tables only place
// the transient windows and are never written.
struct KitArc {
  std::vector<double> slews;  // s
  std::vector<double> loads;  // F
  std::array<TableModel, kTableCount> tables;
};

struct CellSetup {
  std::string name;
  std::vector<std::string> ports;
  std::vector<std::string> inputs;
  std::string output;
  std::string function;
  std::filesystem::path netlist;
  std::vector<ArcSpec> arcs;
  std::vector<KitArc> kitArcs;  // one per arc
};

// Where a point's transient starts its input edge, ends, and its largest step
struct PointWindow {
  double start = 0;    // s
  double stop = 0;     // s
  double maxStep = 0;  // s
};

// A point's window from the kit's 1.80 V delay and transition tables of its arc and output edge, read at the slew
// divided by a scale and multiplied by it. The start and step take the corner's mean slew scale, the end the longer
// of the estimates at the mean scale and at the output edge's own scale, after an input edge of edgeDuration.
PointWindow placeWindow(const TableModel& delayTable, const TableModel& transitionTable, double slew, double load,
                        double slewScale, double edgeScale, double edgeDuration, double windowFactor);

struct CornerSetting {
  Corner corner;
  double slewScale = 1;
  double riseScale = 1;  // the pilot's rising output alone, which ends the windows of rising outputs
  double fallScale = 1;  // the same for falling outputs
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();  // every input edge of the corner
};

struct ArcResult {
  bool complete = false;
  std::string failure;
  std::vector<double> slews;
  std::vector<double> loads;
  std::array<std::vector<double>, kTableCount> tables;  // slews.size() rows of loads.size()
  int addedSlews = 0;
  int addedLoads = 0;
  double worstCentreRatio = 0;
  std::string worstCentre;
  bool capped = false;
};

struct CellResult {
  std::vector<ArcResult> arcs;  // one per arc of the setup
  bool complete() const;
  std::string failure() const;
};

struct RunCounts {
  int decks = 0;
  int cachedDecks = 0;
  int points = 0;
  int retriedPoints = 0;
  int failedPoints = 0;
  int rounds = 0;
};

class Characteriser {
public:
  // Deck names start with deckPrefix, which tells apart libraries that share a worker folder
  Characteriser(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
                deck::Thresholds thresholds, ErrorBound bound, int maxAddedPerAxis, std::string deckPrefix);

  // Results indexed by cell, then corner. Every corner shares the circuit's process and temperature.
  std::vector<std::vector<CellResult>> characterise(const std::vector<CellSetup>& cells,
                                                    const std::vector<CornerSetting>& corners);

  const RunCounts& counts() const { return counts_; }

private:
  struct SampleKey {
    size_t cell, arc, corner, state;
    bool outputRises;
    Location location;
    bool operator<(const SampleKey& other) const;
  };
  struct Request {
    SampleKey sample;
  };
  struct Track {
    size_t cell, arc, corner;
    GridPlanner planner;
  };

  void runRequests(const std::vector<Request>& requests, const std::string& stem, double windowFactor,
                   std::vector<Request>& failed);
  deck::StimulusPoint stimulus(const Request& request, double windowFactor) const;
  LookupResult lookup(size_t cell, size_t arc, size_t corner, const Location& location) const;

  run::SpiceRunner& runner_;
  deck::CircuitSetting circuit_;
  deck::Thresholds thresholds_;
  ErrorBound bound_;
  int maxAddedPerAxis_;
  std::string deckPrefix_;
  deck::DeckTemplate nldmTemplate_;
  const std::vector<CellSetup>* cells_ = nullptr;
  const std::vector<CornerSetting>* corners_ = nullptr;
  std::vector<Track> tracks_;
  std::map<SampleKey, std::optional<Sample>> samples_;
  RunCounts counts_;
};

}  // namespace tavlo::measure
