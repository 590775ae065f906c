// ----------------------------------------------------------------------------
// MappingCheckRun.h
// tavlo check mapping on one run's written libraries
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Exit status of the check: 0 when it passed, 1 when it failed or could not run
int runMappingCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
