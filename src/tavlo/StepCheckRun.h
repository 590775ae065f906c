// ----------------------------------------------------------------------------
// StepCheckRun.h
// tavlo check step on one run's Monte Carlo chain
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Sample 0 of each [montecarlo] library's chain at its first supply, at the chain pass's step and at a
// fiftieth of the nominal chain's fastest transition. Exit status 0 when every delay agrees within 0.1%,
// 1 when one does not or the check could not run.
int runStepCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
