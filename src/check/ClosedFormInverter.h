// ----------------------------------------------------------------------------
// ClosedFormInverter.h
// Closed-form levels of a symmetric subthreshold inverter
// ----------------------------------------------------------------------------
#pragma once

namespace tavlo::check {

// k / q in V/K
constexpr double kBoltzmannOverCharge = 8.617333262e-5;

// k T / q at a temperature in C; throws unless the absolute temperature is positive and finite
double thermalVoltage(double temperature);

struct InverterLevels {
  double vil = 0;  // V
  double vih = 0;
  double vol = 0;
  double voh = 0;
};

// Both devices in subthreshold with equal slope factor n and equal I0, and no DIBL. Equal currents give
//   Vin(Vout) = VDD/2 + (n phi_t / 2) ln[(1 - exp(-(VDD - Vout)/phi_t)) / (1 - exp(-Vout/phi_t))]
// and the unity-gain points are where dVin/dVout = -1.
class ClosedFormInverter {
public:
  // Halvings of each bracket, fixed: half the supply over 2^60 is below a double's resolution
  static constexpr int kHalvings = 60;

  // Throws for a supply or slope factor that is not positive and finite, or a temperature as thermalVoltage
  ClosedFormInverter(double voltage, double temperature, double slopeFactor);

  double voltage() const { return voltage_; }
  double thermal() const { return thermal_; }
  double slopeFactor() const { return slopeFactor_; }

  // Vin(Vout) and its derivative, for an output strictly between the rails
  double inputForOutput(double output) const;
  double inputSlope(double output) const;

  // VOL and VIH from the root below VDD/2, VOH and VIL from the root above it. Throws when the gain at
  // VDD/2 does not exceed one, so that there is no unity-gain point.
  InverterLevels levels() const;

private:
  double findUnityGainOutput(double lower, double upper) const;

  double voltage_;
  double thermal_;
  double slopeFactor_;
};

}  // namespace tavlo::check
