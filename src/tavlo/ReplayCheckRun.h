// ----------------------------------------------------------------------------
// ReplayCheckRun.h
// tavlo replay: deck-per-sample runs and the replay check
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Replays the configured samples and compares them with the looped failure pass. Exit status: 0 when it
// passed, 1 on a judged miss, 2 when anything could not run.
int runReplayCheck(const std::filesystem::path& root, const RunConfig& config, int workers);

}  // namespace tavlo
