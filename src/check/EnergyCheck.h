// ----------------------------------------------------------------------------
// EnergyCheck.h
// Liberty internal power against direct runs
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "deck/StimulusPoint.h"
#include "measure/PointEnergy.h"
#include "measure/ArcFinder.h"
#include "measure/Characteriser.h"
#include "measure/HeldState.h"

namespace tavlo::run {
struct PointResult;
}

namespace tavlo::check {

// One rise_power or fall_power table as written, in SI units
struct PowerTableValues {
  std::vector<double> slews;   // s, input_transition_time
  std::vector<double> loads;   // F, total_output_net_capacitance; empty on an input pin
  std::vector<double> values;  // J, slews.size() rows of loads.size() entries, or one row on an input pin

  // Bilinear on the grid, or linear in slew on an input pin, each extending its last interval outside the axes
  double findValue(double slew, double load) const;
};

// One internal_power group of a pin
struct InternalPowerGroup {
  std::string pin;
  std::string relatedPin;  // empty on an input pin
  PowerTableValues rise;   // output rising, or on an input pin the pin rising
  PowerTableValues fall;
};

struct CellPowers {
  std::string cell;
  std::vector<InternalPowerGroup> outputGroups;  // in the order of the expected related pins
  std::vector<InternalPowerGroup> inputGroups;   // in the order of the expected held inputs
};

// What the check reads from one written Liberty file
struct LibertyEnergies {
  deck::Thresholds thresholds;
  double voltage = 0;      // V, nom_voltage
  double temperature = 0;  // C, nom_temperature
  std::vector<CellPowers> cells;  // in the order of the expected cells
};

// The internal_power groups that the run writes for one cell
struct ExpectedPowers {
  std::string cell;                      // sky130_fd_sc_hd__nand2_1
  std::string output;                    // Y
  std::vector<std::string> relatedPins;  // inputs with an arc to the output, one group each on the output
  std::vector<std::string> heldInputs;   // inputs that some state keeps from moving the output, one group each
};

// A point off the written grid
struct UnseenPoint {
  double slew = 0;  // s
  double load = 0;  // F
};

// One table at one unseen point
struct EnergyComparison {
  std::string library;
  std::string corner;
  std::string cell;
  std::string pin;         // the pin that holds the group
  std::string relatedPin;  // empty on an input pin
  std::string edge;        // rise or fall, the table: the output's edge, or on an input pin the pin's
  double slew = 0;         // s
  double load = 0;         // F, the direct run's load capacitor; on an input pin the kit's least load
  double liberty = 0;      // J, the written table interpolated
  double direct = 0;       // J, the mean over the sensitising or held states
  int states = 0;          // states in the mean

  double error() const;  // J, Liberty less direct; throws unless both are finite
  double bound() const;  // J
  bool passed() const;
};

struct EnergyVerdict {
  bool passed = false;
  std::optional<size_t> worst;  // the comparison with the largest error against its bound; empty for none
};

class EnergyCheck {
public:
  static constexpr double kShare = 0.03;      // of the direct energy's magnitude
  static constexpr double kFloor = 0.02e-15;  // J

  // The characteriser retries a point with its window this many times longer, and the direct run's window is
  // kLengthening times that retry window, so that no direct run repeats a window the tables came from
  static constexpr double kCharacteriserRetry = 4;
  static constexpr double kLengthening = 4;

  // The direct run's largest step is the characteriser's over this. A rising output's internal energy is the
  // small rest of the supply energy less C VDD^2: for hd buf_1 at 0.60 V, 2.84 us and 0.13 pF it is 0.5% of
  // it, and the characteriser's step gave 0.255 fJ where a quarter and a sixteenth of it gave 0.221 and 0.220.
  static constexpr double kStepDivision = 4;

  // Relative agreement of a written axis value with the one the check derives
  static constexpr double kAxisTolerance = 1e-6;

  // The larger of kShare of |direct| and kFloor
  static double bound(double direct);

  // Header and internal_power groups. Throws when the file is missing, garbled or truncated, when it lacks an
  // expected cell, writes a cell that is not expected, when an expected group is missing, given twice, has no
  // related_pin, names a pin that the run gives no group, or lacks its rise_power or fall_power, and when a
  // table is garbled or not on input_transition_time (and total_output_net_capacitance on an output pin).
  static LibertyEnergies readLiberty(const std::filesystem::path& file, const std::vector<ExpectedPowers>& expected);

  // Passes when there is at least one comparison and each is within its bound
  static EnergyVerdict judge(const std::vector<EnergyComparison>& comparisons);

  // The centres of a middle interval and of the last interval of both axes. Throws unless each axis rises
  // strictly over three or more points, so that the two intervals differ.
  static std::vector<UnseenPoint> unseenPoints(const std::vector<double>& slews, const std::vector<double>& loads);

  // The same on a slew axis alone
  static std::vector<double> unseenSlews(const std::vector<double>& slews);

  // Throws unless every value of derived is on written within kAxisTolerance, which shows that the run
  // started its grid from the same kit axis and scale
  static void requireOnAxis(const std::vector<double>& written, const std::vector<double>& derived,
                            const std::string& what);

  // The NLDM point of one side state of an arc, as the characteriser places it, with the direct window and step
  static deck::StimulusPoint planArcPoint(const measure::ArcSpec& arc, size_t state, const measure::KitArc& kit,
                                          const measure::CornerSetting& corner, const deck::Thresholds& thresholds,
                                          bool outputRises, double slew, double load);

  // The point of one held state of an input pin, on the kit's least load of the pin's first arc, whose window
  // covers either output edge, as the characteriser places it, with the direct window and step
  static deck::StimulusPoint planHeldPoint(const measure::HeldState& state, const measure::KitArc& kit,
                                           const measure::CornerSetting& corner, const deck::Thresholds& thresholds,
                                           bool inputRises, double slew);

  // Internal energy of a direct run by the characteriser's definition. Throws when a field is missing or
  // garbled, or when the supply current is not static at the window's end.
  static double directEnergy(const run::PointResult& result, const deck::StimulusPoint& point);

  // The same energy with its readings, for a point whose current still falls at its end and takes tail runs.
  // Throws as directEnergy does when the current is not static.
  static measure::PointEnergy directPointEnergy(const run::PointResult& result, const deck::StimulusPoint& point);

  // A point's supply current still falling at its end, as a stack node creeping in subthreshold makes it, is
  // followed by tail runs each kTailGrowth times longer than the direct window, at most kMostTailRuns, each in
  // kTailSteps steps, until it is steady. The characteriser does the same from its own, shorter windows.
  static constexpr double kTailGrowth = 16;
  static constexpr int kMostTailRuns = 7;
  static constexpr double kTailSteps = 1000;
};

}  // namespace tavlo::check
