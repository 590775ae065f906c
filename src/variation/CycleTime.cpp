// ----------------------------------------------------------------------------
// CycleTime.cpp
// Mean plus three sigma of the chain delays
// ----------------------------------------------------------------------------
#include "variation/CycleTime.h"

#include <cmath>
#include <string>

#include "common/Error.h"

namespace tavlo::variation {

const std::vector<std::string>& CycleTime::tableColumns() {
  static const std::vector<std::string> names{"row",          "corner",       "supply_v", "temperature_c",
                                              "sample",       "seed",         "rise_delay_s", "fall_delay_s",
                                              "delay_s",      "window_extensions", "samples", "mean_s",
                                              "sigma_s",      "cycle_s",      "probe_current_a"};
  return names;
}

CycleTime CycleTime::fromDelays(const std::vector<double>& delays) {
  if (delays.size() < 2)
    throw Error("a cycle time needs two chain delays or more, not " + std::to_string(delays.size()));
  for (double delay : delays)
    if (!std::isfinite(delay) || !(delay > 0))
      throw Error("a chain delay is not a positive number");

  // Mean, then the sum of squares about it
  CycleTime result;
  result.samples = int(delays.size());
  for (double delay : delays)
    result.mean += delay;
  result.mean /= result.samples;
  double squares = 0;
  for (double delay : delays)
    squares += (delay - result.mean) * (delay - result.mean);
  result.sigma = std::sqrt(squares / (result.samples - 1));
  result.cycle = result.mean + kSigmas * result.sigma;
  return result;
}

}  // namespace tavlo::variation
