// ----------------------------------------------------------------------------
// SamplePlanTest.cpp
// Monte Carlo sample batches and their seeds
// ----------------------------------------------------------------------------
#include <algorithm>
#include <climits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "variation/SamplePlan.h"

using tavlo::Error;
using tavlo::variation::SamplePlan;

namespace {

std::vector<int> batchSizes(const SamplePlan& plan) {
  std::vector<int> sizes;
  for (const auto& batch : plan.batches())
    sizes.push_back(batch.count);
  return sizes;
}

}  // namespace

// Batches

TEST(SamplePlan, EverySampleOnceInOrderAndBatchesEven) {
  for (int samples : {1, 2, 3, 24, 25, 26, 49, 50, 51, 199, 200, 201}) {
    for (int decks : {1, 2, 3, 4, 7, 8, 9, 16}) {
      SamplePlan plan(20261, samples, decks);
      std::string where = std::to_string(samples) + " samples, " + std::to_string(decks) + " decks";
      ASSERT_FALSE(plan.batches().empty()) << where;
      EXPECT_EQ(plan.samples(), samples) << where;

      // Consecutive from sample 0 to the last
      int next = 0;
      int least = INT_MAX;
      int most = 0;
      for (const auto& batch : plan.batches()) {
        EXPECT_EQ(batch.first, next) << where;
        EXPECT_GE(batch.count, 1) << where;
        EXPECT_LE(batch.count, SamplePlan::kMostPerDeck) << where;
        least = std::min(least, batch.count);
        most = std::max(most, batch.count);
        next = batch.first + batch.count;
      }
      EXPECT_EQ(next, samples) << where;
      EXPECT_LE(most - least, 1) << where;

      // As many batches as the decks wanted while there are samples enough
      EXPECT_GE(int(plan.batches().size()), std::min(samples, decks)) << where;
    }
  }
}

TEST(SamplePlan, BatchCountsOfTheRuns) {
  EXPECT_EQ(batchSizes(SamplePlan(20261, 50, 1)), (std::vector<int>{25, 25}));
  EXPECT_EQ(batchSizes(SamplePlan(20261, 50, 8)), (std::vector<int>{7, 7, 6, 6, 6, 6, 6, 6}));
  EXPECT_EQ(batchSizes(SamplePlan(20261, 3, 8)), (std::vector<int>{1, 1, 1}));
  EXPECT_EQ(batchSizes(SamplePlan(20261, 200, 4)), std::vector<int>(8, 25));
}

TEST(SamplePlan, OneSamplePastADeckMakesTwoBatches) {
  EXPECT_EQ(batchSizes(SamplePlan(20261, 25, 1)), (std::vector<int>{25}));
  EXPECT_EQ(batchSizes(SamplePlan(20261, 26, 1)), (std::vector<int>{13, 13}));
  EXPECT_EQ(batchSizes(SamplePlan(20261, 51, 1)), (std::vector<int>{17, 17, 17}));
}

// Seeds

TEST(SamplePlan, SeedIsBasePlusSample) {
  SamplePlan plan(20261, 50, 8);
  EXPECT_EQ(plan.seed(0), 20261);
  EXPECT_EQ(plan.seed(3), 20264);
  EXPECT_EQ(plan.seed(49), 20310);
  EXPECT_THROW(plan.seed(-1), Error);
  EXPECT_THROW(plan.seed(50), Error);
}

TEST(SamplePlan, BadArgumentsThrow) {
  EXPECT_THROW(SamplePlan(-1, 50, 1), Error);
  EXPECT_THROW(SamplePlan(20261, 0, 1), Error);
  EXPECT_THROW(SamplePlan(20261, -1, 1), Error);
  EXPECT_THROW(SamplePlan(20261, 50, 0), Error);
  EXPECT_THROW(SamplePlan(20261, 50, -1), Error);

  // Last seed INT_MAX, then one past it
  EXPECT_EQ(SamplePlan(INT_MAX - 1, 2, 1).seed(1), INT_MAX);
  EXPECT_THROW(SamplePlan(INT_MAX - 1, 3, 1), Error);
  EXPECT_THROW(SamplePlan(INT_MAX, 2, 1), Error);
}

// ngspice ignores `setseed 0` with a warning, which fails no deck, so sample 0 would run on whatever seed
// the simulator held
TEST(SamplePlan, SeedZeroThrows) {
  EXPECT_EQ(SamplePlan(1, 2, 1).seed(0), 1);
  EXPECT_THROW(SamplePlan(0, 2, 1), Error);
}
