// ----------------------------------------------------------------------------
// CheckText.h
// Figures as the check runners print them
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo {

// 0.0123 gives 1.23%
std::string percent(double fraction);

// 1.5e-6 and "s" give 1.5000e-06 s
std::string shortNumber(double value, const char* unit);

// Equal within a part in 1e9 of the larger, for figures that a file and a name both give
bool nearlyEqual(double first, double second);

// Prints "NAME check PASS" or "NAME check FAIL" as the last line and gives the exit status: 0 on a pass, 1 on
// a judged miss, 2 when anything could not run
int finishCheck(const std::string& name, bool judgedPass, bool couldNotRun);

}  // namespace tavlo
