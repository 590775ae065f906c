// ----------------------------------------------------------------------------
// MarginStage.h
// tavlo margins: the ideal inverter of a run
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

#include "flow/RunConfig.h"
#include "margins/MarginSolver.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

// build/NAME/tables/margins.csv
std::filesystem::path marginTablePath(const std::filesystem::path& root, const RunConfig& config);

// Solves every supply of the grid at each temperature of [margins] and writes the table of the corners
// solved. Unsolved corners are returned; the caller fails the run on any.
margins::MarginOutcome runMarginStage(const std::filesystem::path& root, const RunConfig& config,
                                      run::SpiceRunner& runner);

// Report section NUMBER: the table, and every corner not solved with its reason
std::string marginReportSection(const margins::MarginOutcome& outcome, int number);

}  // namespace tavlo
