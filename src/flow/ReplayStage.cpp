// ----------------------------------------------------------------------------
// ReplayStage.cpp
// Deck-per-sample replay of the failure pass
// ----------------------------------------------------------------------------
#include "flow/ReplayStage.h"

#include "common/Error.h"
#include "deck/DeckTemplate.h"
#include "flow/FailurePass.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace fs = std::filesystem;

fs::path loopedSamplesPath(const fs::path& root, const RunConfig& config, const std::string& library) {
  return root / "build" / config.name / "failures" / ("samples_" + library + ".csv");
}

fs::path loopedPhasesPath(const fs::path& root, const RunConfig& config, const std::string& library) {
  return root / "build" / config.name / "failures" / ("phases_" + library + ".csv");
}

fs::path replayedSamplesPath(const fs::path& root, const RunConfig& config, const std::string& library) {
  return root / "build" / config.name / "replay" / ("samples_" + library + ".csv");
}

fs::path replayedPhasesPath(const fs::path& root, const RunConfig& config, const std::string& library) {
  return root / "build" / config.name / "replay" / ("phases_" + library + ".csv");
}

ReplayOutcome runReplay(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  auto plans = planFailurePass(root, config, runner);
  const auto& request = *config.monteCarlo;
  auto passTemplate = deck::DeckTemplate::load(root / "templates" / "failure_pass.sp");
  ReplayOutcome outcome;
  outcome.replayed = request.replay;
  outcome.samples = request.samples;

  // One deck per library and sample
  std::vector<run::DeckJob> jobs;
  std::vector<std::pair<size_t, variation::ChainSample>> layout;
  for (size_t plan = 0; plan < plans.size(); ++plan) {
    outcome.libraries.push_back(plans[plan].library);
    for (int sample = 0; sample < request.replay; ++sample) {
      variation::ChainSample entry{sample, request.seed + sample};
      std::string name = "replay_" + plans[plan].library + "_" + std::to_string(sample);
      auto deck = plans[plan].deck(name);
      jobs.push_back({name, deck.text(passTemplate, plans[plan].circuit, plans[plan].points, {entry}),
                      int(deck.layout({entry}, plans[plan].points.size()).size())});
      layout.push_back({plan, entry});
    }
  }
  auto decks = runner.run(jobs, "replay");
  outcome.decks = int(jobs.size());

  // Raw levels and verdicts per library
  std::vector<SampleResults> results(plans.size());
  for (size_t job = 0; job < decks.size(); ++job) {
    if (decks[job].fromCache)
      ++outcome.cachedDecks;
    else
      outcome.simulatedSeconds += decks[job].seconds;
    auto judged = judgeSamples(plans[layout[job].first], decks[job], {layout[job].second});
    auto& into = results[layout[job].first];
    into.verdicts.insert(into.verdicts.end(), judged.verdicts.begin(), judged.verdicts.end());
    into.phases.insert(into.phases.end(), judged.phases.begin(), judged.phases.end());
  }
  for (size_t plan = 0; plan < plans.size(); ++plan) {
    writeSampleVerdicts(results[plan].verdicts, replayedSamplesPath(root, config, plans[plan].library));
    writePhaseRecords(results[plan].phases, request.temperature,
                      replayedPhasesPath(root, config, plans[plan].library));
  }
  return outcome;
}

}  // namespace tavlo
