// ----------------------------------------------------------------------------
// MinimumEnergySupplyTest.cpp
// Minimum-energy supply over a grid of mean energies
// ----------------------------------------------------------------------------
#include <algorithm>
#include <vector>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "variation/MinimumEnergySupply.h"

using namespace tavlo;
using variation::MinimumEnergySupply;
using variation::SupplyEnergy;

namespace {

// Energies in fJ over 0.400 to 0.525 V, least at 0.450 V: 3.0 below it and 2.5 above
std::vector<SupplyEnergy> insideGrid() {
  return {{0.400, 4.0e-15}, {0.425, 3.0e-15}, {0.450, 2.0e-15}, {0.475, 2.5e-15}, {0.500, 3.5e-15}, {0.525, 5e-15}};
}

}  // namespace

// Through (0.425, 3), (0.450, 2) and (0.475, 2.5) the vertex lies at 0.450 + 0.5 (1 - 0.5) 0.025 / (1 + 0.5)
// = 0.45416667 V
TEST(MinimumEnergySupply, VertexOfTheParabolaByHand) {
  MinimumEnergySupply minimum(insideGrid());
  EXPECT_EQ(minimum.place(), MinimumEnergySupply::Place::Inside);
  EXPECT_NEAR(minimum.supply(), 0.45416667, 1e-8);
  EXPECT_DOUBLE_EQ(minimum.least().supply, 0.450);
  EXPECT_DOUBLE_EQ(minimum.least().energy, 2.0e-15);
  EXPECT_EQ(minimum.text(), "0.454 V");
}

// On an uneven grid, (0.40, 3), (0.45, 1), (0.60, 4) in fJ: the parabola y = 1 + a (x - 0.45)^2 + b (x - 0.45)
// through them has a = 300 and b = -25, so its vertex is at 0.45 - b / 2a = 0.45 + 25 / 600 V
TEST(MinimumEnergySupply, VertexOnAnUnevenGrid) {
  MinimumEnergySupply minimum({{0.60, 4e-15}, {0.40, 3e-15}, {0.45, 1e-15}});
  EXPECT_NEAR(minimum.supply(), 0.45 + 25.0 / 600.0, 1e-9);
  EXPECT_EQ(minimum.text(), "0.492 V");
}

TEST(MinimumEnergySupply, OrderOfTheSuppliesDoesNotMatter) {
  auto grid = insideGrid();
  double ascending = MinimumEnergySupply(grid).supply();
  std::reverse(grid.begin(), grid.end());
  EXPECT_DOUBLE_EQ(MinimumEnergySupply(grid).supply(), ascending);
  std::vector<SupplyEnergy> shuffled{grid[2], grid[5], grid[0], grid[3], grid[1], grid[4]};
  EXPECT_DOUBLE_EQ(MinimumEnergySupply(shuffled).supply(), ascending);
}

// Least at either end is a bound, never refined; one step inside it is refined
TEST(MinimumEnergySupply, LeastAtEitherEndIsABound) {
  MinimumEnergySupply low({{0.450, 2.0e-15}, {0.400, 1.9e-15}, {0.625, 4e-15}});
  EXPECT_EQ(low.place(), MinimumEnergySupply::Place::AtOrBelow);
  EXPECT_DOUBLE_EQ(low.supply(), 0.400);
  EXPECT_EQ(low.text(), "at or below 0.400 V");

  MinimumEnergySupply high({{0.600, 2.0e-15}, {0.625, 1.9e-15}, {0.400, 4e-15}});
  EXPECT_EQ(high.place(), MinimumEnergySupply::Place::AtOrAbove);
  EXPECT_DOUBLE_EQ(high.supply(), 0.625);
  EXPECT_EQ(high.text(), "at or above 0.625 V");

  MinimumEnergySupply inside({{0.450, 1.9e-15}, {0.400, 2.0e-15}, {0.625, 4e-15}});
  EXPECT_EQ(inside.place(), MinimumEnergySupply::Place::Inside);

  // Two supplies can only bound
  EXPECT_EQ(MinimumEnergySupply({{0.400, 2e-15}, {0.425, 1e-15}}).text(), "at or above 0.425 V");
  EXPECT_EQ(MinimumEnergySupply({{0.425, 2e-15}, {0.400, 1e-15}}).text(), "at or below 0.400 V");
}

// Equal least energies count at the lower supply, whichever comes first
TEST(MinimumEnergySupply, EqualLeastEnergiesTakeTheLowerSupply) {
  std::vector<SupplyEnergy> grid{{0.400, 3e-15}, {0.425, 2e-15}, {0.450, 2e-15}, {0.475, 3e-15}};
  for (int order = 0; order < 2; ++order) {
    MinimumEnergySupply minimum(grid);
    EXPECT_DOUBLE_EQ(minimum.least().supply, 0.425);
    EXPECT_NEAR(minimum.supply(), 0.4375, 1e-12);
    std::reverse(grid.begin(), grid.end());
  }
}

TEST(MinimumEnergySupply, OneSupplyHasNoMinimum) {
  MinimumEnergySupply minimum({{0.400, 2e-15}});
  EXPECT_EQ(minimum.place(), MinimumEnergySupply::Place::OneSupply);
  EXPECT_EQ(minimum.text(), "one supply only");
  EXPECT_THROW(minimum.supply(), Error);
}

TEST(MinimumEnergySupply, RepeatedSupplyOrBadEnergyIsTurnedDown) {
  EXPECT_THROW(MinimumEnergySupply({{0.400, 2e-15}, {0.425, 1e-15}, {0.400, 3e-15}}), Error);
  EXPECT_THROW(MinimumEnergySupply({{0.400, 2e-15}, {0.425, 0}, {0.450, 3e-15}}), Error);
  EXPECT_THROW(MinimumEnergySupply({{0.400, 2e-15}, {0.425, -1e-15}, {0.450, 3e-15}}), Error);
  EXPECT_THROW(MinimumEnergySupply({{0.400, 2e-15}, {0, 1e-15}}), Error);
  EXPECT_THROW(MinimumEnergySupply(std::vector<SupplyEnergy>{}), Error);
}
