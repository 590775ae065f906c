// ----------------------------------------------------------------------------
// TransferCurve.cpp
// Noise-margin levels of an inverter's DC transfer curve
// ----------------------------------------------------------------------------
#include "margins/TransferCurve.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::margins {

namespace {

constexpr double kUnityGain = -1;

double interpolate(double x0, double y0, double x1, double y1, double x) {
  return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
}

}  // namespace

TransferCurve::TransferCurve(std::vector<double> inputs, std::vector<double> outputs, std::string where)
    : inputs_(std::move(inputs)), outputs_(std::move(outputs)), where_(std::move(where)) {
  if (inputs_.size() != outputs_.size() || inputs_.size() < 3)
    throw Error(where_ + ": a transfer curve needs three or more samples, each with its output");
  for (size_t index = 0; index < inputs_.size(); ++index) {
    if (!std::isfinite(inputs_[index]) || !std::isfinite(outputs_[index]))
      throw Error(where_ + ": transfer sample " + std::to_string(index) + " is not a number");
    if (index > 0 && !(inputs_[index] > inputs_[index - 1]))
      throw Error(where_ + ": transfer inputs are not rising at sample " + std::to_string(index));
  }
  if (!(outputs_.front() > outputs_.back()))
    throw Error(where_ + ": the transfer curve does not fall");
}

double TransferCurve::outputAt(double input) const {
  if (input < inputs_.front() || input > inputs_.back())
    throw Error(where_ + ": input " + formatNumber(input) + " V lies outside the sweep");
  for (size_t index = 0; index + 1 < inputs_.size(); ++index)
    if (input <= inputs_[index + 1])
      return interpolate(inputs_[index], outputs_[index], inputs_[index + 1], outputs_[index + 1], input);
  return outputs_.back();
}

MarginLevels TransferCurve::levels() const {
  // Gain between neighbouring samples
  std::vector<double> places;
  std::vector<double> gains;
  for (size_t index = 0; index + 1 < inputs_.size(); ++index) {
    places.push_back(0.5 * (inputs_[index] + inputs_[index + 1]));
    gains.push_back((outputs_[index + 1] - outputs_[index]) / (inputs_[index + 1] - inputs_[index]));
  }

  // First entry into and last exit from gains at or below -1
  bool haveLow = false;
  bool haveHigh = false;
  MarginLevels levels;
  for (size_t index = 0; index + 1 < gains.size(); ++index) {
    bool enters = gains[index] > kUnityGain && gains[index + 1] <= kUnityGain;
    bool leaves = gains[index] <= kUnityGain && gains[index + 1] > kUnityGain;
    if (enters && !haveLow) {
      levels.vil = interpolate(gains[index], places[index], gains[index + 1], places[index + 1], kUnityGain);
      haveLow = true;
    }
    if (leaves) {
      levels.vih = interpolate(gains[index], places[index], gains[index + 1], places[index + 1], kUnityGain);
      haveHigh = true;
    }
  }
  if (!haveLow || !haveHigh || !(levels.vih > levels.vil))
    throw Error(where_ + ": the gain does not pass -1 once on each side of the switching point");
  levels.voh = outputAt(levels.vil);
  levels.vol = outputAt(levels.vih);

  // Switching point, where the output crosses the input
  bool haveSwitching = false;
  for (size_t index = 0; index + 1 < inputs_.size() && !haveSwitching; ++index) {
    double first = outputs_[index] - inputs_[index];
    double second = outputs_[index + 1] - inputs_[index + 1];
    if (first >= 0 && second < 0) {
      levels.switching = interpolate(first, inputs_[index], second, inputs_[index + 1], 0);
      haveSwitching = true;
    }
  }
  if (!haveSwitching)
    throw Error(where_ + ": the output never crosses the input");
  if (!(levels.voh > levels.vol))
    throw Error(where_ + ": VOH is not above VOL");
  return levels;
}

}  // namespace tavlo::margins
