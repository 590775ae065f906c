// ----------------------------------------------------------------------------
// FailureRate.cpp
// Failures over samples, with the rate's resolution
// ----------------------------------------------------------------------------
#include "variation/FailureRate.h"

#include "common/Error.h"
#include "common/TextTools.h"

namespace tavlo::variation {

FailureRate::FailureRate(int failures, int samples) : failures_(failures), samples_(samples) {
  if (samples < 1 || failures < 0 || failures > samples)
    throw Error("a failure rate needs 0 to N failures in N >= 1 samples, not " + std::to_string(failures) + " in " +
                std::to_string(samples));
}

double FailureRate::rate() const { return double(failures_) / samples_; }

double FailureRate::resolution() const { return 1.0 / samples_; }

std::string FailureRate::text() const {
  if (failures_ == 0)
    return "< 1/" + std::to_string(samples_);
  return formatted(rate(), "%.4g");
}

}  // namespace tavlo::variation
