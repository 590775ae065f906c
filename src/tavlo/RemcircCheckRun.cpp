// ----------------------------------------------------------------------------
// RemcircCheckRun.cpp
// tavlo check remcirc on one run's Monte Carlo chain
// ----------------------------------------------------------------------------
#include "tavlo/RemcircCheckRun.h"

#include <iostream>

#include "check/RemcircCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "flow/CycleStage.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace {

std::string memoryText(const run::DeckOutcome& outcome) {
  if (outcome.fromCache)
    return "not measured (from the cache)";
  return formatted(outcome.peakMemoryKilobytes / 1024.0, "%.0f") + " MiB";
}

}  // namespace

int runRemcircCheck(const std::filesystem::path& root, const RunConfig& config) {
  try {
    std::filesystem::path runFolder = root / "build" / config.name;
    run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", 0);
    auto plans = planChains(root, config, runner);
    const auto& plan = plans.front();
    auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");

    // Samples 0 to 4, one deck with remcirc and the same deck without
    std::vector<variation::ChainSample> samples;
    for (int sample = 0; sample < check::RemcircCheck::kSamples; ++sample)
      samples.push_back({sample, config.monteCarlo->seed + sample});
    std::string withName = "remcirc_" + plan.library + "_with";
    std::string withoutName = "remcirc_" + plan.library + "_without";
    auto withText = plan.deck(withName).monteCarloText(chainTemplate, plan.circuit, {plan.points.front()}, samples);
    auto withoutText = check::RemcircCheck::withoutRemcirc(
        plan.deck(withoutName).monteCarloText(chainTemplate, plan.circuit, {plan.points.front()}, samples));
    auto outcomes = runner.run({{withName, withText, check::RemcircCheck::kSamples},
                                {withoutName, withoutText, check::RemcircCheck::kSamples}},
                               "remcirc");
    for (const auto& outcome : outcomes)
      if (outcome.result.failed)
        throw Error(run::describeFailure(outcome));
    auto comparisons = check::RemcircCheck::compare(outcomes[0].result, outcomes[1].result, check::RemcircCheck::kSamples);

    // Table and memory
    CheckCsv csv({"library", "corner", "sample", "quantity", "with_remcirc_s", "without_remcirc_s", "verdict"});
    int differing = 0;
    for (const auto& comparison : comparisons) {
      csv.addRow({plan.library, plan.corners.front(), comparison.sample, comparison.quantity, comparison.with,
                  comparison.without, comparison.passed ? "pass" : "fail"});
      if (!comparison.passed) {
        ++differing;
        std::cout << "FAIL sample " << comparison.sample << " " << comparison.quantity << ": " << comparison.with
                  << " s with remcirc, " << comparison.without << " s without\n";
      }
    }
    csv.write(runFolder / "checks" / "remcirc.csv");
    std::cout << plan.library << " " << plan.corners.front() << ", " << check::RemcircCheck::kSamples
              << " samples: largest resident memory " << memoryText(outcomes[0]) << " with remcirc, "
              << memoryText(outcomes[1]) << " without\n";
    if (differing) {
      std::cout << "remcirc check FAIL: " << differing << " of " << comparisons.size()
                << " delays differ without remcirc\n";
      return 1;
    }
    std::cout << "remcirc check PASS\n";
    return 0;
  } catch (const std::exception& error) {
    std::cout << "remcirc check FAIL: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace tavlo
