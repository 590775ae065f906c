// ----------------------------------------------------------------------------
// DriverShape.cpp
// Normalized FO4 input edge of one direction
// ----------------------------------------------------------------------------
#include "deck/DriverShape.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::deck {

namespace {

// Rounding allowed on the shape's own 50% point and 20% to 80% span
constexpr double kNormalTolerance = 1e-4;

size_t findLevel(double level) {
  const auto& levels = DriverShape::levels();
  auto found = std::find(levels.begin(), levels.end(), level);
  if (found == levels.end())
    throw Error("level " + formatNumber(level) + " is not a shape level");
  return size_t(found - levels.begin());
}

std::string percentText(double level) { return formatNumber(100 * level) + "%"; }

}  // namespace

const std::vector<double>& DriverShape::levels() {
  static const std::vector<double> list{0.001, 0.002, 0.005, 0.01,  0.02,  0.03,  0.05,  0.075, 0.1,
                                        0.15,  0.2,   0.25,  0.3,   0.35,  0.4,   0.45,  0.5,   0.55,
                                        0.6,   0.65,  0.7,   0.75,  0.8,   0.85,  0.9,   0.925, 0.95,
                                        0.97,  0.98,  0.99,  0.995, 0.998, 0.999};
  return list;
}

DriverShape::DriverShape(std::vector<double> times) : times_(std::move(times)) {
  const auto& list = levels();
  if (times_.size() != list.size())
    throw Error("a driver shape has " + std::to_string(times_.size()) + " times, not one for each of its " +
                std::to_string(list.size()) + " levels");
  for (size_t index = 0; index < times_.size(); ++index) {
    if (!std::isfinite(times_[index]))
      throw Error("the driver shape's time at " + percentText(list[index]) + " is not finite");
    if (index > 0 && !(times_[index] > times_[index - 1]))
      throw Error("the driver shape does not rise strictly at " + percentText(list[index]) + ": " +
                  formatNumber(times_[index - 1]) + " then " + formatNumber(times_[index]) + " slews");
  }
  double halfway = times_[findLevel(0.5)];
  double span = times_[findLevel(0.8)] - times_[findLevel(0.2)];
  if (std::fabs(halfway) > kNormalTolerance)
    throw Error("the driver shape's 50% point lies at " + formatNumber(halfway) + " slews, not 0");
  if (std::fabs(span - 1) > kNormalTolerance)
    throw Error("the driver shape's 20% to 80% time is " + formatNumber(span) + " slews, not 1");
}

DriverShape DriverShape::fromStages(const std::vector<double>& stage3, const std::vector<double>& stage4,
                                    const std::vector<double>& stage5) {
  DriverShape shape(stage4);
  const auto& list = levels();
  for (const auto& [stage, times] : {std::pair{3, &stage3}, {5, &stage5}}) {
    DriverShape other(*times);
    for (size_t index = 0; index < list.size(); ++index) {
      double difference = other.times_[index] - shape.times_[index];
      if (!(std::fabs(difference) <= kStageTolerance))
        throw Error("stage " + std::to_string(stage) + " differs from stage 4 by " + formatNumber(difference) +
                    " slews at " + percentText(list[index]) + ", more than " + formatNumber(kStageTolerance));
    }
  }
  return shape;
}

double DriverShape::startTime() const {
  if (empty())
    throw Error("the driver shape is empty");
  const auto& list = levels();
  double slope = (times_[1] - times_[0]) / (list[1] - list[0]);
  return times_[0] - list[0] * slope;
}

double DriverShape::endTime() const {
  if (empty())
    throw Error("the driver shape is empty");
  const auto& list = levels();
  size_t last = list.size() - 1;
  double slope = (times_[last] - times_[last - 1]) / (list[last] - list[last - 1]);
  return times_[last] + (1 - list[last]) * slope;
}

std::vector<double> DriverShape::cornerLevels() {
  std::vector<double> result{0};
  result.insert(result.end(), levels().begin(), levels().end());
  result.push_back(1);
  return result;
}

std::vector<double> DriverShape::cornerTimes(double width) const {
  if (!(width > 0))
    throw Error("a driver edge needs a positive 20% to 80% time, got " + formatNumber(width));
  double start = startTime();
  std::vector<double> result{0};
  for (double time : times_)
    result.push_back((time - start) * width);
  result.push_back((endTime() - start) * width);
  return result;
}

double DriverShape::halfwayTime(double width) const { return -startTime() * width; }

double DriverShape::duration(double width) const { return (endTime() - startTime()) * width; }

}  // namespace tavlo::deck
