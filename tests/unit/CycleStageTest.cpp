// ----------------------------------------------------------------------------
// CycleStageTest.cpp
// Chain sample delay and the cycle table's shape
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "flow/CycleStage.h"
#include "variation/CycleTime.h"

namespace tavlo {
namespace {

// The larger edge, whichever of the two is the larger
TEST(ChainSampleResult, DelayIsTheLargerEdgeInEitherOrder) {
  ChainSampleResult riseLarger{3, 20264, 9.5e-4, 8.2e-4, 0, 0};
  ChainSampleResult fallLarger{4, 20265, 8.2e-4, 9.5e-4, 0, 0};
  EXPECT_EQ(riseLarger.delay(), 9.5e-4);
  EXPECT_EQ(fallLarger.delay(), 9.5e-4);
}

// The stage writes and the cycle check reads the same columns; the table's place is fixed per library
TEST(CycleStage, TablePathAndColumns) {
  RunConfig config;
  config.name = "sample";
  EXPECT_EQ(cycleTablePath("root", config, "sky130_fd_sc_hdll"),
            std::filesystem::path("root/build/sample/tables/cycle_sky130_fd_sc_hdll.csv"));
  const auto& columns = variation::CycleTime::tableColumns();
  ASSERT_EQ(columns.size(), 15u);
  EXPECT_EQ(columns.front(), "row");
  EXPECT_EQ(columns[13], "cycle_s");
  EXPECT_EQ(columns.back(), "probe_current_a");
}

}  // namespace
}  // namespace tavlo
