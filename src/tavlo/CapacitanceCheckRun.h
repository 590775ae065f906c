// ----------------------------------------------------------------------------
// CapacitanceCheckRun.h
// tavlo check capacitance on one run's written libraries
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Every input pin and edge of every cell in each written Liberty file: at a corner that the kit does not ship,
// rise_capacitance and fall_capacitance against the capacitor that gives the library's inv_1 the real pin's
// 50% delay; at a corner that it ships, against the pin's quasi-static charge over swing. Exit status of the
// check: 0 when it passed, 1 when a comparison missed its bound, 2 when any part could not run.
int runCapacitanceCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
