// ----------------------------------------------------------------------------
// DriverShape.h
// Normalized FO4 input edge of one direction
// ----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace tavlo::deck {

// A level is a fraction of the swing completed: for a falling edge, level 0.2 is 80% of the supply
class DriverShape {
public:
  // Levels of every shape, from 0.1% to 99.9% of the swing, denser in both tails. 20%, 50% and 80% are
  // levels, so the shape's own slew and 50% point are exact.
  static const std::vector<double>& levels();

  // Stages 3 and 5 of the driver deck may differ from stage 4 by this much at any level, in slews
  static constexpr double kStageTolerance = 0.01;

  DriverShape() = default;

  // Times at every level, counted from the 50% point in units of the edge's own 20% to 80% time. Throws
  // unless there is one time per level, they rise strictly, and 50% lies at 0 and 20% to 80% spans 1
  // (each within 1e-4, the echo's rounding).
  explicit DriverShape(std::vector<double> times);

  // Stage 4's shape, after stages 3 and 5 are found within kStageTolerance of it at every level. The
  // error names the stage and the level.
  static DriverShape fromStages(const std::vector<double>& stage3, const std::vector<double>& stage4,
                                const std::vector<double>& stage5);

  const std::vector<double>& times() const { return times_; }
  bool empty() const { return times_.empty(); }

  // The rails, reached on straight lines from the first level and from the last level, each continuing
  // the slope of its neighbouring segment; in slews from the 50% point
  double startTime() const;
  double endTime() const;

  // Corners from rail to rail for a 20% to 80% time of width: times from the first rail point, which is
  // 0, and levels from 0 to 1
  std::vector<double> cornerTimes(double width) const;
  static std::vector<double> cornerLevels();

  // Time from the first rail point to the 50% point, and from rail to rail, for a 20% to 80% time of width
  double halfwayTime(double width) const;
  double duration(double width) const;

private:
  std::vector<double> times_;
};

}  // namespace tavlo::deck
