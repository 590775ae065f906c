// ----------------------------------------------------------------------------
// DriverWaveform.cpp
// Input edge of a corner: kit ramp or FO4 shapes
// ----------------------------------------------------------------------------
#include "deck/DriverWaveform.h"

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"
#include "deck/StimulusPoint.h"

namespace tavlo::deck {

DriverWaveform DriverWaveform::ramp() { return DriverWaveform(); }

DriverWaveform DriverWaveform::shaped(DriverShape rise, DriverShape fall) {
  if (rise.empty() || fall.empty())
    throw Error("a shaped driver waveform needs a rising and a falling shape");
  DriverWaveform waveform;
  waveform.ramp_ = false;
  waveform.rise_ = std::move(rise);
  waveform.fall_ = std::move(fall);
  return waveform;
}

const DriverShape& DriverWaveform::shape(bool rising) const {
  if (ramp_)
    throw Error("the kit's ramp has no driver shape");
  return rising ? rise_ : fall_;
}

EdgeCorners DriverWaveform::edge(double slew, const Thresholds& thresholds, bool shapeRising) const {
  if (!(slew > 0) || !(thresholds.slewDerate > 0))
    throw Error("an input edge needs a positive slew and derate, got " + formatNumber(slew) + " and " +
                formatNumber(thresholds.slewDerate));
  double width = slew * thresholds.slewDerate;
  EdgeCorners corners;
  if (ramp_) {
    double duration = rampDuration(slew, thresholds, shapeRising);
    corners.times = {0, duration};
    corners.levels = {0, 1};
    corners.halfway = duration / 2;
    corners.duration = duration;
    return corners;
  }
  const DriverShape& chosen = shape(shapeRising);
  corners.times = chosen.cornerTimes(width);
  corners.levels = DriverShape::cornerLevels();
  corners.halfway = chosen.halfwayTime(width);
  corners.duration = chosen.duration(width);
  return corners;
}

std::string edgePwl(const EdgeCorners& edge, double from, double to, double start) {
  if (edge.times.size() != edge.levels.size() || edge.times.size() < 2)
    throw Error("an input edge needs matching times and levels, two or more");
  if (!(start > 0))
    throw Error("an input edge must start after time 0, got " + formatNumber(start));
  std::string text = "[ 0 " + deckNumber(from);
  for (size_t index = 0; index < edge.times.size(); ++index)
    text += " " + deckNumber(start + edge.times[index]) + " " + deckNumber(from + (to - from) * edge.levels[index]);
  return text + " ]";
}

}  // namespace tavlo::deck
