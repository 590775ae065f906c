// ----------------------------------------------------------------------------
// ChainCheckRun.h
// tavlo check chain on one run's nominal chains
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "tavlo/RunConfig.h"

namespace tavlo {

// OpenSTA times the 50-stage FO4 chain with the Liberty of every library with failure_cells, at each corner
// of [failures] that the run also wrote, and compares it with tables/chain_LIBRARY.csv. Exit status of the
// check: 0 when it passed, 1 when a comparison missed the bound, 2 when any part could not run.
int runChainCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
