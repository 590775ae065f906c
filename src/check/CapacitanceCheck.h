// ----------------------------------------------------------------------------
// CapacitanceCheck.h
// Liberty pin capacitance against its own references
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "deck/StimulusPoint.h"

namespace tavlo::check {

// How the reference of a row was found
enum class CapacitanceMethod {
  Secant,       // the capacitor that gives the driver the pin's 50% delay, at a corner the kit does not ship
  QuasiStatic,  // the pin's quasi-static charge over swing, at a corner the kit ships
};

std::string methodName(CapacitanceMethod method);  // secant, quasi_static

// One input pin and edge of one cell at one corner
struct CapacitanceComparison {
  std::string library;
  std::string corner;
  std::string cell;
  std::string pin;
  std::string edge;  // the pin's edge, rise or fall
  CapacitanceMethod method = CapacitanceMethod::Secant;
  double liberty = 0;    // F, rise_capacitance or fall_capacitance as written
  double reference = 0;  // F
  int runs = 0;          // capacitor runs of the secant, quasi-static decks

  double bound() const;  // the bound of the method
  // |Liberty / reference - 1|; throws unless both values are positive and finite
  double error() const;
  bool passed() const;
};

struct CapacitanceVerdict {
  bool passed = false;
  std::optional<size_t> worst;  // index of the worst comparison against its bound; empty when there is none
  double worstError = 0;
};

// The cells of a written Liberty file that a run asked for, each with the input pins of its kit cell
struct CellInputs {
  std::string cell;  // sky130_fd_sc_hd__nand2_1
  std::vector<std::string> inputs;
};

struct PinCapacitance {
  std::string cell;
  std::string pin;
  double rise = 0;  // F
  double fall = 0;  // F
};

// What the check reads from one written Liberty file
struct LibertyCapacitances {
  deck::Thresholds thresholds;
  double voltage = 0;      // V, nom_voltage
  double temperature = 0;  // C, nom_temperature
  std::vector<PinCapacitance> pins;  // in the order of the expected cells and inputs
};

// The capacitor that gives the driver the real pin's 50% delay. A secant on delay(C) starts from the Liberty
// value and kSecondStart times it; a delay within kTolerance of the target matches. After kMostRuns runs
// without a match the search has failed.
class CapacitanceSecant {
public:
  static constexpr int kMostRuns = 6;
  static constexpr double kTolerance = 1e-4;  // relative
  static constexpr double kSecondStart = 1.1;

  // Throws unless both values are positive and finite
  CapacitanceSecant(double targetDelay, double start);

  bool matched() const { return found_.has_value(); }
  bool failed() const { return !failure_.empty(); }
  bool finished() const { return matched() || failed(); }

  // The capacitor of the next run; throws once the search has finished
  double next() const;

  // The delay that the capacitor of next() gave; throws for a delay that is not positive and finite
  void record(double delay);

  int runs() const { return int(delays_.size()); }
  double targetDelay() const { return target_; }
  double found() const;                // throws unless matched
  const std::string& failure() const { return failure_; }

private:
  double target_;
  std::vector<double> capacitances_;
  std::vector<double> delays_;
  double next_;
  std::optional<double> found_;
  std::string failure_;
};

class CapacitanceCheck {
public:
  static constexpr double kNearThresholdBound = 0.01;  // secant reference
  static constexpr double kRampBound = 0.10;           // quasi-static reference

  // Header and pin capacitances. Throws when the file is missing, garbled or truncated, when it lacks an
  // expected cell or input pin or writes a cell or input pin that is not expected, or when an input pin has
  // no rise_capacitance or fall_capacitance, or one that is not positive.
  static LibertyCapacitances readLiberty(const std::filesystem::path& file, const std::vector<CellInputs>& expected);

  // Passes when there is at least one comparison and each is within its bound. The worst comparison is the
  // one with the largest error over its bound.
  static CapacitanceVerdict judge(const std::vector<CapacitanceComparison>& comparisons);

  // Trapezoid integral of values over points; throws unless there are two or more points, as many values,
  // the points rise strictly and everything is finite
  static double trapezoid(const std::vector<double>& points, const std::vector<double>& values);

  // Charge over swing from small-signal capacitances at pin voltages from 0 to the supply
  static double quasiStaticCapacitance(const std::vector<double>& voltages, const std::vector<double>& capacitances,
                                       double supply);
};

}  // namespace tavlo::check
