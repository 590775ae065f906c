// ----------------------------------------------------------------------------
// ReplayCheckRun.cpp
// tavlo replay: deck-per-sample runs and the replay check
// ----------------------------------------------------------------------------
#include "tavlo/ReplayCheckRun.h"

#include <iostream>
#include <string>

#include "check/ReplayCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextTools.h"
#include "flow/FailurePass.h"
#include "flow/MarginStage.h"
#include "flow/ReplayStage.h"
#include "flow/RunModelLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CheckText.h"

namespace tavlo {

namespace fs = std::filesystem;

int runReplayCheck(const fs::path& root, const RunConfig& config, int workers) {
  const fs::path runFolder = root / "build" / config.name;
  const fs::path csvFile = runFolder / "checks" / "replay.csv";
  bool judgedPass = true;
  bool couldNotRun = false;
  try {
    fs::remove(csvFile);
    if (!config.monteCarlo)
      throw Error(config.name + ": no [montecarlo], so there is no failure pass to replay");
    writeRunModels(root, config);
    run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", workers);
    auto outcome = runReplay(root, config, runner);
    std::cout << "replayed samples 0 to " << outcome.replayed - 1 << ", " << outcome.replayed << " of "
              << outcome.samples << " per library, one deck and one ngspice process each: " << outcome.decks
              << " decks, " << outcome.cachedDecks << " from the cache\n";
    if (outcome.decks > outcome.cachedDecks)
      std::cout << "replay wall time per simulated deck "
                << formatted(outcome.simulatedSeconds / (outcome.decks - outcome.cachedDecks), "%.2f") << " s\n";

    // Each library against its looped files
    CheckCsv csv({"library", "replayed_samples", "looped_samples", "verdicts", "differing", "phases",
                  "worst_margin_difference_v", "misses", "verdict"});
    auto margins = marginTablePath(root, config);
    for (const auto& library : outcome.libraries) {
      try {
        auto comparison = check::ReplayCheck::compare(
            check::ReplayCheck::readVerdicts(loopedSamplesPath(root, config, library)),
            check::ReplayCheck::readVerdicts(replayedSamplesPath(root, config, library)),
            check::ReplayCheck::readPhases(loopedPhasesPath(root, config, library)),
            check::ReplayCheck::readPhases(replayedPhasesPath(root, config, library)), margins);
        csv.addRow({library, std::to_string(comparison.samples), std::to_string(outcome.samples),
                    std::to_string(comparison.verdicts), std::to_string(comparison.differing),
                    std::to_string(comparison.phases), CheckCsv::number(comparison.worstMargin),
                    std::to_string(comparison.misses.size()), comparison.passed() ? "pass" : "fail"});
        for (const auto& miss : comparison.misses)
          std::cout << "  miss: " << library << ": " << miss.what << "\n";
        std::cout << (comparison.passed() ? "PASS " : "FAIL ") << library << ": " << comparison.samples << " of "
                  << outcome.samples << " samples replayed, " << comparison.verdicts << " verdicts of which "
                  << comparison.differing << " differ, " << comparison.phases << " phases recounted, largest margin "
                  << "difference " << formatted(1e3 * comparison.worstMargin, "%.4f") << " mV against "
                  << formatted(1e3 * check::ReplayCheck::kMarginBound, "%.1f") << " mV\n";
        judgedPass = judgedPass && comparison.passed();
      } catch (const std::exception& error) {
        couldNotRun = true;
        std::cout << "FAIL " << library << ": " << error.what() << "\n";
      }
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    std::cout << "FAIL " << error.what() << "\n";
    couldNotRun = true;
  }
  return finishCheck("replay", judgedPass, couldNotRun);
}

}  // namespace tavlo
