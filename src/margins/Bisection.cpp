// ----------------------------------------------------------------------------
// Bisection.cpp
// Bracketed bisection with a fixed count of halvings
// ----------------------------------------------------------------------------
#include "margins/Bisection.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::margins {

namespace {

// Sign of the distance to the target, with the target itself counted as a crossing
bool straddles(double first, double second, double target) {
  return (first - target) * (second - target) <= 0;
}

}  // namespace

Bisection::Bisection(std::string name, double lowEnd, double highEnd, double valueAtLow, double valueAtHigh,
                     double target, BisectionScale scale)
    : name_(std::move(name)), low_(lowEnd), high_(highEnd), valueAtLow_(valueAtLow), valueAtHigh_(valueAtHigh),
      target_(target), scale_(scale) {
  if (!std::isfinite(lowEnd) || !std::isfinite(highEnd) || !(lowEnd < highEnd))
    throw Error(name_ + ": bracket ends " + formatNumber(lowEnd) + " and " + formatNumber(highEnd) +
                " are not in order");
  if (scale_ == BisectionScale::logarithmic && !(lowEnd > 0))
    throw Error(name_ + ": a logarithmic bracket needs positive ends");
  if (!std::isfinite(valueAtLow) || !std::isfinite(valueAtHigh) || !std::isfinite(target))
    throw Error(name_ + ": a bracket end has no finite value");
  if (!straddles(valueAtLow, valueAtHigh, target))
    throw Error(name_ + ": the bracket " + formatNumber(lowEnd) + " to " + formatNumber(highEnd) + " gives " +
                formatNumber(valueAtLow) + " and " + formatNumber(valueAtHigh) + ", which do not straddle " +
                formatNumber(target));
}

double Bisection::midpoint() const {
  if (scale_ == BisectionScale::logarithmic)
    return std::sqrt(low_ * high_);
  return 0.5 * (low_ + high_);
}

void Bisection::narrow(double valueAtMidpoint) {
  if (!std::isfinite(valueAtMidpoint))
    throw Error(name_ + ": the midpoint " + formatNumber(midpoint()) + " has no finite value");
  double middle = midpoint();
  if (straddles(valueAtLow_, valueAtMidpoint, target_)) {
    high_ = middle;
    valueAtHigh_ = valueAtMidpoint;
  } else {
    low_ = middle;
    valueAtLow_ = valueAtMidpoint;
  }
  ++halvings_;
}

double Bisection::nearerEnd() const {
  return std::fabs(valueAtLow_ - target_) <= std::fabs(valueAtHigh_ - target_) ? low_ : high_;
}

}  // namespace tavlo::margins
