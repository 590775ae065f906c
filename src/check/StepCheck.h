// ----------------------------------------------------------------------------
// StepCheck.h
// Chain delay at the coarse step against a fine step
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::check {

// One delay of one chain sample at the two steps
struct StepComparison {
  std::string library;
  std::string corner;
  std::string quantity;  // rise_delay, fall_delay or delay
  double coarse = 0;     // s, at a fifth of the fastest transition
  double fine = 0;       // s, at a fiftieth
  double error = 0;      // |coarse / fine - 1|
  bool passed = false;
};

class StepCheck {
public:
  static constexpr double kBound = 0.001;  // 0.1%

  // Throws when either delay is not a positive finite number
  static StepComparison compare(const std::string& library, const std::string& corner, const std::string& quantity,
                                double coarse, double fine);

  // Index of the largest error; throws for no comparisons
  static size_t findWorst(const std::vector<StepComparison>& comparisons);
};

}  // namespace tavlo::check
