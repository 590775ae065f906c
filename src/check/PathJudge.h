// ----------------------------------------------------------------------------
// PathJudge.h
// Worst path delay error against the specification's bound
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace tavlo::check {

struct PathDelayRow {
  std::string library;
  std::string corner;
  std::string edge;         // input edge, rise or fall
  double staDelay = 0;      // s
  double spiceDelay = 0;    // s

  // |STA / ngspice - 1|; throws unless both delays are positive and finite
  double error() const;
};

struct PathVerdict {
  bool passed = false;
  std::optional<size_t> worst;  // index of the worst row; empty when there is no row
  double worstError = 0;
};

// Passes when there is at least one row and no row's error exceeds the bound
class PathJudge {
public:
  static constexpr double kBound = 0.10;  // the specification's bound on path delay error

  static PathVerdict judge(const std::vector<PathDelayRow>& rows);
};

}  // namespace tavlo::check
