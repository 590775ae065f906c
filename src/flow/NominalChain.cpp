// ----------------------------------------------------------------------------
// NominalChain.cpp
// Fanout-of-four chain without variation, one deck per supply
// ----------------------------------------------------------------------------
#include "flow/NominalChain.h"

#include <algorithm>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/SpiceRunner.h"

namespace tavlo {

double ChainResult::delay() const { return std::max(riseDelay, fallDelay); }
double ChainResult::fastestTransition() const { return std::min(riseTransition, fallTransition); }
double ChainResult::meanTransition() const { return (riseTransition + fallTransition) / 2; }

std::vector<ChainResult> runNominalChains(run::SpiceRunner& runner, const deck::DeckTemplate& chainTemplate,
                                          const std::vector<NominalChainJob>& jobs, int& decks) {
  std::vector<ChainResult> results(jobs.size());
  std::vector<std::pair<size_t, variation::ChainPoint>> pending;
  for (size_t index = 0; index < jobs.size(); ++index)
    pending.push_back({index, jobs[index].point});

  // Longer windows for points that miss a crossing
  for (int extension = 0; extension <= variation::ChainDeck::kMostExtensions && !pending.empty(); ++extension) {
    std::vector<run::DeckJob> deckJobs;
    for (const auto& [index, point] : pending) {
      const auto& job = jobs[index];
      std::string name = "chain_" + job.library + "_" + job.corner +
                         (extension ? "_extended" + std::to_string(extension) : "");
      variation::ChainDeck chain(name, job.inverter, job.ports);
      auto numbered = point;
      numbered.id = 0;
      deckJobs.push_back({name, chain.text(chainTemplate, job.circuit, {numbered}), 1});
    }
    auto outcomes = runner.run(deckJobs, "chain");
    decks += int(deckJobs.size());
    std::vector<std::pair<size_t, variation::ChainPoint>> missed;
    for (size_t deck = 0; deck < deckJobs.size(); ++deck) {
      if (outcomes[deck].result.failed)
        throw Error(run::describeFailure(outcomes[deck]));
      const auto& result = outcomes[deck].result.points.at(0);
      const auto& [index, point] = pending[deck];
      if (result.failed) {
        missed.push_back({index, variation::ChainDeck::extended(point)});
        continue;
      }
      auto& chain = results[index];
      chain.corner = jobs[index].corner;
      chain.voltage = point.voltage;
      chain.riseDelay = result.value("rise_delay");
      chain.fallDelay = result.value("fall_delay");
      chain.riseTransition = result.value("rise_transition");
      chain.fallTransition = result.value("fall_transition");
      chain.extensions = extension;
    }
    pending = missed;
  }
  if (!pending.empty())
    throw Error("chain of " + jobs[pending[0].first].library + ": no crossing at " +
                formatNumber(pending[0].second.voltage) + " V after " +
                std::to_string(variation::ChainDeck::kMostExtensions) + " window extensions");
  return results;
}

}  // namespace tavlo
