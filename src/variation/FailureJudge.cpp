// ----------------------------------------------------------------------------
// FailureJudge.cpp
// Output levels against the ideal inverter's VOH and VOL
// ----------------------------------------------------------------------------
#include "variation/FailureJudge.h"

#include <cmath>
#include <map>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::variation {

FailureJudge::FailureJudge(double vol, double voh) : vol_(vol), voh_(voh) {
  if (!std::isfinite(vol) || !std::isfinite(voh) || !(voh > vol))
    throw Error("failure judge: VOH " + formatNumber(voh) + " V is not above VOL " + formatNumber(vol) + " V");
}

bool FailureJudge::passes(bool outputHigh, double level) const {
  if (!std::isfinite(level))
    throw Error("failure judge: an output level is not a number");
  return outputHigh ? level >= voh_ : level < vol_;
}

double FailureJudge::margin(bool outputHigh, double level) const {
  return outputHigh ? level - voh_ : vol_ - level;
}

std::vector<CheckVerdict> FailureJudge::judge(const PhaseSequence& sequence,
                                              const std::vector<PhaseLevel>& levels) const {
  // Levels by phase, each scored phase once
  std::map<int, double> byPhase;
  const auto& phases = sequence.phases();
  for (const auto& level : levels) {
    if (level.phase < 0 || level.phase >= int(phases.size()))
      throw Error("failure judge: no phase " + std::to_string(level.phase));
    if (!byPhase.emplace(level.phase, level.level).second)
      throw Error("failure judge: phase " + std::to_string(level.phase) + " has two levels");
  }

  std::vector<CheckVerdict> verdicts;
  for (const auto& check : sequence.checks()) {
    CheckVerdict verdict;
    verdict.check = check;
    bool first = true;
    for (int index = 0; index < int(phases.size()); ++index) {
      const auto& phase = phases[index];
      if (!phase.scored || phase.check != check)
        continue;
      auto found = byPhase.find(index);
      if (found == byPhase.end())
        throw Error("failure judge: phase " + std::to_string(index) + " (" + phase.name + ") has no level");
      double phaseMargin = margin(phase.outputHigh, found->second);
      if (first || phaseMargin < verdict.worstMargin) {
        verdict.worstMargin = phaseMargin;
        verdict.worstPhase = index;
      }
      first = false;
      if (!passes(phase.outputHigh, found->second) && verdict.passed) {
        verdict.passed = false;
        verdict.firstFailingPhase = index;
      }
    }
    verdicts.push_back(verdict);
  }
  return verdicts;
}

}  // namespace tavlo::variation
