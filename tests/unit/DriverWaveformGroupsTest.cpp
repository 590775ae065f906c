// ----------------------------------------------------------------------------
// DriverWaveformGroupsTest.cpp
// Driver waveform groups from shapes, ramps and names
// ----------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "MadeUpDriverShapes.h"
#include "common/Error.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/DriverWaveformGroups.h"

namespace tavlo::measure {
namespace {

using test::madeUpFallingShape;
using test::madeUpRisingShape;
using test::timeAtLevel;

const std::vector<double> kSlews{1.0e-11, 7.0e-11, 1.5e-9};

// 20% and 80% slew thresholds on both edges, as the kit gives them
deck::Thresholds kitLikeThresholds(double slewDerate) {
  deck::Thresholds thresholds;
  thresholds.inputRise = thresholds.inputFall = thresholds.outputRise = thresholds.outputFall = 0.5;
  thresholds.slewLowerRise = thresholds.slewLowerFall = 0.2;
  thresholds.slewUpperRise = thresholds.slewUpperFall = 0.8;
  thresholds.slewDerate = slewDerate;
  return thresholds;
}

std::vector<double> row(const liberty::DriverWaveformGroup& group, size_t index) {
  const size_t columns = group.levels.size();
  return {group.times.begin() + index * columns, group.times.begin() + (index + 1) * columns};
}

// Names

TEST(DriverWaveformGroupsTest, ShapedNameFromLibrary) {
  EXPECT_EQ(DriverWaveformGroups::shapedName("sky130_fd_sc_hd", true), "hd_fo4_rise");
  EXPECT_EQ(DriverWaveformGroups::shapedName("sky130_fd_sc_hd", false), "hd_fo4_fall");
  EXPECT_EQ(DriverWaveformGroups::shapedName("sky130_fd_sc_hdll", true), "hdll_fo4_rise");
  EXPECT_EQ(DriverWaveformGroups::shapedName("sky130_fd_sc_hdll", false), "hdll_fo4_fall");
  EXPECT_EQ(std::string(DriverWaveformGroups::kRampName), "ramp");
}

TEST(DriverWaveformGroupsTest, ShapedNameRejectsOtherNames) {
  for (const char* name : {"nokit_fd_sc_hd", "sky130_fd_sc_", "sky130_fd_sc", "", "sky130_fd_sc_HD",
                           "sky130_fd_sc_hd__tt_025C_0v40", "xsky130_fd_sc_hd", "sky130_fd_sc_hd "}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(DriverWaveformGroups::shapedName(name, true), Error);
    EXPECT_THROW(DriverWaveformGroups::shapedName(name, false), Error);
  }
}

// Test helper

TEST(DriverWaveformGroupsTest, TimeAtLevelInterpolates) {
  const std::vector<double> levels{0, 0.25, 0.7, 1};
  const std::vector<double> times{0, 3, 5, 11};
  EXPECT_DOUBLE_EQ(timeAtLevel(levels, times, 0.25), 3);
  EXPECT_DOUBLE_EQ(timeAtLevel(levels, times, 0.1), 1.2);
  EXPECT_DOUBLE_EQ(timeAtLevel(levels, times, 0.4), 3 + 2 * 0.15 / 0.45);
  EXPECT_DOUBLE_EQ(timeAtLevel(levels, times, 0.9), 5 + 6 * 0.2 / 0.3);
  EXPECT_DOUBLE_EQ(timeAtLevel(levels, times, 1), 11);
  EXPECT_THROW(timeAtLevel(levels, times, 1.01), std::invalid_argument);
  EXPECT_THROW(timeAtLevel(levels, {0, 1}, 0.5), std::invalid_argument);
}

// Shaped groups

TEST(DriverWaveformGroupsTest, ShapedRowsAreTheScaledShape) {
  const deck::DriverShape rising = madeUpRisingShape();
  const deck::DriverShape falling = madeUpFallingShape();
  for (double slewDerate : {1.0, 0.75}) {
    SCOPED_TRACE(slewDerate);
    const auto rise = DriverWaveformGroups::shaped("hd_fo4_rise", rising, kSlews, slewDerate);
    const auto fall = DriverWaveformGroups::shaped("hd_fo4_fall", falling, kSlews, slewDerate);
    EXPECT_EQ(rise.name, "hd_fo4_rise");
    EXPECT_EQ(rise.slews, kSlews);
    EXPECT_EQ(rise.levels, deck::DriverShape::cornerLevels());
    ASSERT_EQ(rise.times.size(), kSlews.size() * rise.levels.size());
    ASSERT_EQ(fall.times.size(), rise.times.size());

    for (size_t index = 0; index < kSlews.size(); ++index) {
      SCOPED_TRACE(index);
      const double width = kSlews[index] * slewDerate;
      EXPECT_EQ(row(rise, index), rising.cornerTimes(width));
      EXPECT_EQ(row(fall, index), falling.cornerTimes(width));
      EXPECT_EQ(row(rise, index).front(), 0);

      // 20% to 80% time is the slew times the derate, 50% where the shape puts it
      for (const auto* group : {&rise, &fall}) {
        const std::vector<double> times = row(*group, index);
        const double span = timeAtLevel(group->levels, times, 0.8) - timeAtLevel(group->levels, times, 0.2);
        EXPECT_NEAR(span, width, 1e-3 * width);
      }
      EXPECT_NEAR(timeAtLevel(rise.levels, row(rise, index), 0.5), rising.halfwayTime(width), 1e-9 * width);

      // The two edges differ in both tails, rail to 50% and 50% to rail
      const double riseHalfway = timeAtLevel(rise.levels, row(rise, index), 0.5);
      const double fallHalfway = timeAtLevel(fall.levels, row(fall, index), 0.5);
      EXPECT_GT(std::fabs(riseHalfway - fallHalfway), 0.05 * width);
      EXPECT_GT(std::fabs((row(rise, index).back() - riseHalfway) - (row(fall, index).back() - fallHalfway)),
                0.05 * width);
    }
  }
}

TEST(DriverWaveformGroupsTest, ShapedRejectsBadInput) {
  const deck::DriverShape shape = madeUpRisingShape();
  const double notANumber = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(DriverWaveformGroups::shaped("x", deck::DriverShape(), kSlews, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, kSlews, 0), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, kSlews, -0.75), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, kSlews, notANumber), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {}, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {0, 1e-10}, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {-1e-12, 1e-10}, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {1e-10, 1e-10}, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {2e-10, 1e-10}, 1), Error);
  EXPECT_THROW(DriverWaveformGroups::shaped("x", shape, {1e-10, notANumber}, 1), Error);
  EXPECT_NO_THROW(DriverWaveformGroups::shaped("x", shape, {1e-10, std::nextafter(1e-10, 1.0)}, 1));
  EXPECT_NO_THROW(DriverWaveformGroups::shaped("x", shape, {1e-10}, 1));
}

// Ramp groups

// slew 0.3 ns over the 60% between 20% and 80% is a 0.5 ns ramp, and with the derate 0.75 a 0.375 ns one
TEST(DriverWaveformGroupsTest, RampHandCalculation) {
  const auto hd = DriverWaveformGroups::ramp("ramp", {0.3e-9}, kitLikeThresholds(1.0));
  EXPECT_EQ(hd.name, "ramp");
  EXPECT_EQ(hd.slews, std::vector<double>{0.3e-9});
  EXPECT_EQ(hd.levels, (std::vector<double>{0, 0.5, 1}));
  ASSERT_EQ(hd.times.size(), 3u);
  EXPECT_EQ(hd.times[0], 0);
  EXPECT_NEAR(hd.times[1], 0.25e-9, 1e-21);
  EXPECT_NEAR(hd.times[2], 0.5e-9, 1e-21);

  const auto hdll = DriverWaveformGroups::ramp("ramp", {0.1e-9, 0.3e-9}, kitLikeThresholds(0.75));
  ASSERT_EQ(hdll.times.size(), 6u);
  EXPECT_NEAR(hdll.times[2], 0.125e-9, 1e-21);
  EXPECT_EQ(hdll.times[3], 0);
  EXPECT_NEAR(hdll.times[4], 0.1875e-9, 1e-21);
  EXPECT_NEAR(hdll.times[5], 0.375e-9, 1e-21);
}

TEST(DriverWaveformGroupsTest, RampRejectsUnequalEdgesAndBadSlews) {
  deck::Thresholds thresholds = kitLikeThresholds(1.0);
  thresholds.slewLowerFall = 0.1;
  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", kSlews, thresholds), Error);
  thresholds = kitLikeThresholds(1.0);
  thresholds.slewUpperRise = 0.9;
  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", kSlews, thresholds), Error);

  // Both edges moved alike give one ramp
  thresholds.slewLowerRise = thresholds.slewLowerFall = 0.1;
  thresholds.slewUpperRise = thresholds.slewUpperFall = 0.9;
  EXPECT_NO_THROW(DriverWaveformGroups::ramp("ramp", kSlews, thresholds));

  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", kSlews, deck::Thresholds()), Error);
  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", {}, kitLikeThresholds(1.0)), Error);
  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", {0, 1e-10}, kitLikeThresholds(1.0)), Error);
  EXPECT_THROW(DriverWaveformGroups::ramp("ramp", {2e-10, 1e-10}, kitLikeThresholds(1.0)), Error);
}

// The kit's own ramp follows the same rule, to the rounding of its file
TEST(DriverWaveformGroupsTest, MatchesKitRamp) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  const auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  const auto library = kit::LibertyReader::readFile(location.libertyFile(kit::KitLocation::kReferenceCorner));
  const auto header = kit::LibertyHeader::read(*library);
  const auto& kitRamp = header.findDriverWaveform("ramp");

  const auto group = DriverWaveformGroups::ramp("ramp", kitRamp.slews, deck::kitThresholds(header));
  EXPECT_EQ(group.levels, kitRamp.levels);
  ASSERT_EQ(group.times.size(), kitRamp.times.size());
  for (size_t index = 0; index < group.times.size(); ++index)
    EXPECT_NEAR(group.times[index], kitRamp.times[index], 1e-5 * kitRamp.times[index]) << index;
}

}  // namespace
}  // namespace tavlo::measure
