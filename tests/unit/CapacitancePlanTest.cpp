// ----------------------------------------------------------------------------
// CapacitancePlanTest.cpp
// Side levels, windows and settling of capacitance points
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "measure/ArcFinder.h"
#include "measure/CapacitancePlan.h"
#include "measure/LogicFunction.h"

using namespace tavlo;

namespace {

deck::Thresholds kitThresholds(double derate) { return {0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, derate}; }

}  // namespace

TEST(CapacitancePlan, SideLevelsSensitiseThePin) {
  auto arcs = measure::findArcs(measure::LogicFunction("!(A&B)"), {"A", "B"}, "Y");
  EXPECT_EQ(measure::capacitanceSideLevels(arcs, "A"), (std::map<std::string, bool>{{"B", true}}));
  EXPECT_EQ(measure::capacitanceSideLevels(arcs, "B"), (std::map<std::string, bool>{{"A", true}}));
  auto nor = measure::findArcs(measure::LogicFunction("!(A|B)"), {"A", "B"}, "Y");
  EXPECT_EQ(measure::capacitanceSideLevels(nor, "B"), (std::map<std::string, bool>{{"A", false}}));
  EXPECT_THROW(measure::capacitanceSideLevels(arcs, "C"), Error);
}

TEST(CapacitancePlan, DriverTakesTheOtherEdgeAndItsSlew) {
  measure::Fo4Slews slews{2e-6, 1e-6};
  auto rising = measure::planCapacitancePoint(0.4, true, slews, {}, deck::DriverWaveform::ramp(), kitThresholds(1), 1);
  EXPECT_DOUBLE_EQ(rising.driverSlew, 1e-6);
  auto falling = measure::planCapacitancePoint(0.4, false, slews, {}, deck::DriverWaveform::ramp(), kitThresholds(1), 1);
  EXPECT_DOUBLE_EQ(falling.driverSlew, 2e-6);

  // By hand for the rising pin: ramp 1e-6 / 0.6, window past it by ten of the pin's 2e-6, step a fiftieth of 1e-6
  double ramp = 1e-6 / 0.6;
  EXPECT_NEAR(rising.start, 0.05 * ramp, 1e-18);
  EXPECT_NEAR(rising.stop, 0.05 * ramp + ramp + 10 * 2e-6, 1e-15);
  EXPECT_NEAR(rising.maxStep, 1e-6 / 50, 1e-18);
  auto longer = measure::planCapacitancePoint(0.4, true, slews, {}, deck::DriverWaveform::ramp(), kitThresholds(1), 4);
  EXPECT_NEAR(longer.stop - longer.start, 4 * (rising.stop - rising.start), 1e-15);
  EXPECT_THROW(measure::planCapacitancePoint(0.4, true, {0, 1e-6}, {}, deck::DriverWaveform::ramp(), kitThresholds(1), 1),
               Error);
}

TEST(CapacitancePlan, SettledJustInsideTheShare) {
  EXPECT_TRUE(measure::settledOnRail(0.4 - 0.0039, 0.4, true));
  EXPECT_FALSE(measure::settledOnRail(0.4 - 0.0041, 0.4, true));
  EXPECT_TRUE(measure::settledOnRail(0.0039, 0.4, false));
  EXPECT_FALSE(measure::settledOnRail(0.0041, 0.4, false));
  EXPECT_FALSE(measure::settledOnRail(0.4, 0.4, false));
  EXPECT_FALSE(measure::settledOnRail(0, 0.4, true));
  EXPECT_FALSE(measure::settledOnRail(std::nan(""), 0.4, true));
}
