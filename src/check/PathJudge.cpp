// ----------------------------------------------------------------------------
// PathJudge.cpp
// Worst path delay error against the specification's bound
// ----------------------------------------------------------------------------
#include "check/PathJudge.h"

#include <cmath>

#include "common/Error.h"

namespace tavlo::check {

double PathDelayRow::error() const {
  if (!std::isfinite(staDelay) || !std::isfinite(spiceDelay) || !(staDelay > 0) || !(spiceDelay > 0))
    throw Error(library + " " + corner + " " + edge + ": a path delay is not a positive number");
  return std::fabs(staDelay / spiceDelay - 1);
}

PathVerdict PathJudge::judge(const std::vector<PathDelayRow>& rows) {
  PathVerdict verdict;
  for (size_t index = 0; index < rows.size(); ++index) {
    double error = rows[index].error();
    if (!verdict.worst || error > verdict.worstError) {
      verdict.worst = index;
      verdict.worstError = error;
    }
  }
  verdict.passed = verdict.worst.has_value() && verdict.worstError <= kBound;
  return verdict;
}

}  // namespace tavlo::check
