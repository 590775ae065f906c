// ----------------------------------------------------------------------------
// EnergyCheckRun.h
// tavlo check energy on one run's written libraries
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Every internal_power table of every cell in each written Liberty file, interpolated at two points off its
// grid, against direct ngspice runs of the same NLDM deck with a window four times the characteriser's longest.
// Exit status of the check: 0 when it passed, 1 when a point missed its bound, 2 when any part could not run.
int runEnergyCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
