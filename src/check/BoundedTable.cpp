// ----------------------------------------------------------------------------
// BoundedTable.cpp
// Two-axis table looked up only inside its grid
// ----------------------------------------------------------------------------
#include "check/BoundedTable.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::check {

BoundedTable::BoundedTable() : name_("an empty table"), model_(measure::TableAxis(), measure::TableAxis(), {}) {}

BoundedTable::BoundedTable(std::string name, std::vector<double> slews, std::vector<double> loads,
                           std::vector<double> values)
    : name_(std::move(name)),
      model_(measure::TableAxis("input slew of " + name_, std::move(slews)),
             measure::TableAxis("load of " + name_, std::move(loads)), std::move(values)) {}

double BoundedTable::findValue(double slew, double load) const {
  if (values().empty())
    throw Error(name_ + " has no grid to look up");
  const auto& slewAxis = slews();
  const auto& loadAxis = loads();
  if (!(slew >= slewAxis.front() && slew <= slewAxis.back()) || !(load >= loadAxis.front() && load <= loadAxis.back()))
    throw Error(name_ + " is looked up at slew " + formatNumber(slew) + " s and load " + formatNumber(load) +
                " F, outside its grid of " + formatNumber(slewAxis.front()) + " to " + formatNumber(slewAxis.back()) +
                " s and " + formatNumber(loadAxis.front()) + " to " + formatNumber(loadAxis.back()) + " F");
  return model_.findValue(slew, load);
}

double BoundedTable::findClampedValue(double slew, double load) const {
  if (values().empty())
    throw Error(name_ + " has no grid to look up");
  if (!std::isfinite(slew) || !std::isfinite(load))
    throw Error(name_ + " is looked up at a slew or load that is not finite");
  return model_.findValue(std::clamp(slew, slews().front(), slews().back()),
                          std::clamp(load, loads().front(), loads().back()));
}

}  // namespace tavlo::check
