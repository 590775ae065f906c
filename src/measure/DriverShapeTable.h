// ----------------------------------------------------------------------------
// DriverShapeTable.h
// The driver shapes of a library, as CSV
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "deck/DriverWaveform.h"

namespace tavlo::measure {

// One edge direction of the driver deck
struct DriverEdgeRecord {
  double transition = 0;                       // s, stage 4's 20% to 80% time
  std::array<std::vector<double>, 3> stages;   // stages 3, 4 and 5: time at every shape level, in slews
};

// One near-threshold corner of the driver deck
struct DriverCorner {
  std::string corner;
  DriverEdgeRecord rise;
  DriverEdgeRecord fall;

  // Stage 4's shapes, once stages 3 and 5 agree with them (DriverShape::fromStages); throws naming the
  // corner and edge otherwise
  deck::DriverWaveform waveform() const;

  // The edge's Liberty slew: stage 4's 20% to 80% time over the library's slew derate
  double fo4Slew(bool rising, double slewDerate) const;
};

// tables/driver_LIBRARY.csv: corner, edge, transition_s, level, stage3, stage4, stage5, one row per corner,
// edge and level. The reader takes nothing else: a missing or repeated level or edge, a transition that
// differs between the rows of one edge, or a field that is not a number throws.
class DriverShapeTable {
public:
  static std::string text(const std::vector<DriverCorner>& corners);
  static void write(const std::vector<DriverCorner>& corners, const std::filesystem::path& path);
  static std::vector<DriverCorner> read(const std::filesystem::path& path);

  // The corner's record, which must exist
  static const DriverCorner& findCorner(const std::vector<DriverCorner>& corners, const std::string& corner);
};

}  // namespace tavlo::measure
