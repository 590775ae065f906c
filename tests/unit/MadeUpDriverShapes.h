// ----------------------------------------------------------------------------
// MadeUpDriverShapes.h
// Made-up rising and falling driver shapes for tests
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <stdexcept>
#include <vector>

#include "deck/DriverShape.h"

namespace tavlo::test {

// Times at DriverShape::levels() in slews from the 50% point. The rising shape's tails last 0.9 and 2.1 slews
// beyond 20% and 80%, the falling one's 0.7 and 1.6, and their 50% points sit at different places between 20%
// and 80%, so that the two rows of a library differ everywhere but at 50%.
inline deck::DriverShape madeUpRisingShape() {
  return deck::DriverShape({-1.35,   -1.2368, -1.087,  -0.9731, -0.8585, -0.7907, -0.704,  -0.6336, -0.5822,
                            -0.5068, -0.45,   -0.3566, -0.275,  -0.2009, -0.1316, -0.0651, 0,       0.0796,
                            0.1609,  0.2456,  0.3362,  0.4359,  0.55,    0.6825,  0.8585,  0.9783,  1.1427,
                            1.345,   1.5031,  1.7706,  2.0362,  2.3859,  2.65});
}

inline deck::DriverShape madeUpFallingShape() {
  return deck::DriverShape({-1.25,   -1.162,  -1.0454, -0.9569, -0.8677, -0.815,  -0.7476, -0.6928, -0.6528,
                            -0.5942, -0.55,   -0.4359, -0.3362, -0.2456, -0.1609, -0.0796, 0,       0.0651,
                            0.1316,  0.2009,  0.275,   0.3566,  0.45,    0.551,   0.685,   0.7764,  0.9016,
                            1.0557,  1.1762,  1.38,    1.5824,  1.8488,  2.05});
}

// Time at which a row of times over rising levels reaches level, on straight lines between its points
inline double timeAtLevel(const std::vector<double>& levels, const std::vector<double>& times, double level) {
  if (levels.size() != times.size() || levels.size() < 2)
    throw std::invalid_argument("a row needs one time per level, two or more");
  for (std::size_t index = 1; index < levels.size(); ++index)
    if (level <= levels[index] && level >= levels[index - 1])
      return times[index - 1] + (times[index] - times[index - 1]) * (level - levels[index - 1]) /
                                    (levels[index] - levels[index - 1]);
  throw std::invalid_argument("level outside the row");
}

}  // namespace tavlo::test
