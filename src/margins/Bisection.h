// ----------------------------------------------------------------------------
// Bisection.h
// Bracketed bisection with a fixed count of halvings
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo::margins {

enum class BisectionScale { linear, logarithmic };

// Finds where a function crosses a target between two ends. Both ends are evaluated first and must
// straddle the target, or the constructor throws tavlo::Error: a root outside the bracket is never
// returned as a bracket end. The caller evaluates midpoint() and passes the value to narrow(), so many
// bisections can share one simulation per halving.
class Bisection {
public:
  Bisection(std::string name, double lowEnd, double highEnd, double valueAtLow, double valueAtHigh, double target,
            BisectionScale scale);

  double midpoint() const;
  void narrow(double valueAtMidpoint);

  double low() const { return low_; }
  double high() const { return high_; }
  double valueAtLow() const { return valueAtLow_; }
  double valueAtHigh() const { return valueAtHigh_; }
  int halvings() const { return halvings_; }

  // The end whose value lies nearer the target
  double nearerEnd() const;

private:
  std::string name_;
  double low_;
  double high_;
  double valueAtLow_;
  double valueAtHigh_;
  double target_;
  BisectionScale scale_;
  int halvings_ = 0;
};

}  // namespace tavlo::margins
