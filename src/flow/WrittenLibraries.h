// ----------------------------------------------------------------------------
// WrittenLibraries.h
// What a run configuration's libraries left in build/RUN
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <vector>

#include "check/WrittenLibrary.h"
#include "flow/RunConfig.h"

namespace tavlo {

// Paths only: a check that reads a missing file fails there, naming it
std::vector<check::WrittenLibrary> writtenLibraries(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
