// ----------------------------------------------------------------------------
// SamplePlan.cpp
// Monte Carlo samples, their seeds and decks
// ----------------------------------------------------------------------------
#include "variation/SamplePlan.h"

#include <algorithm>
#include <climits>
#include <string>

#include "common/Error.h"

namespace tavlo::variation {

SamplePlan::SamplePlan(int baseSeed, int samples, int decks) : baseSeed_(baseSeed), samples_(samples) {
  if (baseSeed < 1 || samples < 1 || decks < 1 || samples - 1 > INT_MAX - baseSeed)
    throw Error("sample plan needs a seed of 1 or more (ngspice ignores setseed 0), one sample or more and one deck or more; got seed " +
                std::to_string(baseSeed) + ", " + std::to_string(samples) + " samples, " + std::to_string(decks) +
                " decks");

  // Batch count and sizes
  int count = std::max((samples + kMostPerDeck - 1) / kMostPerDeck, std::min(samples, decks));
  int first = 0;
  for (int batch = 0; batch < count; ++batch) {
    int size = samples / count + (batch < samples % count ? 1 : 0);
    batches_.push_back({first, size});
    first += size;
  }
}

int SamplePlan::seed(int sample) const {
  if (sample < 0 || sample >= samples_)
    throw Error("sample " + std::to_string(sample) + " is outside 0 to " + std::to_string(samples_ - 1));
  return baseSeed_ + sample;
}

}  // namespace tavlo::variation
