// ----------------------------------------------------------------------------
// StepCheck.cpp
// Chain delay at the coarse step against a fine step
// ----------------------------------------------------------------------------
#include "check/StepCheck.h"

#include <cmath>

#include "check/LargestError.h"
#include "common/Error.h"

namespace tavlo::check {

StepComparison StepCheck::compare(const std::string& library, const std::string& corner, const std::string& quantity,
                                  double coarse, double fine) {
  if (!std::isfinite(coarse) || !(coarse > 0) || !std::isfinite(fine) || !(fine > 0))
    throw Error(library + " " + corner + " " + quantity + ": a delay is not a positive number");
  StepComparison comparison{library, corner, quantity, coarse, fine, std::fabs(coarse / fine - 1), false};
  comparison.passed = comparison.error <= kBound;
  return comparison;
}

size_t StepCheck::findWorst(const std::vector<StepComparison>& comparisons) {
  return findLargestError(comparisons, "step");
}

}  // namespace tavlo::check
