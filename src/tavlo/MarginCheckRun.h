// ----------------------------------------------------------------------------
// MarginCheckRun.h
// tavlo check margins on one run's margin table
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Exit status of the check: 0 when it passed, 1 when it failed or could not run
int runMarginCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
