// ----------------------------------------------------------------------------
// LevelsCheckRun.h
// tavlo check levels on one run's failure benches
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Exit status of the check: 0 when it passed, 1 when it failed or could not run
int runLevelsCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
