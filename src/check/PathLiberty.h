// ----------------------------------------------------------------------------
// PathLiberty.h
// What the paths check reads from one Liberty file
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "check/TimedPath.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// Header, pins of the path's cells, and the input slew and output load of the check. The point is the
// middle entry of each axis (index n/2 counted from 0) of the inverter's A to Y cell_rise table, so it lies
// on the file's own grid.
class PathLiberty {
public:
  // Throws when the file is missing, garbled or truncated, or lacks a cell, pin, arc or table
  static PathLiberty read(const std::filesystem::path& file, const std::vector<std::string>& cells,
                          const std::string& inverter);

  const deck::Thresholds& thresholds() const { return thresholds_; }  // fractions of the swing and the derate
  double voltage() const { return voltage_; }          // V, nom_voltage
  double temperature() const { return temperature_; }  // C, nom_temperature
  double timeScale() const { return timeScale_; }                // s per time unit
  double capacitanceScale() const { return capacitanceScale_; }  // F per capacitive load unit
  const std::map<std::string, CellPins>& cells() const { return cells_; }

  double inputSlew() const { return inputSlew_; }    // s, as the table's index gives it
  double outputLoad() const { return outputLoad_; }  // F
  const std::string& pointChoice() const { return pointChoice_; }

private:
  deck::Thresholds thresholds_;
  double voltage_ = 0;
  double temperature_ = 0;
  double timeScale_ = 0;
  double capacitanceScale_ = 0;
  std::map<std::string, CellPins> cells_;
  double inputSlew_ = 0;
  double outputLoad_ = 0;
  std::string pointChoice_;
};

}  // namespace tavlo::check
