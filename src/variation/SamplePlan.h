// ----------------------------------------------------------------------------
// SamplePlan.h
// Monte Carlo samples, their seeds and decks
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace tavlo::variation {

// Samples first..first+count-1 of one deck
struct SampleBatch {
  int first = 0;
  int count = 0;
};

// Sample k of a run uses seed baseSeed + k, from 1 up to the largest int, since ngspice ignores setseed 0. The samples are cut into consecutive batches of at most
// kMostPerDeck, and into at least `decks` batches while there are samples enough, so that that many
// workers share them. Batch sizes differ by one at most.
class SamplePlan {
public:
  static constexpr int kMostPerDeck = 25;

  SamplePlan(int baseSeed, int samples, int decks);

  int samples() const { return samples_; }
  int seed(int sample) const;
  const std::vector<SampleBatch>& batches() const { return batches_; }

private:
  int baseSeed_;
  int samples_;
  std::vector<SampleBatch> batches_;
};

}  // namespace tavlo::variation
