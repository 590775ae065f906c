// ----------------------------------------------------------------------------
// CheckText.cpp
// Figures as the check runners print them
// ----------------------------------------------------------------------------
#include "tavlo/CheckText.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

namespace tavlo {

std::string percent(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f%%", 100 * fraction);
  return text;
}

std::string shortNumber(double value, const char* unit) {
  char text[40];
  std::snprintf(text, sizeof text, "%.4e %s", value, unit);
  return text;
}

bool nearlyEqual(double first, double second) {
  return std::fabs(first - second) <= 1e-9 * std::max(std::fabs(first), std::fabs(second));
}

int finishCheck(const std::string& name, bool judgedPass, bool couldNotRun) {
  bool passed = judgedPass && !couldNotRun;
  std::cout << name << (passed ? " check PASS" : " check FAIL") << std::endl;
  if (couldNotRun)
    return 2;
  return passed ? 0 : 1;
}

}  // namespace tavlo
