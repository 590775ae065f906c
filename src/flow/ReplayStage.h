// ----------------------------------------------------------------------------
// ReplayStage.h
// Deck-per-sample replay of the failure pass
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "flow/RunConfig.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

struct ReplayOutcome {
  int replayed = 0;  // samples per library, 0 to replayed - 1
  int samples = 0;   // of the looped run
  std::vector<std::string> libraries;
  int decks = 0;
  int cachedDecks = 0;
  double simulatedSeconds = 0;  // wall time of the simulated decks
};

// One deck per library and sample of the [montecarlo] replay count, each a fresh ngspice process that
// starts with the looped deck's netlist, `setseed S+k` and `mc_source`. Writes replay/samples_LIBRARY.csv
// and replay/phases_LIBRARY.csv with the replay's raw levels.
ReplayOutcome runReplay(const std::filesystem::path& root, const RunConfig& config, run::SpiceRunner& runner);

// The looped and replayed files of one library
std::filesystem::path loopedSamplesPath(const std::filesystem::path& root, const RunConfig& config,
                                        const std::string& library);
std::filesystem::path loopedPhasesPath(const std::filesystem::path& root, const RunConfig& config,
                                       const std::string& library);
std::filesystem::path replayedSamplesPath(const std::filesystem::path& root, const RunConfig& config,
                                          const std::string& library);
std::filesystem::path replayedPhasesPath(const std::filesystem::path& root, const RunConfig& config,
                                         const std::string& library);

}  // namespace tavlo
