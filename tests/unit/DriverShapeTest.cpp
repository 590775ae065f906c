// ----------------------------------------------------------------------------
// DriverShapeTest.cpp
// Driver shapes, their table and their scaled edges
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "deck/DeckTemplate.h"
#include "deck/DeckText.h"
#include "deck/DriverShape.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"
#include "measure/DriverCharacteriser.h"
#include "measure/DriverShapeTable.h"

#include "MadeUpDriverShapes.h"

using namespace tavlo;

namespace {

const std::filesystem::path kCases = std::filesystem::path(TAVLO_TEST_CASES) / "driver";

size_t levelIndex(double level) {
  const auto& levels = deck::DriverShape::levels();
  return size_t(std::find(levels.begin(), levels.end(), level) - levels.begin());
}

deck::Thresholds kitThresholds(double derate) { return {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, derate}; }

// A level's time on an edge's corners, on straight lines between them
double timeAt(const deck::EdgeCorners& edge, double level) { return test::timeAtLevel(edge.levels, edge.times, level); }

}  // namespace

// Levels

TEST(DriverShape, LevelsRiseFromTheTailsAndHoldTheThresholds) {
  const auto& levels = deck::DriverShape::levels();
  EXPECT_GE(levels.size(), 25u);
  EXPECT_DOUBLE_EQ(levels.front(), 0.001);
  EXPECT_DOUBLE_EQ(levels.back(), 0.999);
  EXPECT_TRUE(std::is_sorted(levels.begin(), levels.end()));
  for (double level : {0.2, 0.5, 0.8})
    EXPECT_LT(levelIndex(level), levels.size()) << level;

  // Denser in both tails than in the middle
  EXPECT_LT(levels[1] - levels[0], levels[levelIndex(0.55)] - levels[levelIndex(0.5)]);
  EXPECT_LT(levels.back() - levels[levels.size() - 2], levels[levelIndex(0.55)] - levels[levelIndex(0.5)]);
}

// Shapes

TEST(DriverShape, FallingAtAnyLevelIsRefused) {
  auto times = test::madeUpRisingShape().times();
  EXPECT_NO_THROW(deck::DriverShape{times});
  for (size_t index : {size_t(1), size_t(25), times.size() - 1}) {
    auto falling = times;
    falling[index] = falling[index - 1] - 1e-3;
    try {
      deck::DriverShape shape(falling);
      ADD_FAILURE() << "a shape that falls at level " << index << " was accepted";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find("does not rise strictly"), std::string::npos) << error.what();
    }
  }
  auto flat = times;
  flat[3] = flat[2];
  EXPECT_THROW(deck::DriverShape{flat}, Error);
}

TEST(DriverShape, MissingLevelOrWrongNormalIsRefused) {
  auto times = test::madeUpRisingShape().times();
  auto shorter = times;
  shorter.pop_back();
  EXPECT_THROW(deck::DriverShape{shorter}, Error);
  EXPECT_THROW(deck::DriverShape{std::vector<double>{}}, Error);

  auto shifted = times;
  for (double& time : shifted)
    time += 0.01;
  EXPECT_THROW(deck::DriverShape{shifted}, Error);

  auto stretched = times;
  for (double& time : stretched)
    time *= 1.01;
  EXPECT_THROW(deck::DriverShape{stretched}, Error);

  auto notFinite = times;
  notFinite[0] = std::nan("");
  EXPECT_THROW(deck::DriverShape{notFinite}, Error);
}

TEST(DriverShape, StagesThreeAndFiveWithinTolerance) {
  auto stage4 = test::madeUpRisingShape().times();
  for (size_t level : {size_t(0), levelIndex(0.999), levelIndex(0.35)}) {
    for (double sign : {1.0, -1.0}) {
      auto near = stage4;
      near[level] += sign * 0.009;
      auto far = stage4;
      far[level] += sign * 0.011;
      SCOPED_TRACE(std::to_string(level) + (sign > 0 ? " later" : " earlier"));

      EXPECT_NO_THROW(deck::DriverShape::fromStages(near, stage4, stage4));
      EXPECT_NO_THROW(deck::DriverShape::fromStages(stage4, stage4, near));
      try {
        deck::DriverShape::fromStages(far, stage4, stage4);
        ADD_FAILURE() << "stage 3 off by 0.011 slews was accepted";
      } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("stage 3"), std::string::npos) << error.what();
      }
      try {
        deck::DriverShape::fromStages(stage4, stage4, far);
        ADD_FAILURE() << "stage 5 off by 0.011 slews was accepted";
      } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("stage 5"), std::string::npos) << error.what();
      }
    }
  }
  auto shape = deck::DriverShape::fromStages(stage4, stage4, stage4);
  EXPECT_EQ(shape.times(), stage4);
}

TEST(DriverShape, RailsContinueTheEndSegments) {
  auto shape = test::madeUpRisingShape();
  const auto& times = shape.times();
  size_t last = times.size() - 1;

  // By hand: -1.35 - 0.001 * (-1.2368 + 1.35) / 0.001, and 2.65 + 0.001 * (2.65 - 2.3859) / 0.001
  EXPECT_NEAR(shape.startTime(), -1.4632, 1e-9);
  EXPECT_NEAR(shape.endTime(), 2.9141, 1e-9);
  EXPECT_DOUBLE_EQ(times[0], -1.35);
  EXPECT_DOUBLE_EQ(times[last], 2.65);

  auto corners = shape.cornerTimes(2.0);
  ASSERT_EQ(corners.size(), times.size() + 2);
  EXPECT_DOUBLE_EQ(corners.front(), 0);
  EXPECT_NEAR(corners[1], 2 * 0.1132, 1e-9);
  EXPECT_NEAR(corners.back(), 2 * (2.9141 + 1.4632), 1e-9);
  EXPECT_NEAR(shape.halfwayTime(2.0), 2 * 1.4632, 1e-9);
  EXPECT_NEAR(shape.duration(2.0), 2 * (2.9141 + 1.4632), 1e-9);
  EXPECT_THROW(shape.cornerTimes(0), Error);
}

// Scaled edges

TEST(DriverWaveform, ScaledShapeSpansSlewTimesDerate) {
  auto waveform = deck::DriverWaveform::shaped(test::madeUpRisingShape(), test::madeUpFallingShape());
  for (double derate : {1.0, 0.75}) {
    for (bool rising : {true, false}) {
      double slew = 1.6e-5;
      auto edge = waveform.edge(slew, kitThresholds(derate), rising);
      SCOPED_TRACE(std::to_string(derate) + (rising ? " rise" : " fall"));
      EXPECT_NEAR(timeAt(edge, 0.8) - timeAt(edge, 0.2), slew * derate, 1e-3 * slew * derate);
      EXPECT_NEAR(timeAt(edge, 0.5), edge.halfway, 1e-12 * slew);
      EXPECT_DOUBLE_EQ(edge.times.front(), 0);
      EXPECT_DOUBLE_EQ(edge.levels.front(), 0);
      EXPECT_DOUBLE_EQ(edge.levels.back(), 1);
      EXPECT_NEAR(edge.times.back(), edge.duration, 1e-12 * slew);
    }
  }

  // The two shapes are not the same edge
  auto rise = waveform.edge(1e-5, kitThresholds(1), true);
  auto fall = waveform.edge(1e-5, kitThresholds(1), false);
  EXPECT_GT(std::fabs(rise.halfway - fall.halfway), 0.05e-5);
}

TEST(DriverWaveform, RampIsTheKitRamp) {
  auto ramp = deck::DriverWaveform::ramp();
  EXPECT_TRUE(ramp.isRamp());
  EXPECT_THROW(ramp.shape(true), Error);
  auto edge = ramp.edge(6e-7, kitThresholds(1), true);
  ASSERT_EQ(edge.times.size(), 2u);
  EXPECT_DOUBLE_EQ(edge.times[0], 0);
  EXPECT_NEAR(edge.times[1], 1e-6, 1e-18);
  EXPECT_NEAR(edge.halfway, 0.5e-6, 1e-18);
  auto derated = ramp.edge(6e-7, kitThresholds(0.75), false);
  EXPECT_NEAR(derated.duration, 0.75e-6, 1e-18);
  EXPECT_THROW(ramp.edge(0, kitThresholds(1), true), Error);
  EXPECT_THROW(deck::DriverWaveform::shaped(deck::DriverShape(), test::madeUpFallingShape()), Error);
}

TEST(DriverWaveform, PwlHoldsTheRailThenFollowsTheEdge) {
  auto ramp = deck::DriverWaveform::ramp().edge(6e-7, kitThresholds(1), true);
  EXPECT_EQ(deck::edgePwl(ramp, 0, 0.4, 1e-6), "[ 0 0 1e-06 0 2e-06 0.4 ]");
  EXPECT_EQ(deck::edgePwl(ramp, 0.4, 0, 1e-6), "[ 0 0.4 1e-06 0.4 2e-06 0 ]");
  EXPECT_THROW(deck::edgePwl(ramp, 0, 0.4, 0), Error);

  auto shaped = deck::DriverWaveform::shaped(test::madeUpRisingShape(), test::madeUpFallingShape())
                    .edge(1e-6, kitThresholds(1), false);
  std::string text = deck::edgePwl(shaped, 0.4, 0, 1e-6);
  // Rail held to the start, 0.1% of a falling swing at 1e-6 + 0.088e-6 by hand, the other rail last
  EXPECT_EQ(text.rfind("[ 0 0.4 1e-06 0.4 1.088e-06 0.3996 ", 0), 0u) << text;
  EXPECT_NE(text.find(" 0 ]"), std::string::npos);
}

TEST(NldmDeck, ShapedEdgeAndDelayFromItsHalfwayPoint) {
  deck::DeckTemplate deckTemplate("arc", "{{control}}\n{{deck}}{{cell}}{{pin}}{{output}}{{models}}{{section}}"
                                         "{{netlist}}{{temperature}}{{vdd}}{{input_sources}}{{ports}}");
  deck::NldmDeck deck("arc", "sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}, {"A"}, "A", "Y");
  deck::StimulusPoint point;
  point.voltage = 0.4;
  point.slew = 1e-6;
  point.load = 2e-15;
  point.inputRises = true;
  point.outputRises = false;
  point.start = 1e-6;
  point.stop = 2e-5;
  point.maxStep = 1e-8;
  point.waveform = deck::DriverWaveform::shaped(test::madeUpRisingShape(), test::madeUpFallingShape());
  std::string text = deck.arcText(deckTemplate, {"models", "tt", "net", 25}, kitThresholds(1), {point});

  // The rising shape's 50% corner sits at start + halfway, and the delay starts from 50% of the input
  auto edge = point.waveform.edge(point.slew, kitThresholds(1), true);
  std::string halfway = deck::deckNumber(point.start + edge.halfway) + " 0.2 ";
  EXPECT_NE(text.find(halfway), std::string::npos) << text;
  EXPECT_NE(text.find("meas tran tdelay trig v(a) val=0.2 rise=1"), std::string::npos) << text;
  EXPECT_NE(text.find(" 1.1132e-06 0.0004 "), std::string::npos) << text;

  // A window that ends before the shaped edge does is refused
  point.stop = point.start + 0.9 * edge.duration;
  EXPECT_THROW(deck.arcText(deckTemplate, {"models", "tt", "net", 25}, kitThresholds(1), {point}), Error);
}

// Table

TEST(DriverShapeTable, ReadsBackWhatItWrites) {
  auto corners = measure::DriverShapeTable::read(kCases / "driver_good.csv");
  ASSERT_EQ(corners.size(), 1u);
  EXPECT_EQ(corners[0].corner, "tt_025C_0v40");
  EXPECT_DOUBLE_EQ(corners[0].rise.transition, 1.58927e-05);
  EXPECT_NO_THROW(corners[0].waveform());
  EXPECT_DOUBLE_EQ(corners[0].fo4Slew(true, 0.75), 1.58927e-05 / 0.75);

  auto text = measure::DriverShapeTable::text(corners);
  auto again = measure::DriverShapeTable::read(kCases / "driver_good.csv");
  EXPECT_EQ(measure::DriverShapeTable::text(again), text);
  EXPECT_EQ(&measure::DriverShapeTable::findCorner(corners, "tt_025C_0v40"), &corners[0]);
  EXPECT_THROW(measure::DriverShapeTable::findCorner(corners, "tt_025C_0v60"), Error);
}

TEST(DriverShapeTable, GarbledOrIncompleteTablesFail) {
  for (const char* name : {"driver_missing_level.csv", "driver_repeated_level.csv", "driver_bad_edge.csv",
                           "driver_garbled_number.csv", "driver_two_transitions.csv", "driver_without_fall.csv",
                           "driver_header_only.csv", "driver_unknown_level.csv", "driver_ragged.csv",
                           "no_such_table.csv"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(measure::DriverShapeTable::read(kCases / name), Error);
  }
}

TEST(DriverShapeTable, StageOffTheToleranceFailsItsCorner) {
  auto corners = measure::DriverShapeTable::read(kCases / "driver_stage5_off.csv");
  ASSERT_EQ(corners.size(), 1u);
  try {
    corners[0].waveform();
    ADD_FAILURE() << "a stage 0.011 slews off was accepted";
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("tt_025C_0v40 rise"), std::string::npos) << message;
    EXPECT_NE(message.find("99.9%"), std::string::npos) << message;
  }
}

// Driver deck arithmetic

TEST(DriverCharacteriser, CrossingsNormalizedByHand) {
  auto shape = test::madeUpRisingShape().times();
  std::vector<double> crossings;
  for (double time : shape)
    crossings.push_back(5e-5 + 2e-6 * time);
  auto normalized = measure::normalizedCrossings(crossings);
  ASSERT_EQ(normalized.size(), shape.size());
  for (size_t index = 0; index < shape.size(); ++index)
    EXPECT_NEAR(normalized[index], shape[index], 1e-9);
  crossings.pop_back();
  EXPECT_THROW(measure::normalizedCrossings(crossings), Error);
}

TEST(DriverCharacteriser, StepJustPastTheRuleFails) {
  EXPECT_NO_THROW(measure::requireDriverStep(0.999 * 1e-6 / 400, 1e-6, "here"));
  EXPECT_NO_THROW(measure::requireDriverStep(1e-6 / 400, 1e-6, "here"));
  EXPECT_THROW(measure::requireDriverStep(1.001 * 1e-6 / 400, 1e-6, "here"), Error);
  EXPECT_THROW(measure::requireDriverStep(0, 1e-6, "here"), Error);
}
