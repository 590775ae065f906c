// ----------------------------------------------------------------------------
// CycleTime.h
// Mean plus three sigma of the chain delays
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::variation {

// The cycle time of one supply: the mean of the samples' chain delays plus three times their sample
// standard deviation, whose divisor is N - 1
struct CycleTime {
  static constexpr double kSigmas = 3;

  int samples = 0;
  double mean = 0;   // s
  double sigma = 0;  // s
  double cycle = 0;  // s

  // Throws for fewer than two delays or one that is not a positive finite number
  static CycleTime fromDelays(const std::vector<double>& delays);

  // Columns of tables/cycle_LIBRARY.csv: a sample row per sample and supply, then a cycle row per supply
  static const std::vector<std::string>& tableColumns();
};

}  // namespace tavlo::variation
