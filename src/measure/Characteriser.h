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
#include "measure/HeldState.h"
#include "measure/PointEnergy.h"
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

// How far an arc's side states differ in internal energy over its final grid and both output edges
struct EnergySpread {
  size_t states = 0;
  double ratio = 1;             // largest over smallest, over the points where every state's energy is positive
  bool ratioEverywhere = true;  // false when some point had a state at or below zero, which no ratio covers
  double difference = 0;        // J, largest minus smallest
  std::string where;            // the point of the largest difference
};

struct ArcResult {
  bool complete = false;
  std::string failure;
  std::vector<double> slews;
  std::vector<double> loads;
  std::array<std::vector<double>, kTableCount> tables;  // slews.size() rows of loads.size()
  std::array<std::vector<double>, 2> power;  // rise_power and fall_power, J, the mean over the side states
  EnergySpread spread;
  std::string powerMiss;  // where a cell centre's energy missed the tables' interpolation; empty when none did
  int addedSlews = 0;
  int addedLoads = 0;
  double worstCentreRatio = 0;
  std::string worstCentre;
  bool capped = false;
};

// Internal energy of one related pin for the output pin's internal_power group
struct RelatedPinPower {
  std::vector<double> slews;                 // s
  std::vector<double> loads;                 // F
  std::array<std::vector<double>, 2> power;  // rise_power and fall_power, J
  bool interpolated = false;                 // an arc on another grid entered through bilinear lookup
};

// The arcs of one related pin, each complete, as one table on the first arc's grid: the mean over all their
// side states, each arc weighing by its number of states. A pin with two senses has one arc per sense. Throws
// when no arc is given or one is not complete.
RelatedPinPower combineRelatedArcs(const std::vector<const ArcResult*>& arcs);

// Internal energy of one input pin over the corner's slew axis, the mean over the states that hold the output
struct InputPower {
  std::string pin;
  size_t heldStates = 0;  // none: no state holds the output, and the pin has no table
  bool complete = false;
  std::string failure;
  std::vector<double> slews;                 // s
  std::array<std::vector<double>, 2> power;  // J, for a rising and a falling input
  std::string powerMiss;                     // as ArcResult's, at the centres of the slew intervals
};

// The characteriser's own judgement of its power tables: a cell centre's energy, simulated, against the table's
// interpolation there, within half the energy check's bound (1.5% or 0.01 fJ, whichever is larger), as the grid
// rule of the timing tables takes half of its bound. An arc or pin that misses has its power left out.
struct PowerMiss {
  double interpolated = 0;  // J
  double direct = 0;        // J
  bool missed() const;
};
constexpr double kPowerShare = 0.015;
constexpr double kPowerFloor = 0.01e-15;  // J

struct CellResult {
  std::vector<ArcResult> arcs;          // one per arc of the setup
  std::vector<InputPower> inputPowers;  // one per input of the setup
  bool complete() const;
  std::string failure() const;
};

struct RunCounts {
  int decks = 0;
  int cachedDecks = 0;
  int points = 0;
  int retriedPoints = 0;
  int unsettledPoints = 0;  // runs of a point whose supply current was not static at the end, retries included
  int failedPoints = 0;
  int heldPoints = 0;       // transients of input pins whose output is held, within points
  int tailRuns = 0;         // runs that continued a point's energy window, each longer than the last
  int tailPoints = 0;       // points whose supply current still fell at their window's end
  int unsteadyPoints = 0;   // points whose current still fell at the longest tail run, left without energy
  int rounds = 0;
};

class Characteriser {
public:
  // Deck names start with deckPrefix, which tells apart libraries that share a worker folder
  Characteriser(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
                deck::Thresholds thresholds, ErrorBound bound, int maxAddedPerAxis, std::string deckPrefix);

  // Results indexed by cell, then corner. Every corner shares the circuit's process and temperature. A point
  // fails, and takes the retry, when its energy fields are missing or garbled or its supply current is not
  // static over the window's last share.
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
  // An input pin's energy point with the output held
  struct HeldKey {
    size_t cell, input, corner, state;
    bool inputRises;
    double slew;
    bool operator<(const HeldKey& other) const;
  };
  struct Request {
    SampleKey sample;
    bool held = false;  // held stands in for sample
    HeldKey heldKey{};
  };
  struct Track {
    size_t cell, arc, corner;
    GridPlanner planner;
  };
  // A point whose supply current still falls at its window's end, as the charge of a stack node creeping in
  // subthreshold does, and what its first window measured
  struct Tail {
    Request request;
    deck::StimulusPoint point;
    EnergyReadings readings;
    EnergyWindow window;
  };

  void runRequests(const std::vector<Request>& requests, const std::string& stem, double windowFactor,
                   std::vector<Request>& failed);
  void runTails(const std::string& stem);
  void storeEnergy(const Request& request, std::optional<double> energy);
  deck::StimulusPoint stimulus(const Request& request, double windowFactor) const;
  deck::StimulusPoint heldStimulus(const HeldKey& key, double windowFactor) const;
  LookupResult lookup(size_t cell, size_t arc, size_t corner, const Location& location) const;
  bool hasEnergy(size_t cell, size_t arc, size_t corner, const Location& location, bool outputRises) const;
  StateEnergies energyAt(size_t cell, size_t arc, size_t corner, const Location& location, bool outputRises) const;
  void measureInputPowers(std::vector<std::vector<CellResult>>& results);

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
  std::map<SampleKey, double> energies_;                         // J, internal energy of each known sample
  std::vector<std::vector<std::vector<HeldState>>> heldStates_;  // by cell and input
  std::map<HeldKey, std::optional<double>> heldEnergies_;        // J
  std::vector<Tail> tails_;                                      // waiting for their tail runs
  RunCounts counts_;
};

}  // namespace tavlo::measure
