// ----------------------------------------------------------------------------
// MarginJudge.cpp
// Solver levels against the closed-form inverter
// ----------------------------------------------------------------------------
#include "check/MarginJudge.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "margins/MarginTable.h"

namespace tavlo::check {

namespace {

double distanceToRail(const MarginLevel& level, double value, const std::string& source) {
  double distance = level.rail == Rail::Ground ? value : level.voltage - value;
  if (!std::isfinite(distance) || !(distance > 0))
    throw Error(level.name + " at " + formatNumber(level.voltage) + " V: the " + source + " value " +
                formatNumber(value) + " V is not inside the rails");
  return distance;
}

}  // namespace

double MarginLevel::solverDistance() const { return distanceToRail(*this, solver, "solver"); }

double MarginLevel::closedFormDistance() const { return distanceToRail(*this, closedForm, "closed-form"); }

double MarginLevel::ratio() const { return solverDistance() / closedFormDistance(); }

std::vector<MarginLevel> MarginJudge::levels(const margins::MarginRow& row, const InverterLevels& closedForm) {
  return {{"VOL", Rail::Ground, row.voltage, row.vol, closedForm.vol},
          {"VOH", Rail::Supply, row.voltage, row.voh, closedForm.voh},
          {"VIL", Rail::Ground, row.voltage, row.vil, closedForm.vil},
          {"VIH", Rail::Supply, row.voltage, row.vih, closedForm.vih}};
}

bool MarginJudge::withinBound(double ratio) { return ratio >= 1 / kBound && ratio <= kBound; }

MarginVerdict MarginJudge::judge(const std::vector<MarginLevel>& levels) {
  MarginVerdict verdict;
  bool allWithin = true;
  for (size_t index = 0; index < levels.size(); ++index) {
    double ratio = levels[index].ratio();
    allWithin = allWithin && withinBound(ratio);
    if (!verdict.worst || std::fabs(std::log(ratio)) > std::fabs(std::log(verdict.worstRatio))) {
      verdict.worst = index;
      verdict.worstRatio = ratio;
    }
  }
  verdict.passed = verdict.worst.has_value() && allWithin;
  return verdict;
}

}  // namespace tavlo::check
