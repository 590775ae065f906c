// ----------------------------------------------------------------------------
// ChainCheckRun.h
// tavlo check chain on one run's inv_1 tables
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// For every library that lists inv_1, at each of its corners that the kit does not ship, OpenSTA times the
// loaded 50-stage FO4 chain (check::ChainCheck::design) on the written Liberty file and ngspice simulates the
// same chain from the run's netlists, both driven by the corner's FO4 driver waveform at its FO4 slew per
// edge. Exit status of the check: 0 when it passed, 1 when a comparison missed the bound, 2 when any part
// could not run.
int runChainCheck(const std::filesystem::path& root, const RunConfig& config);

// The same check on a chain of the given number of stages
int runChainCheck(const std::filesystem::path& root, const RunConfig& config, int stages);

}  // namespace tavlo
