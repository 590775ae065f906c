// ----------------------------------------------------------------------------
// LargestError.h
// The comparison whose error is largest in magnitude
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <string>
#include <vector>

#include "common/Error.h"

namespace tavlo::check {

// Index of the first comparison with the largest |error|; throws for none. Comparison has a member error.
template <typename Comparison>
size_t findLargestError(const std::vector<Comparison>& comparisons, const std::string& check) {
  if (comparisons.empty())
    throw Error(check + " check: nothing to compare");
  size_t worst = 0;
  for (size_t index = 1; index < comparisons.size(); ++index)
    if (std::fabs(comparisons[index].error) > std::fabs(comparisons[worst].error))
      worst = index;
  return worst;
}

}  // namespace tavlo::check
