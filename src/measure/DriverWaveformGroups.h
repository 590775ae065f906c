// ----------------------------------------------------------------------------
// DriverWaveformGroups.h
// Liberty driver waveform groups from the input edges
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DriverShape.h"
#include "deck/StimulusPoint.h"
#include "liberty/LibraryModel.h"

namespace tavlo::measure {

// The normalized_driver_waveform groups that a written library holds and its cells name
class DriverWaveformGroups {
public:
  // The kit's straight ramp, which every cell at a kit corner names for both edges
  static constexpr const char* kRampName = "ramp";

  // A library's FO4 edge: hd_fo4_rise from sky130_fd_sc_hd, hdll_fo4_fall from sky130_fd_sc_hdll. Throws
  // unless the name is sky130_fd_sc_ followed by lower-case letters and digits.
  static std::string shapedName(const std::string& libraryName, bool rising);

  // One row per slew: the shape from rail to rail with a 20% to 80% time of the slew times the derate, at
  // DriverShape::cornerLevels()
  static liberty::DriverWaveformGroup shaped(const std::string& name, const deck::DriverShape& shape,
                                             const std::vector<double>& slews, double slewDerate);

  // One row per slew: 0, half and all of the straight ramp's duration, at levels 0, 0.5 and 1. One group
  // serves both edges, so rising and falling slew thresholds that give different durations throw.
  static liberty::DriverWaveformGroup ramp(const std::string& name, const std::vector<double>& slews,
                                           const deck::Thresholds& thresholds);
};

}  // namespace tavlo::measure
