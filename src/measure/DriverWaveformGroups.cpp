// ----------------------------------------------------------------------------
// DriverWaveformGroups.cpp
// Liberty driver waveform groups from the input edges
// ----------------------------------------------------------------------------
#include "measure/DriverWaveformGroups.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::measure {

namespace {

const std::string kLibraryPrefix = "sky130_fd_sc_";

// Ramp durations of the two edges may differ by this share, the rounding of the thresholds' percent
constexpr double kRampMatch = 1e-12;

void checkSlews(const std::vector<double>& slews, const std::string& name) {
  if (slews.empty())
    throw Error("driver waveform " + name + " has no slews");
  for (size_t index = 0; index < slews.size(); ++index) {
    if (!std::isfinite(slews[index]) || !(slews[index] > 0))
      throw Error("driver waveform " + name + " slew " + std::to_string(index) + " is not positive: " +
                  formatNumber(slews[index]));
    if (index > 0 && !(slews[index] > slews[index - 1]))
      throw Error("driver waveform " + name + " slews do not rise strictly at point " +
                  std::to_string(index));
  }
}

}  // namespace

std::string DriverWaveformGroups::shapedName(const std::string& libraryName, bool rising) {
  const bool prefixed = libraryName.compare(0, kLibraryPrefix.size(), kLibraryPrefix) == 0;
  const std::string shortName = prefixed ? libraryName.substr(kLibraryPrefix.size()) : "";
  bool plain = !shortName.empty();
  for (char character : shortName)
    plain = plain && ((character >= 'a' && character <= 'z') || (character >= '0' && character <= '9'));
  if (!prefixed || !plain)
    throw Error("library name " + libraryName + " is not " + kLibraryPrefix +
                " followed by lower-case letters and digits");
  return shortName + (rising ? "_fo4_rise" : "_fo4_fall");
}

liberty::DriverWaveformGroup DriverWaveformGroups::shaped(const std::string& name,
                                                          const deck::DriverShape& shape,
                                                          const std::vector<double>& slews,
                                                          double slewDerate) {
  if (shape.empty())
    throw Error("driver waveform " + name + " has an empty shape");
  if (!std::isfinite(slewDerate) || !(slewDerate > 0))
    throw Error("driver waveform " + name + " needs a positive slew derate, got " + formatNumber(slewDerate));
  checkSlews(slews, name);

  liberty::DriverWaveformGroup group;
  group.name = name;
  group.slews = slews;
  group.levels = deck::DriverShape::cornerLevels();
  for (double slew : slews) {
    const std::vector<double> row = shape.cornerTimes(slew * slewDerate);
    group.times.insert(group.times.end(), row.begin(), row.end());
  }
  return group;
}

liberty::DriverWaveformGroup DriverWaveformGroups::ramp(const std::string& name,
                                                        const std::vector<double>& slews,
                                                        const deck::Thresholds& thresholds) {
  checkSlews(slews, name);

  liberty::DriverWaveformGroup group;
  group.name = name;
  group.slews = slews;
  group.levels = {0, 0.5, 1};
  for (double slew : slews) {
    const double rise = deck::rampDuration(slew, thresholds, true);
    const double fall = deck::rampDuration(slew, thresholds, false);
    if (std::fabs(rise - fall) > kRampMatch * rise)
      throw Error("driver waveform " + name + ": the rising and falling slew thresholds give ramps of " +
                  formatNumber(rise) + " and " + formatNumber(fall) + " s, and one group serves both edges");
    group.times.insert(group.times.end(), {0, rise / 2, rise});
  }
  return group;
}

}  // namespace tavlo::measure
