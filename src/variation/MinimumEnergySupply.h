// ----------------------------------------------------------------------------
// MinimumEnergySupply.h
// Supply of least energy per operation over a grid
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::variation {

// Mean energy per operation at one grid supply
struct SupplyEnergy {
  double supply = 0;  // V
  double energy = 0;  // J
};

// The grid supply of least mean energy, refined by the vertex of the parabola through it and its two
// neighbours. A least energy at the grid's lowest or highest supply only bounds the minimum, and a grid
// of one supply has none. Of equal least energies the lower supply counts.
class MinimumEnergySupply {
public:
  enum class Place { Inside, AtOrBelow, AtOrAbove, OneSupply };

  // Supplies in any order. Throws on an empty grid, a repeated supply, or a supply or energy that is not
  // a positive number.
  explicit MinimumEnergySupply(std::vector<SupplyEnergy> grid);

  Place place() const { return place_; }

  // The grid point of least energy
  const SupplyEnergy& least() const { return grid_[least_]; }

  // V, the parabola's vertex inside the grid or the bound at either end; throws for one supply
  double supply() const;

  // "0.458 V", "at or below 0.400 V", "at or above 0.625 V" or "one supply only"
  std::string text() const;

private:
  std::vector<SupplyEnergy> grid_;  // ascending supply
  size_t least_ = 0;
  Place place_ = Place::OneSupply;
  double supply_ = 0;
};

}  // namespace tavlo::variation
