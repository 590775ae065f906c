// ----------------------------------------------------------------------------
// RemcircCheckRun.h
// tavlo check remcirc on one run's Monte Carlo chain
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Samples 0 to 4 of the first [montecarlo] library's chain at its first supply, in one deck with remcirc
// after each sample and in the same deck without it. Exit status 0 when every delay echoes the same text,
// 1 when one does not or the check could not run. Both decks' largest resident memory is printed.
int runRemcircCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
