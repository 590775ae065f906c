// ----------------------------------------------------------------------------
// ModelsCheckRun.h
// tavlo check models on one run
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>

#include "flow/RunConfig.h"

namespace tavlo {

// Fixed decks on the kit's combined library and on the run's model library: one NLDM point per cell of every
// library at its 0.40 V and 1.80 V corners, and the chain of every library of [montecarlo] with its first
// Monte Carlo sample at the first supply. Every echoed value must be identical as text. Exit 0 on a pass, 1 on
// a difference, 2 when a deck cannot run or a file cannot be read.
int runModelsCheck(const std::filesystem::path& root, const RunConfig& config);

}  // namespace tavlo
