// ----------------------------------------------------------------------------
// ResultParserTest.cpp
// Parser of ngspice 45 output captured from probe decks
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/ResultParser.h"

using tavlo::run::DeckResult;
using tavlo::run::parseDeckOutput;
using tavlo::run::PointResult;

namespace {

// Output of tests/cases/ngspice/NAME.sp, captured from ngspice 45
std::string captured(const std::string& name) {
  return tavlo::readTextFile(std::string(TAVLO_TEST_FIXTURES) + "/ngspice/" + name + ".out");
}

std::string replaceOnce(std::string text, const std::string& from, const std::string& to) {
  const auto position = text.find(from);
  if (position == std::string::npos)
    throw std::runtime_error("text not found: " + from);
  return text.replace(position, from.size(), to);
}

bool hasError(const DeckResult& result, const std::string& part) {
  for (const auto& error : result.errors)
    if (error.find(part) != std::string::npos)
      return true;
  return false;
}

const std::string goodPoint0 = "@ deck=good point=0 vdd=0.4 slew=3.2e-08 load=9.5e-15 edge=fall "
                               "delay=2.51366E-06 transition=3.59098E-06\n";

}  // namespace

TEST(ResultParserTest, GoodRunGivesEveryValue) {
  const auto result = parseDeckOutput(captured("good"), 2);
  EXPECT_FALSE(result.failed);
  EXPECT_TRUE(result.errors.empty());
  ASSERT_EQ(result.points.size(), 2u);
  const auto& first = result.points.at(0);
  EXPECT_FALSE(first.failed);
  EXPECT_EQ(first.point, 0);
  EXPECT_DOUBLE_EQ(first.value("delay"), 2.51366e-06);
  EXPECT_DOUBLE_EQ(first.value("transition"), 3.59098e-06);
  EXPECT_DOUBLE_EQ(first.value("vdd"), 0.4);
  EXPECT_EQ(first.fields.at("edge"), "fall");
  EXPECT_EQ(first.fields.at("deck"), "good");
  EXPECT_DOUBLE_EQ(result.points.at(1).value("delay"), 4.99903e-06);
  EXPECT_DOUBLE_EQ(result.points.at(1).value("load"), 2e-14);
}

TEST(ResultParserTest, MeasureWhenThatNeverCrossesFailsItsPointOnly) {
  const auto result = parseDeckOutput(captured("meas_when"), 3);
  EXPECT_FALSE(result.failed);
  EXPECT_TRUE(result.errors.empty());
  ASSERT_EQ(result.points.size(), 3u);
  EXPECT_FALSE(result.points.at(0).failed);
  EXPECT_DOUBLE_EQ(result.points.at(0).value("tout"), 2.54131e-06);
  const auto& failed = result.points.at(1);
  EXPECT_TRUE(failed.failed);
  EXPECT_NE(failed.reason.find("measure failed: tout"), std::string::npos) << failed.reason;
  EXPECT_EQ(failed.fields.at("tout"), "");
  EXPECT_THROW(failed.value("tout"), tavlo::Error);
  EXPECT_THROW(failed.value("load"), tavlo::Error);
  EXPECT_FALSE(result.points.at(2).failed);
  EXPECT_DOUBLE_EQ(result.points.at(2).value("tout"), 5.02668e-06);
}

TEST(ResultParserTest, MeasureTargThatNeverCrossesFailsItsPointOnly) {
  const auto result = parseDeckOutput(captured("meas_targ"), 2);
  EXPECT_FALSE(result.failed);
  EXPECT_TRUE(result.points.at(0).failed);
  EXPECT_NE(result.points.at(0).reason.find("delay"), std::string::npos);
  EXPECT_THROW(result.points.at(0).value("delay"), tavlo::Error);
  EXPECT_FALSE(result.points.at(1).failed);
  EXPECT_DOUBLE_EQ(result.points.at(1).value("delay"), 2.51366e-06);
}

TEST(ResultParserTest, MeasureFailureLineAloneFailsThePoint) {
  // The captured failure line without its stderr lines, and a value that is not empty
  const std::string output = " meas tran tout when v(y)=0.2 fall=1 failed!\n@ deck=x point=0 tout=1e-9\n";
  const auto result = parseDeckOutput(output, 1);
  EXPECT_FALSE(result.failed);
  EXPECT_TRUE(result.points.at(0).failed);
  EXPECT_THROW(result.points.at(0).value("tout"), tavlo::Error);
}

TEST(ResultParserTest, EmptyValueWithoutFailureLineFailsThePoint) {
  const auto result = parseDeckOutput("@ deck=x point=0 delay=1.5E-09 energy=\n", 1);
  EXPECT_FALSE(result.failed);
  const auto& point = result.points.at(0);
  EXPECT_TRUE(point.failed);
  EXPECT_EQ(point.reason, "empty value: energy");
  EXPECT_THROW(point.value("delay"), tavlo::Error);
}

TEST(ResultParserTest, EchoOfUndefinedVectorFailsTheDeck) {
  const auto result = parseDeckOutput(captured("undefined_vector"), 1);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "Error: &energy: no such variable."));
  EXPECT_TRUE(result.points.at(0).failed);
  EXPECT_THROW(result.points.at(0).value("delay"), tavlo::Error);
}

TEST(ResultParserTest, UndefinedVectorOfAnotherPointsMeasureFailsTheDeck) {
  // The echo error of point 1 moved after point 1's result line, into point 2's lines
  auto output = replaceOnce(captured("meas_when"), "Error: &tout: no such variable.\n", "");
  output = replaceOnce(output, "@ deck=meas_when point=1 load=9.5e-15 tout=\n",
                       "@ deck=meas_when point=1 load=9.5e-15 tout=\nError: &tout: no such variable.\n");
  const auto result = parseDeckOutput(output, 3);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "&tout: no such variable"));
  EXPECT_TRUE(result.points.at(2).failed);
}

TEST(ResultParserTest, MisspeltCommandFailsTheDeck) {
  const auto result = parseDeckOutput(captured("misspelt_command"), 2);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "altr: no such command available in ngspice"));
  // Point 1 ran with the load that the lost alter never set
  EXPECT_TRUE(result.points.at(1).failed);
  EXPECT_THROW(result.points.at(1).value("delay"), tavlo::Error);
}

TEST(ResultParserTest, MissingIncludeFailsTheDeckAndEveryPoint) {
  const auto result = parseDeckOutput(captured("missing_include"), 1);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "Could not find include file missing_cell.spice"));
  EXPECT_TRUE(hasError(result, "ERROR: fatal error in ngspice"));
  EXPECT_TRUE(result.points.at(0).failed);
  EXPECT_EQ(result.points.at(0).reason, "missing");
}

TEST(ResultParserTest, EveryErrorPatternFailsTheDeck) {
  const char* const lines[] = {"Error: something unforeseen",
                               "ERROR: something unforeseen",
                               "tran: error: something unforeseen",
                               "Fatal problem",
                               "TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
                               "tran simulation(s) aborted",
                               "foo: no such command available in ngspice",
                               "x is not a valid name",
                               "Unable to open file",
                               "singular matrix: check node y",
                               "too few parameters",
                               "too many parameters",
                               "doAnalyses: something"};
  for (const char* line : lines) {
    const auto result = parseDeckOutput(captured("good") + line + "\n", 2);
    EXPECT_TRUE(result.failed) << line;
    EXPECT_TRUE(hasError(result, line)) << line;
    EXPECT_TRUE(result.points.at(0).failed) << line;
    EXPECT_EQ(result.points.at(0).reason, "deck failed") << line;
  }
}

TEST(ResultParserTest, WarningIsKeptAndFailsNothing) {
  const auto result = parseDeckOutput("Warning: vector nothere is not available\n" + goodPoint0, 1);
  EXPECT_FALSE(result.failed);
  ASSERT_EQ(result.warnings.size(), 1u);
  EXPECT_EQ(result.warnings[0], "Warning: vector nothere is not available");
  EXPECT_FALSE(result.points.at(0).failed);
}

TEST(ResultParserTest, RedefinitionWarningFailsTheDeck) {
  const std::string line = "Warning: redefinition of .subckt sky130_fd_pr__special_nfet_01v8, ignored";
  const auto result = parseDeckOutput(line + "\n" + goodPoint0, 1);
  EXPECT_TRUE(result.failed);
  ASSERT_EQ(result.errors.size(), 1u);
  EXPECT_EQ(result.errors[0], line);
  EXPECT_TRUE(result.points.at(0).failed);
}

TEST(ResultParserTest, IgnoredCommandWarningFailsTheDeck) {
  const std::string line = "Warning: Cannot use 0 as seed! Command 'setseed 0' ignored.";
  const auto result = parseDeckOutput(line + "\n" + goodPoint0, 1);
  EXPECT_TRUE(result.failed);
  ASSERT_EQ(result.errors.size(), 1u);
  EXPECT_EQ(result.errors[0], line);
}

TEST(ResultParserTest, PointThatNeverEchoesIsMissing) {
  const auto result = parseDeckOutput(captured("good"), 3);
  EXPECT_FALSE(result.failed);
  ASSERT_EQ(result.points.size(), 3u);
  EXPECT_FALSE(result.points.at(1).failed);
  EXPECT_TRUE(result.points.at(2).failed);
  EXPECT_EQ(result.points.at(2).reason, "missing");
  EXPECT_THROW(result.points.at(2).value("delay"), tavlo::Error);
}

TEST(ResultParserTest, PointEchoedTwiceFailsTheDeck) {
  const auto result = parseDeckOutput(captured("good") + goodPoint0, 2);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "point 0 echoed twice"));
  EXPECT_TRUE(result.points.at(0).failed);
}

TEST(ResultParserTest, PointOutsideTheRangeFailsTheDeck) {
  // One past the last point, and below the first
  const auto pastEnd = parseDeckOutput(captured("good"), 1);
  EXPECT_TRUE(pastEnd.failed);
  EXPECT_TRUE(hasError(pastEnd, "point 1 outside 0..0"));
  EXPECT_TRUE(pastEnd.points.at(0).failed);
  const auto negative = parseDeckOutput("@ deck=x point=-1 delay=1e-9\n", 1);
  EXPECT_TRUE(negative.failed);
  EXPECT_TRUE(parseDeckOutput("@ deck=x point=0 delay=1e-9\n", 0).failed);
}

TEST(ResultParserTest, GarbledResultLineFailsTheDeck) {
  const char* const lines[] = {"@ deck=x delay=1e-9",         "@ deck=x point=0 delay",
                               "@ deck=x point=zero delay=1", "@ deck=x point=0 =1",
                               "@ point=0.5 delay=1",         "@",
                               "@ point=0 delay=1 delay=2"};
  for (const char* line : lines) {
    const auto result = parseDeckOutput(std::string(line) + "\n", 1);
    EXPECT_TRUE(result.failed) << line;
    EXPECT_TRUE(result.points.at(0).failed) << line;
  }
}

TEST(ResultParserTest, MeasureFailureAfterTheLastResultLineFailsTheDeck) {
  const auto result = parseDeckOutput(goodPoint0 + " meas tran tout when v(y)=0.2 fall=1 failed!\n", 1);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "after the last result line"));
}

TEST(ResultParserTest, OtherMeasureErrorFailsTheDeck) {
  // A vector name that does not exist is a broken deck, not a failed point
  const std::string output = "Error: measure  tnode  when(WHEN) : no such vector as 'v(zz)'\n"
                             " meas tran tnode when v(zz)=0.5 rise=1 failed!\n"
                             "Error: &tnode: no such variable.\n"
                             "@ point=0 tnode=\n";
  const auto result = parseDeckOutput(output, 1);
  EXPECT_TRUE(result.failed);
  EXPECT_TRUE(hasError(result, "no such vector"));
}

TEST(ResultParserTest, CarriageReturnEndsALine) {
  const auto result = parseDeckOutput(" Reference value :  0.00000e+00\r" + goodPoint0, 1);
  EXPECT_FALSE(result.failed);
  EXPECT_DOUBLE_EQ(result.points.at(0).value("delay"), 2.51366e-06);
}

TEST(ResultParserTest, NegativePointCountThrows) {
  EXPECT_THROW(parseDeckOutput("", -1), tavlo::Error);
}

TEST(ResultParserTest, ValueNeedsOneWholeFiniteNumber) {
  PointResult point;
  point.point = 4;
  point.fields = {{"a", "1.66516E-06"}, {"b", "-3"}, {"c", "2.5e-6x"}, {"d", "1.2.3"}, {"e", "nan"},
                  {"f", "inf"},         {"g", ""},   {"h", " 1"},      {"i", "0x10"},  {"j", "1e"}};
  EXPECT_DOUBLE_EQ(point.value("a"), 1.66516e-06);
  EXPECT_DOUBLE_EQ(point.value("b"), -3.0);
  for (const char* key : {"c", "d", "e", "f", "g", "h", "i", "j", "absent"})
    EXPECT_THROW(point.value(key), tavlo::Error) << key;
  point.failed = true;
  point.reason = "missing";
  EXPECT_THROW(point.value("a"), tavlo::Error);
}
