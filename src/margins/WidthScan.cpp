// ----------------------------------------------------------------------------
// WidthScan.cpp
// Log grid of widths and the bracket it finds
// ----------------------------------------------------------------------------
#include "margins/WidthScan.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::margins {

std::vector<double> logGrid(double first, double last, int perDecade) {
  if (!(first > 0) || !(last > first) || perDecade < 1)
    throw Error("a log grid needs 0 < first < last and one or more points per decade");
  double decades = std::log10(last / first);
  int steps = int(std::ceil(decades * perDecade - 1e-9));
  std::vector<double> grid;
  for (int step = 0; step < steps; ++step)
    grid.push_back(first * std::pow(10.0, double(step) / perDecade));
  grid.push_back(last);
  return grid;
}

WidthBracket findBracket(const std::vector<double>& widths, const std::vector<double>& voltages, double target,
                         const std::string& where) {
  if (widths.size() != voltages.size() || widths.size() < 2)
    throw Error(where + ": a scan needs two or more widths, each with its voltage");
  for (size_t index = 0; index < widths.size(); ++index) {
    if (!std::isfinite(voltages[index]) || !(widths[index] > 0))
      throw Error(where + ": scan point " + std::to_string(index) + " is not a number");
    if (index > 0 && !(widths[index] > widths[index - 1]))
      throw Error(where + ": scan widths are not increasing");
  }

  WidthBracket bracket;
  for (size_t index = 0; index + 1 < widths.size(); ++index) {
    bool straddles = (voltages[index] - target) * (voltages[index + 1] - target) <= 0;
    if (!straddles)
      continue;
    if (bracket.count == 0)
      bracket = {widths[index], widths[index + 1], voltages[index], voltages[index + 1], 0};
    ++bracket.count;
  }
  if (bracket.count == 0) {
    auto [least, greatest] = std::minmax_element(voltages.begin(), voltages.end());
    throw Error(where + ": no width from " + formatNumber(widths.front()) + " to " + formatNumber(widths.back()) +
                " um brackets " + formatNumber(target) + " V; the switching voltage spans " +
                formatNumber(*least) + " to " + formatNumber(*greatest) + " V");
  }
  return bracket;
}

}  // namespace tavlo::margins
