// ----------------------------------------------------------------------------
// BoundedTable.h
// Two-axis table looked up only inside its grid
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "measure/TableModel.h"

namespace tavlo::check {

// A written table in SI units, values holding slews.size() rows of loads.size() entries. A second calculation
// takes a figure only between grid points, so a lookup outside the grid throws; the clamped lookup serves
// estimates such as a transient's window.
class BoundedTable {
public:
  // An empty table, which every lookup refuses
  BoundedTable();

  // Throws unless both axes hold two or more strictly increasing finite values and every value is finite
  BoundedTable(std::string name, std::vector<double> slews, std::vector<double> loads, std::vector<double> values);

  // Bilinear between the four grid points around (slew, load); throws outside the grid
  double findValue(double slew, double load) const;

  // The same with slew and load first moved onto the grid's edges
  double findClampedValue(double slew, double load) const;

  const std::string& name() const { return name_; }
  const std::vector<double>& slews() const { return model_.axis1().values(); }
  const std::vector<double>& loads() const { return model_.axis2().values(); }
  const std::vector<double>& values() const { return model_.values(); }

private:
  std::string name_;
  measure::TableModel model_;
};

}  // namespace tavlo::check
