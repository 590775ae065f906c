// ----------------------------------------------------------------------------
// StepRemcircCheckTest.cpp
// Judges of the step and remcirc checks
// ----------------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "check/RemcircCheck.h"
#include "check/StepCheck.h"
#include "common/Error.h"

namespace tavlo::check {
namespace {

// Step

TEST(StepCheck, PassesJustUnderAndFailsJustOverTheBound) {
  auto under = StepCheck::compare("hd", "tt_025C_0v40", "delay", 1.0009e-3, 1e-3);
  auto over = StepCheck::compare("hd", "tt_025C_0v40", "delay", 1.0011e-3, 1e-3);
  auto faster = StepCheck::compare("hd", "tt_025C_0v40", "delay", 0.9989e-3, 1e-3);
  EXPECT_TRUE(under.passed);
  EXPECT_NEAR(under.error, 0.0009, 1e-12);
  EXPECT_FALSE(over.passed);
  EXPECT_FALSE(faster.passed);
  EXPECT_NEAR(faster.error, 0.0011, 1e-12);
}

TEST(StepCheck, WorstInEitherOrder) {
  auto small = StepCheck::compare("hd", "tt_025C_0v40", "rise_delay", 1.0002e-3, 1e-3);
  auto large = StepCheck::compare("hdll", "tt_025C_0v40", "fall_delay", 0.9995e-3, 1e-3);
  EXPECT_EQ(StepCheck::findWorst({small, large}), 1u);
  EXPECT_EQ(StepCheck::findWorst({large, small}), 0u);
  EXPECT_THROW(StepCheck::findWorst({}), Error);
}

TEST(StepCheck, DelayThatIsNotPositiveThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  for (double bad : {0.0, -1e-3, nan, std::numeric_limits<double>::infinity()}) {
    EXPECT_THROW(StepCheck::compare("hd", "tt_025C_0v40", "delay", bad, 1e-3), Error) << bad;
    EXPECT_THROW(StepCheck::compare("hd", "tt_025C_0v40", "delay", 1e-3, bad), Error) << bad;
  }
}

// Remcirc

run::DeckResult echoed(const std::string& riseOfSampleOne, const std::string& seedOfSampleOne) {
  auto output = "@ deck=d point=0 sample=0 seed=20261 rise_delay=0.000842894 fall_delay=0.000941794\n"
                "@ deck=d point=1 sample=1 seed=" + seedOfSampleOne + " rise_delay=" + riseOfSampleOne +
                " fall_delay=0.000930001\n";
  return run::parseDeckOutput(output, 2);
}

TEST(RemcircCheck, SameTextPassesAndOneDigitFails) {
  auto with = echoed("0.000901234", "20262");
  auto comparisons = RemcircCheck::compare(with, echoed("0.000901234", "20262"), 2);
  ASSERT_EQ(comparisons.size(), 4u);
  for (const auto& comparison : comparisons)
    EXPECT_TRUE(comparison.passed) << comparison.quantity;

  comparisons = RemcircCheck::compare(with, echoed("0.000901235", "20262"), 2);
  EXPECT_TRUE(comparisons[0].passed);
  EXPECT_FALSE(comparisons[2].passed);
  EXPECT_EQ(comparisons[2].sample, "1");
  EXPECT_EQ(comparisons[2].quantity, "rise_delay");
}

TEST(RemcircCheck, OtherSeedMissingPointOrGarbledValueThrows) {
  auto with = echoed("0.000901234", "20262");
  EXPECT_THROW(RemcircCheck::compare(with, echoed("0.000901234", "20263"), 2), Error);
  EXPECT_THROW(RemcircCheck::compare(with, echoed("0.000901234", "20262"), 3), Error);
  EXPECT_THROW(RemcircCheck::compare(with, echoed("", "20262"), 2), Error);
  EXPECT_THROW(RemcircCheck::compare(with, echoed("0.0009x", "20262"), 2), Error);
  EXPECT_THROW(RemcircCheck::compare(with, with, 0), Error);
}

TEST(RemcircCheck, WithoutRemcircDropsOnlyThoseLines) {
  std::string deck = "* title\nsetseed 1\nmc_source\ntran 1 2\nremcirc\nsetseed 2\nmc_source\n  remcirc  \nquit\n";
  EXPECT_EQ(RemcircCheck::withoutRemcirc(deck), "* title\nsetseed 1\nmc_source\ntran 1 2\nsetseed 2\nmc_source\nquit\n");
  EXPECT_THROW(RemcircCheck::withoutRemcirc("* title\nsetseed 1\nmc_source\n"), Error);
}

}  // namespace
}  // namespace tavlo::check
