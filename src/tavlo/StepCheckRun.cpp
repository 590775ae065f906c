// ----------------------------------------------------------------------------
// StepCheckRun.cpp
// tavlo check step on one run's Monte Carlo chain
// ----------------------------------------------------------------------------
#include "tavlo/StepCheckRun.h"

#include <iostream>

#include "check/StepCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "flow/CycleStage.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace {

// The fine step, in parts of the fastest transition (method section 7.3)
constexpr double kFineStepsPerTransition = 50;

}  // namespace

int runStepCheck(const std::filesystem::path& root, const RunConfig& config) {
  try {
    std::filesystem::path runFolder = root / "build" / config.name;
    run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", 0);
    auto plans = planChains(root, config, runner);
    auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");
    std::vector<variation::ChainSample> samples{{0, config.monteCarlo->seed}};

    // Sample 0 at both steps, one deck each
    std::vector<run::DeckJob> jobs;
    for (const auto& plan : plans) {
      auto coarse = plan.points.front();
      auto fine = coarse;
      fine.maxStep = plan.nominal.front().fastestTransition() / kFineStepsPerTransition;
      for (const auto& [suffix, point] : {std::make_pair("coarse", coarse), std::make_pair("fine", fine)}) {
        std::string name = "step_" + plan.library + "_" + suffix;
        jobs.push_back({name, plan.deck(name).monteCarloText(chainTemplate, plan.circuit, {point}, samples), 1});
      }
    }
    auto outcomes = runner.run(jobs, "step");

    // Rise, fall and the chain delay of each library
    CheckCsv csv({"library", "corner", "quantity", "coarse_step_s", "fine_step_s", "coarse_s", "fine_s",
                         "error_pct", "bound_pct", "verdict"});
    std::vector<check::StepComparison> comparisons;
    for (size_t index = 0; index < plans.size(); ++index) {
      const auto& coarseDeck = outcomes[2 * index];
      const auto& fineDeck = outcomes[2 * index + 1];
      for (const auto* deck : {&coarseDeck, &fineDeck})
        if (deck->result.failed || deck->result.points.at(0).failed)
          throw Error(run::describeFailure(*deck) + "; its point has no crossing or failed");
      const auto& coarse = coarseDeck.result.points.at(0);
      const auto& fine = fineDeck.result.points.at(0);
      double coarseStep = plans[index].points.front().maxStep;
      double fineStep = plans[index].nominal.front().fastestTransition() / kFineStepsPerTransition;
      for (const char* quantity : {"rise_delay", "fall_delay", "delay"}) {
        auto value = [&](const run::PointResult& point) {
          return std::string(quantity) == "delay" ? std::max(point.value("rise_delay"), point.value("fall_delay"))
                                                  : point.value(quantity);
        };
        comparisons.push_back(check::StepCheck::compare(plans[index].library, plans[index].corners.front(),
                                                        quantity, value(coarse), value(fine)));
        const auto& comparison = comparisons.back();
        csv.addRow({comparison.library, comparison.corner, comparison.quantity, CheckCsv::number(coarseStep),
                    CheckCsv::number(fineStep), CheckCsv::number(comparison.coarse),
                    CheckCsv::number(comparison.fine), CheckCsv::number(100 * comparison.error),
                    CheckCsv::number(100 * check::StepCheck::kBound), comparison.passed ? "pass" : "fail"});
        std::cout << (comparison.passed ? "PASS " : "FAIL ") << comparison.library << " " << comparison.corner << " "
                  << comparison.quantity << ": " << formatted(1e6 * comparison.coarse, "%.6g") << " us at "
                  << formatted(1e9 * coarseStep, "%.4g") << " ns step, " << formatted(1e6 * comparison.fine, "%.6g")
                  << " us at " << formatted(1e9 * fineStep, "%.4g") << " ns, "
                  << formatted(100 * comparison.error, "%.4f") << "%\n";
      }
    }
    csv.write(runFolder / "checks" / "step.csv");

    // Verdict on the worst
    const auto& worst = comparisons[check::StepCheck::findWorst(comparisons)];
    if (!worst.passed) {
      std::cout << "step check FAIL: " << worst.library << " " << worst.corner << " " << worst.quantity << " moved "
                << formatted(100 * worst.error, "%.4f") << "%, over " << formatted(100 * check::StepCheck::kBound, "%.1f")
                << "%\n";
      return 1;
    }
    std::cout << "step check PASS\n";
    return 0;
  } catch (const std::exception& error) {
    std::cout << "step check FAIL: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace tavlo
