// ----------------------------------------------------------------------------
// FailureRate.h
// Failures over samples, with the rate's resolution
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo::variation {

// A rate of failures in N samples resolves steps of 1/N, so no failure bounds the rate below 1/N and proves
// nothing about it
class FailureRate {
public:
  FailureRate(int failures, int samples);

  int failures() const { return failures_; }
  int samples() const { return samples_; }
  double rate() const;
  double resolution() const;

  // "< 1/N" for no failure, else the rate to four significant digits
  std::string text() const;

private:
  int failures_;
  int samples_;
};

}  // namespace tavlo::variation
