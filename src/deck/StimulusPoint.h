// ----------------------------------------------------------------------------
// StimulusPoint.h
// One transient of an NLDM or pilot deck
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

#include "deck/DriverWaveform.h"

namespace tavlo::kit {
class LibertyHeader;
}

namespace tavlo::deck {

// Thresholds as fractions of the swing, read from the kit's header
struct Thresholds {
  double inputRise = 0;
  double inputFall = 0;
  double outputRise = 0;
  double outputFall = 0;
  double slewLowerRise = 0;
  double slewLowerFall = 0;
  double slewUpperRise = 0;
  double slewUpperFall = 0;
  double slewDerate = 0;
};

// Last share of an NLDM window over which the supply current must be static again
constexpr double kSettleShare = 0.1;

// Share of an NLDM window at which the late supply current is read, to see a tail that is still falling
constexpr double kLateShare = 0.75;

struct StimulusPoint {
  int id = 0;
  double voltage = 0;        // V
  double slew = 0;           // input slew between the slew thresholds, s
  double load = 0;           // F
  bool inputRises = true;
  bool outputRises = false;
  bool outputHeld = false;   // the side levels hold the output, so only energy is measured
  double tailFrom = 0;       // s; when positive, only the supply charge from here to the end is measured
  std::map<std::string, bool> sideLevels;  // every other input
  double start = 0;          // start of the input ramp, s
  double stop = 0;           // end of the transient, s
  double maxStep = 0;        // s
  DriverWaveform waveform = DriverWaveform::ramp();  // the corner's input edge
};

// The header's thresholds, given in percent, as fractions, with its slew derate
Thresholds kitThresholds(const kit::LibertyHeader& header);

// Full duration of a straight ramp whose slew is measured between the slew thresholds
double rampDuration(double slew, const Thresholds& thresholds, bool rising);

}  // namespace tavlo::deck
