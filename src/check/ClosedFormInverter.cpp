// ----------------------------------------------------------------------------
// ClosedFormInverter.cpp
// Closed-form levels of a symmetric subthreshold inverter
// ----------------------------------------------------------------------------
#include "check/ClosedFormInverter.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::check {

namespace {

constexpr double kZeroCelsius = 273.15;  // K

bool positiveFinite(double value) { return std::isfinite(value) && value > 0; }

}  // namespace

double thermalVoltage(double temperature) {
  double kelvin = temperature + kZeroCelsius;
  if (!std::isfinite(temperature) || !(kelvin > 0))
    throw Error("closed-form inverter: temperature " + formatNumber(temperature) + " C is not above absolute zero");
  return kBoltzmannOverCharge * kelvin;
}

ClosedFormInverter::ClosedFormInverter(double voltage, double temperature, double slopeFactor)
    : voltage_(voltage), thermal_(thermalVoltage(temperature)), slopeFactor_(slopeFactor) {
  if (!positiveFinite(voltage_))
    throw Error("closed-form inverter: supply " + formatNumber(voltage_) + " V is not positive and finite");
  if (!positiveFinite(slopeFactor_))
    throw Error("closed-form inverter: slope factor " + formatNumber(slopeFactor_) + " is not positive and finite");
}

double ClosedFormInverter::inputForOutput(double output) const {
  if (!(output > 0 && output < voltage_))
    throw Error("closed-form inverter: output " + formatNumber(output) + " V is not between the rails");

  // ln(1 - exp(-x)) as log(-expm1(-x)), exact near either rail
  double pullUp = std::log(-std::expm1(-(voltage_ - output) / thermal_));
  double pullDown = std::log(-std::expm1(-output / thermal_));
  return voltage_ / 2 + slopeFactor_ * thermal_ / 2 * (pullUp - pullDown);
}

double ClosedFormInverter::inputSlope(double output) const {
  if (!(output > 0 && output < voltage_))
    throw Error("closed-form inverter: output " + formatNumber(output) + " V is not between the rails");

  // dVin/dVout = -(n/2) [1/(exp((VDD - Vout)/phi_t) - 1) + 1/(exp(Vout/phi_t) - 1)]
  double pullUp = 1 / std::expm1((voltage_ - output) / thermal_);
  double pullDown = 1 / std::expm1(output / thermal_);
  return -slopeFactor_ / 2 * (pullUp + pullDown);
}

double ClosedFormInverter::findUnityGainOutput(double lower, double upper) const {
  // Excess slope: positive towards the rail, negative at VDD/2
  auto excess = [this](double output) { return -inputSlope(output) - 1; };
  double middle = voltage_ / 2;
  if (!(excess(middle) < 0))
    throw Error("closed-form inverter: gain at " + formatNumber(middle) + " V does not exceed one at " +
                formatNumber(voltage_) + " V and n " + formatNumber(slopeFactor_));

  // The rail end is never evaluated: the slope grows without bound towards it
  bool lowerAtRail = lower < middle;
  for (int halving = 0; halving < kHalvings; ++halving) {
    double centre = (lower + upper) / 2;
    bool railSide = excess(centre) > 0;
    if (railSide == lowerAtRail)
      lower = centre;
    else
      upper = centre;
  }
  return (lower + upper) / 2;
}

InverterLevels ClosedFormInverter::levels() const {
  InverterLevels levels;
  levels.vol = findUnityGainOutput(0, voltage_ / 2);
  levels.voh = findUnityGainOutput(voltage_ / 2, voltage_);
  levels.vih = inputForOutput(levels.vol);
  levels.vil = inputForOutput(levels.voh);
  return levels;
}

}  // namespace tavlo::check
