// ----------------------------------------------------------------------------
// RunReport.h
// Short Markdown report of one run
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "flow/LibraryRun.h"

namespace tavlo {

std::string writeRunReport(const std::string& runName, const std::vector<LibraryOutcome>& libraries);

}  // namespace tavlo
