// ----------------------------------------------------------------------------
// CycleCheckRun.h
// tavlo check cycle on one run's cycle tables
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Exit status of the check: 0 when it passed, 1 when it failed or could not run
int runCycleCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
