// ----------------------------------------------------------------------------
// LevelsCheckTest.cpp
// Input levels against VOH and VOL within 1 mV
// ----------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <unistd.h>

#include <gtest/gtest.h>

#include "check/LevelsCheck.h"
#include "common/Error.h"
#include "common/TextFile.h"

using namespace tavlo;
using check::LevelsCheck;
using check::PinLevel;

namespace {

const std::filesystem::path casesFolder = std::filesystem::path(TAVLO_TEST_CASES) / "failures";

margins::MarginTable marginTable() {
  return margins::MarginTable({{25, 0.4, 39.78, 0.2, 0.1724, 0.2292, 0.0148, 0.3854, 1, 10}});
}

PinLevel pinLevel(bool logic, double level) {
  PinLevel pin;
  pin.library = "sky130_fd_sc_hd";
  pin.cell = "inv_1";
  pin.corner = "tt_025C_0v40";
  pin.voltage = 0.4;
  pin.temperature = 25;
  pin.pin = "A";
  pin.logic = logic;
  pin.level = level;
  return pin;
}

}  // namespace

TEST(LevelsCheck, JustInsideOneMillivoltPassesAndJustPastFails) {
  auto comparisons = LevelsCheck::compare({pinLevel(true, 0.3854 - 0.00099), pinLevel(true, 0.3854 + 0.00101),
                                           pinLevel(false, 0.0148 + 0.00099), pinLevel(false, 0.0148 - 0.00101)},
                                          marginTable());
  EXPECT_TRUE(comparisons[0].passed);
  EXPECT_FALSE(comparisons[1].passed);
  EXPECT_TRUE(comparisons[2].passed);
  EXPECT_FALSE(comparisons[3].passed);
  EXPECT_DOUBLE_EQ(comparisons[0].expected, 0.3854);
  EXPECT_DOUBLE_EQ(comparisons[2].expected, 0.0148);
}

TEST(LevelsCheck, OffsetSignFlippedIsCaught) {
  // A 1 driven at VDD + (VDD - VOH) and a 0 at -VOL
  auto comparisons = LevelsCheck::compare({pinLevel(true, 0.4146), pinLevel(false, -0.0148)}, marginTable());
  EXPECT_FALSE(comparisons[0].passed);
  EXPECT_FALSE(comparisons[1].passed);
}

TEST(LevelsCheck, WorstInEitherOrder) {
  std::vector<PinLevel> levels{pinLevel(true, 0.3850), pinLevel(false, 0.0160), pinLevel(true, 0.3856)};
  auto comparisons = LevelsCheck::compare(levels, marginTable());
  EXPECT_EQ(LevelsCheck::findWorst(comparisons), 1u);
  std::reverse(comparisons.begin(), comparisons.end());
  EXPECT_EQ(LevelsCheck::findWorst(comparisons), 1u);
  EXPECT_THROW(LevelsCheck::findWorst({}), Error);
}

TEST(LevelsCheck, LevelWithoutItsMarginRowFails) {
  auto pin = pinLevel(true, 0.5853);
  pin.voltage = 0.6;
  EXPECT_THROW(LevelsCheck::compare({pin}, marginTable()), Error);
}

TEST(LevelsCheck, MissingOrGarbledFileFails) {
  EXPECT_THROW(LevelsCheck::readLevels(casesFolder / "no_such_levels.csv"), Error);
  EXPECT_THROW(LevelsCheck::readLevels(casesFolder / "levels_garbled.csv"), Error);
  EXPECT_THROW(LevelsCheck::readLevels(casesFolder / "levels_logic_two.csv"), Error);
  EXPECT_THROW(LevelsCheck::readLevels(casesFolder / "levels_header_only.csv"), Error);
  auto levels = LevelsCheck::readLevels(casesFolder / "levels_good.csv");
  ASSERT_EQ(levels.size(), 2u);
  EXPECT_TRUE(levels[1].logic);
  EXPECT_DOUBLE_EQ(levels[1].level, 0.385364);
}
