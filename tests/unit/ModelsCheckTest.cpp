// ----------------------------------------------------------------------------
// ModelsCheckTest.cpp
// Echoed text on the kit's and the run's models
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "check/ModelsCheck.h"
#include "common/Error.h"
#include "run/ResultParser.h"

using namespace tavlo;

namespace {

run::DeckResult parsed(const std::string& output, int points) { return run::parseDeckOutput(output, points); }

const char* kKit = "@ deck=kit point=0 delay=3.55e-07 transition=3.9e-07\n@ deck=kit point=1 delay=1e-07 transition=2e-07\n";

}  // namespace

TEST(ModelsCheck, IdenticalTextPasses) {
  auto comparisons = check::ModelsCheck::compare(
      "inv_1", parsed(kKit, 2),
      parsed("@ deck=run point=0 delay=3.55e-07 transition=3.9e-07\n@ deck=run point=1 delay=1e-07 transition=2e-07\n", 2),
      2);
  EXPECT_EQ(comparisons.size(), 6u);  // point, delay and transition of two points
  EXPECT_TRUE(check::ModelsCheck::judge(comparisons));
}

TEST(ModelsCheck, OneDifferingLineFailsInEitherPlace) {
  for (const char* run : {"@ deck=run point=0 delay=3.55e-07 transition=3.9e-07\n@ deck=run point=1 delay=1.00001e-07 "
                          "transition=2e-07\n",
                          "@ deck=run point=0 delay=3.550001e-07 transition=3.9e-07\n@ deck=run point=1 delay=1e-07 "
                          "transition=2e-07\n"}) {
    auto comparisons = check::ModelsCheck::compare("inv_1", parsed(kKit, 2), parsed(run, 2), 2);
    EXPECT_FALSE(check::ModelsCheck::judge(comparisons)) << run;
    int differing = 0;
    for (const auto& comparison : comparisons)
      differing += comparison.identical() ? 0 : 1;
    EXPECT_EQ(differing, 1);
  }
  EXPECT_FALSE(check::ModelsCheck::judge({}));
}

TEST(ModelsCheck, MissingFailedOrGarbledResultsThrow) {
  // A point missing on the run's side, or on the kit's
  EXPECT_THROW(check::ModelsCheck::compare("inv_1", parsed(kKit, 2),
                                           parsed("@ deck=run point=0 delay=3.55e-07 transition=3.9e-07\n", 2), 2),
               Error);
  EXPECT_THROW(check::ModelsCheck::compare("inv_1", parsed("@ deck=kit point=1 delay=1e-07 transition=2e-07\n", 2),
                                           parsed(kKit, 2), 2),
               Error);

  // A failed measurement, a failed deck, and fields that are not the same
  EXPECT_THROW(check::ModelsCheck::compare(
                   "inv_1", parsed(kKit, 2),
                   parsed("@ deck=run point=0 delay= transition=3.9e-07\n@ deck=run point=1 delay=1e-07 transition=2e-07\n",
                          2),
                   2),
               Error);
  EXPECT_THROW(check::ModelsCheck::compare("inv_1", parsed(kKit, 2), parsed("Error: unknown subckt\n", 2), 2), Error);
  EXPECT_THROW(check::ModelsCheck::compare(
                   "inv_1", parsed(kKit, 2),
                   parsed("@ deck=run point=0 delay=3.55e-07 slew=3.9e-07\n@ deck=run point=1 delay=1e-07 transition=2e-07\n",
                          2),
                   2),
               Error);
}
