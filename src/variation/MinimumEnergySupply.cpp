// ----------------------------------------------------------------------------
// MinimumEnergySupply.cpp
// Supply of least energy per operation over a grid
// ----------------------------------------------------------------------------
#include "variation/MinimumEnergySupply.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo::variation {

namespace {

// Supplies closer than this are one supply given twice
constexpr double kSameSupply = 1e-9;  // V

std::string volts(double supply) { return formatted(supply, "%.3f") + " V"; }

}  // namespace

MinimumEnergySupply::MinimumEnergySupply(std::vector<SupplyEnergy> grid) : grid_(std::move(grid)) {
  if (grid_.empty())
    throw Error("minimum-energy supply: no supply given");
  for (const auto& point : grid_)
    if (!std::isfinite(point.supply) || !(point.supply > 0) || !std::isfinite(point.energy) || !(point.energy > 0))
      throw Error("minimum-energy supply: " + formatNumber(point.energy) + " J at " + formatNumber(point.supply) +
                  " V is not a positive energy at a positive supply");

  // Ascending supplies, each once
  std::sort(grid_.begin(), grid_.end(),
            [](const SupplyEnergy& left, const SupplyEnergy& right) { return left.supply < right.supply; });
  for (size_t index = 1; index < grid_.size(); ++index)
    if (grid_[index].supply - grid_[index - 1].supply < kSameSupply)
      throw Error("minimum-energy supply: supply " + formatNumber(grid_[index].supply) + " V is given twice");

  // Least energy, the lower supply of equal ones
  for (size_t index = 1; index < grid_.size(); ++index)
    if (grid_[index].energy < grid_[least_].energy)
      least_ = index;

  if (grid_.size() == 1) {
    place_ = Place::OneSupply;
    return;
  }
  if (least_ == 0) {
    place_ = Place::AtOrBelow;
    supply_ = grid_.front().supply;
    return;
  }
  if (least_ == grid_.size() - 1) {
    place_ = Place::AtOrAbove;
    supply_ = grid_.back().supply;
    return;
  }

  // Vertex of the parabola through the least point and its neighbours. The lower neighbour lies strictly
  // above the least, so the denominator is positive.
  place_ = Place::Inside;
  const auto& below = grid_[least_ - 1];
  const auto& centre = grid_[least_];
  const auto& above = grid_[least_ + 1];
  double stepBelow = centre.supply - below.supply;
  double stepAbove = above.supply - centre.supply;
  double riseBelow = below.energy - centre.energy;
  double riseAbove = above.energy - centre.energy;
  supply_ = centre.supply + 0.5 * (riseBelow * stepAbove * stepAbove - riseAbove * stepBelow * stepBelow) /
                                (riseBelow * stepAbove + riseAbove * stepBelow);
}

double MinimumEnergySupply::supply() const {
  if (place_ == Place::OneSupply)
    throw Error("minimum-energy supply: a grid of one supply has no minimum");
  return supply_;
}

std::string MinimumEnergySupply::text() const {
  switch (place_) {
  case Place::Inside:
    return volts(supply_);
  case Place::AtOrBelow:
    return "at or below " + volts(supply_);
  case Place::AtOrAbove:
    return "at or above " + volts(supply_);
  case Place::OneSupply:
    break;
  }
  return "one supply only";
}

}  // namespace tavlo::variation
