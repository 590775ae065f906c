// ----------------------------------------------------------------------------
// DriverWaveform.h
// Input edge of a corner: kit ramp or FO4 shapes
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "deck/DriverShape.h"

namespace tavlo::deck {

struct Thresholds;

// Corners of one input edge, times from the edge's start and levels as fractions of the swing completed
struct EdgeCorners {
  std::vector<double> times;   // s, the first 0
  std::vector<double> levels;  // 0 to 1
  double halfway = 0;          // s, from the start to the 50% point
  double duration = 0;         // s, from rail to rail
};

// At a corner that the kit ships, the kit's straight ramp, whose full swing lasts the slew times the derate
// over the share of the swing between the slew thresholds. At a near-threshold corner, the library's rising
// and falling FO4 shapes, each scaled so that its 20% to 80% time is the slew times the derate.
class DriverWaveform {
public:
  static DriverWaveform ramp();
  static DriverWaveform shaped(DriverShape rise, DriverShape fall);

  bool isRamp() const { return ramp_; }
  const DriverShape& shape(bool rising) const;  // throws for the ramp

  // The edge for a Liberty slew; shapeRising picks the rising or the falling shape, and with the ramp the
  // rising or the falling slew thresholds
  EdgeCorners edge(double slew, const Thresholds& thresholds, bool shapeRising) const;

private:
  bool ramp_ = true;
  DriverShape rise_;
  DriverShape fall_;
};

// PWL values for alter, "[ 0 V0 T0 V0 T1 V1 ... ]": the source holds its first rail until start, then
// follows the edge from the from rail to the to rail
std::string edgePwl(const EdgeCorners& edge, double from, double to, double start);

}  // namespace tavlo::deck
