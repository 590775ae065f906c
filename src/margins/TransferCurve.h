// ----------------------------------------------------------------------------
// TransferCurve.h
// Noise-margin levels of an inverter's DC transfer curve
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::margins {

struct MarginLevels {
  double vil = 0;        // V, input where the gain first reaches -1
  double vih = 0;        // V, input where the gain last leaves -1
  double vol = 0;        // V, output at VIH
  double voh = 0;        // V, output at VIL
  double switching = 0;  // V, input where the output equals the input
};

// A falling transfer curve sampled at rising inputs. The gain is the slope between neighbouring samples,
// placed at their midpoint, and each level is interpolated linearly between samples.
class TransferCurve {
public:
  TransferCurve(std::vector<double> inputs, std::vector<double> outputs, std::string where);

  MarginLevels levels() const;

  // Output at an input inside the sweep
  double outputAt(double input) const;

private:
  std::vector<double> inputs_;
  std::vector<double> outputs_;
  std::string where_;
};

}  // namespace tavlo::margins
