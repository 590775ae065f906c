// ----------------------------------------------------------------------------
// WidthScan.h
// Log grid of widths and the bracket it finds
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::margins {

// Widths from first to last, perDecade of them per decade, both ends included
std::vector<double> logGrid(double first, double last, int perDecade);

struct WidthBracket {
  double low = 0;
  double high = 0;
  double valueAtLow = 0;
  double valueAtHigh = 0;
  int count = 0;  // brackets that the scan found in all
};

// The narrowest widths whose switching voltages straddle the target. The scan is not assumed monotonic,
// since the model is binned, so every adjacent pair is looked at and the one of least width is taken.
// Throws tavlo::Error when no pair straddles, giving the range of voltages seen.
WidthBracket findBracket(const std::vector<double>& widths, const std::vector<double>& voltages, double target,
                         const std::string& where);

}  // namespace tavlo::margins
