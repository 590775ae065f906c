// ----------------------------------------------------------------------------
// CapacitanceCheck.cpp
// Liberty pin capacitance against its own references
// ----------------------------------------------------------------------------
#include "check/CapacitanceCheck.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"

namespace tavlo::check {

namespace {

bool positiveNumber(double value) { return std::isfinite(value) && value > 0; }

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

const CellInputs* findExpected(const std::vector<CellInputs>& expected, const std::string& cell) {
  for (const auto& entry : expected)
    if (entry.cell == cell)
      return &entry;
  return nullptr;
}

}  // namespace

std::string methodName(CapacitanceMethod method) {
  return method == CapacitanceMethod::Secant ? "secant" : "quasi_static";
}

double CapacitanceComparison::bound() const {
  return method == CapacitanceMethod::Secant ? CapacitanceCheck::kNearThresholdBound : CapacitanceCheck::kRampBound;
}

double CapacitanceComparison::error() const {
  if (!positiveNumber(liberty) || !positiveNumber(reference))
    throw Error(library + " " + corner + " " + cell + " " + pin + " " + edge +
                ": a Liberty or reference capacitance is not a positive number");
  return std::fabs(liberty / reference - 1);
}

bool CapacitanceComparison::passed() const { return error() <= bound(); }

CapacitanceSecant::CapacitanceSecant(double targetDelay, double start) : target_(targetDelay), next_(start) {
  if (!positiveNumber(targetDelay) || !positiveNumber(start))
    throw Error("a capacitor search needs a positive target delay and starting capacitor, got " +
                formatNumber(targetDelay) + " s and " + formatNumber(start) + " F");
}

double CapacitanceSecant::next() const {
  if (finished())
    throw Error("the capacitor search has finished");
  return next_;
}

void CapacitanceSecant::record(double delay) {
  if (finished())
    throw Error("the capacitor search has finished");
  if (!positiveNumber(delay))
    throw Error("a capacitor run gave a delay that is not a positive number: " + formatNumber(delay));
  capacitances_.push_back(next_);
  delays_.push_back(delay);

  // Match, then the second start, then the secant through the last two runs
  if (std::fabs(delay - target_) <= kTolerance * target_) {
    found_ = next_;
    return;
  }
  if (runs() >= kMostRuns) {
    failure_ = "no capacitor matched the pin's delay within " + formatNumber(kTolerance) + " in " +
               std::to_string(kMostRuns) + " runs; the last, " + formatNumber(capacitances_.back()) + " F, gave " +
               formatNumber(delays_.back()) + " s against " + formatNumber(target_) + " s";
    return;
  }
  if (runs() == 1) {
    next_ = kSecondStart * capacitances_.front();
    return;
  }
  size_t last = delays_.size() - 1;
  double slope = (delays_[last] - delays_[last - 1]) / (capacitances_[last] - capacitances_[last - 1]);
  if (!std::isfinite(slope) || slope == 0) {
    failure_ = "the delay did not change between the capacitors " + formatNumber(capacitances_[last - 1]) +
               " F and " + formatNumber(capacitances_[last]) + " F, so the secant has no slope";
    return;
  }
  next_ = capacitances_[last] + (target_ - delays_[last]) / slope;

  // A step past zero goes to half the least capacitor tried, which keeps the search on positive values
  if (!(next_ > 0))
    next_ = 0.5 * *std::min_element(capacitances_.begin(), capacitances_.end());
}

double CapacitanceSecant::found() const {
  if (!found_)
    throw Error("the capacitor search has not matched the pin's delay");
  return *found_;
}

LibertyCapacitances CapacitanceCheck::readLiberty(const std::filesystem::path& file,
                                                  const std::vector<CellInputs>& expected) {
  auto library = kit::LibertyReader::readFile(file);
  auto header = kit::LibertyHeader::read(*library);
  const std::string source = file.filename().string();
  LibertyCapacitances result;

  // Header
  result.thresholds = deck::kitThresholds(header);
  result.voltage = header.nominalVoltage() * header.units().voltageScale;
  result.temperature = header.nominalTemperature();
  if (!positiveNumber(result.voltage))
    throw Error(source + ": the nominal voltage is not positive");

  // Every written cell is expected
  for (const auto* group : library->findGroups("cell"))
    if (!findExpected(expected, group->name()))
      throw Error(source + " writes " + group->name() + ", which the run does not characterise");

  // Every expected cell and input pin is written, with both capacitances
  for (const auto& entry : expected) {
    if (!library->findGroup("cell", entry.cell))
      throw Error(source + " has no cell " + entry.cell);
    auto cell = kit::KitCell::readCell(*library, entry.cell, header);
    for (const auto& pin : cell.pins())
      if (pin.direction == "input" && !contains(entry.inputs, pin.name))
        throw Error(source + ": " + entry.cell + " writes input " + pin.name + ", which its kit cell does not have");
    for (const auto& name : entry.inputs) {
      const auto* pin = cell.findPin(name);
      if (!pin || pin->direction != "input")
        throw Error(source + ": " + entry.cell + " has no input pin " + name);
      if (!pin->riseCapacitance || !pin->fallCapacitance)
        throw Error(source + ": " + entry.cell + " pin " + name + " has no rise_capacitance or fall_capacitance");
      if (!positiveNumber(*pin->riseCapacitance) || !positiveNumber(*pin->fallCapacitance))
        throw Error(source + ": " + entry.cell + " pin " + name + " has a capacitance that is not positive");
      result.pins.push_back({entry.cell, name, *pin->riseCapacitance, *pin->fallCapacitance});
    }
  }
  return result;
}

CapacitanceVerdict CapacitanceCheck::judge(const std::vector<CapacitanceComparison>& comparisons) {
  CapacitanceVerdict verdict;
  double worstShare = 0;
  bool allPassed = true;
  for (size_t index = 0; index < comparisons.size(); ++index) {
    const auto& comparison = comparisons[index];
    double error = comparison.error();
    double share = error / comparison.bound();
    if (!verdict.worst || share > worstShare) {
      verdict.worst = index;
      verdict.worstError = error;
      worstShare = share;
    }
    allPassed = allPassed && comparison.passed();
  }
  verdict.passed = !comparisons.empty() && allPassed;
  return verdict;
}

double CapacitanceCheck::trapezoid(const std::vector<double>& points, const std::vector<double>& values) {
  if (points.size() < 2 || points.size() != values.size())
    throw Error("a trapezoid integral needs two or more points, each with one value");
  double sum = 0;
  for (size_t index = 0; index < points.size(); ++index) {
    if (!std::isfinite(points[index]) || !std::isfinite(values[index]))
      throw Error("a trapezoid integral met a value that is not finite");
    if (index == 0)
      continue;
    if (!(points[index] > points[index - 1]))
      throw Error("a trapezoid integral's points do not rise strictly at " + formatNumber(points[index]));
    sum += 0.5 * (values[index] + values[index - 1]) * (points[index] - points[index - 1]);
  }
  return sum;
}

double CapacitanceCheck::quasiStaticCapacitance(const std::vector<double>& voltages,
                                                const std::vector<double>& capacitances, double supply) {
  if (!positiveNumber(supply) || voltages.empty() || voltages.front() != 0 ||
      std::fabs(voltages.back() - supply) > 1e-12 * supply)
    throw Error("a quasi-static sweep must run from 0 to the supply of " + formatNumber(supply) + " V");
  return trapezoid(voltages, capacitances) / supply;
}

}  // namespace tavlo::check
