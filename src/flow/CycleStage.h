// ----------------------------------------------------------------------------
// CycleStage.h
// tavlo cycle: Monte Carlo chain pass and cycle time
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "deck/NldmDeck.h"
#include "flow/NominalChain.h"
#include "flow/RunConfig.h"
#include "variation/ChainDeck.h"
#include "variation/CycleTime.h"
#include "variation/DeviceSpread.h"
#include "variation/SamplePlan.h"
#include "variation/VariationModels.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

// One library's chain under variation: its inverter, the variation circuit and one point per supply of
// [montecarlo]. Each point's ramp, window and step come from the nominal chain's own transitions at that
// supply, and its levels from the ideal inverter's VOL and VOH.
struct ChainPlan {
  std::string library;                      // label
  std::string inverter;                     // sky130_fd_sc_hd__inv_1
  std::vector<std::string> ports;
  deck::CircuitSetting circuit;             // the run's model library, section tt_mc
  deck::CircuitSetting nominalCircuit;      // the run's model library, section tt
  std::map<variation::Variation, std::string> sections;  // of the run's model library
  std::vector<std::string> corners;         // one per point
  std::vector<variation::ChainPoint> points;
  std::vector<ChainResult> nominal;         // the chain without variation, one per point

  variation::ChainDeck deck(const std::string& name) const;
};

// Plans the chain of every library of [montecarlo] on the run's model library. Runs the nominal
// pilots and chains, which the cache keeps. Throws without [montecarlo] or a margins row of its supplies.
std::vector<ChainPlan> planChains(const std::filesystem::path& root, const RunConfig& config,
                                  run::SpiceRunner& runner);

// Sample results are deck results: a deck that fails or a point that never crosses after the window
// extensions throws, and no sample is left out
struct ChainSampleResult {
  int sample = 0;
  int seed = 0;
  double riseDelay = 0;  // s
  double fallDelay = 0;  // s
  int extensions = 0;
  double probeCurrent = 0;      // A, of the probe device
  double delay() const;  // the larger of the two
};

struct CycleSupply {
  std::string corner;
  double voltage = 0;
  double nominalDelay = 0;                 // s, the chain without variation
  std::vector<ChainSampleResult> samples;  // in sample order
  variation::CycleTime cycle;
};

struct LibraryCycle {
  std::string library;
  std::vector<CycleSupply> supplies;
  std::filesystem::path table;
};

struct CycleOutcome {
  std::vector<LibraryCycle> libraries;
  std::vector<variation::SpreadRow> devices;  // on-current spread per device and variation
  double deviceSupply = 0;                    // V, that of the spread decks
  int samplesPerDeck = 0;                     // the most in one chain deck
  int chainDecks = 0;                         // first decks, one per batch of samples and library
  int retryDecks = 0;                         // decks of points with longer windows
  int cachedDecks = 0;
  double simulatedSeconds = 0;                // wall time of the simulated first decks
  int simulatedSamples = 0;                   // samples in those decks
  long peakMemoryKilobytes = 0;               // largest of one chain deck
};

// Runs the chain pass of every library of [montecarlo] and the device spread at its lowest supply, and
// writes tables/cycle_LIBRARY.csv and tables/device_spread.csv
CycleOutcome runCycleStage(const std::filesystem::path& root, const RunConfig& config, run::SpiceRunner& runner);

// tables/cycle_LIBRARY.csv of a run
std::filesystem::path cycleTablePath(const std::filesystem::path& root, const RunConfig& config,
                                     const std::string& library);

// Report section NUMBER: cycle time per supply and library, deck figures and the device spread
std::string cycleReportSection(const CycleOutcome& outcome, const RunConfig& config, int number);

}  // namespace tavlo
