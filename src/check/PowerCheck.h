// ----------------------------------------------------------------------------
// PowerCheck.h
// Written leakage, internal power and energy against second calculations
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "check/BoundedTable.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// The three second calculations of the power check
enum class PowerPart {
  Leakage,        // leakage_power against single devices
  InternalPower,  // rise_power and fall_power against a chain on two supplies
  Energy,         // the energy table against a hand calculation
};

std::string partName(PowerPart part);  // leakage, internal_power, energy

// One written or tabled figure against its second calculation. The error is value / second - 1 and the
// comparison passes when it lies from lowerBound to upperBound.
struct PowerComparison {
  PowerPart part = PowerPart::Leakage;
  std::string library;
  std::string corner;
  std::string item;
  std::string unit;        // W or J
  double value = 0;        // as written, or as the table gives it
  double second = 0;       // the second calculation
  double lowerBound = 0;   // fraction, at most 0
  double upperBound = 0;   // fraction, at least 0
  std::string detail;

  // Throws unless both values are finite, the second is not zero and the bounds straddle zero
  double error() const;
  bool passed() const;

  // The error over the bound on its own side; above 1 past the bound
  double share() const;
};

struct PowerVerdict {
  bool passed = false;
  std::optional<size_t> worst;  // the comparison of the largest share; empty when there is none
  double worstShare = 0;
};

// What the check reads of inv_1 in one written Liberty file, in SI units
struct InverterPower {
  std::string cell;
  std::string input;       // A
  std::string output;      // Y
  double voltage = 0;      // V, nom_voltage
  double temperature = 0;  // C, nom_temperature
  deck::Thresholds thresholds;
  double leakageLow = 0;        // W, leakage_power with the input low
  double leakageHigh = 0;       // W, with the input high
  double riseCapacitance = 0;   // F, of the input
  double fallCapacitance = 0;   // F
  BoundedTable risePower;       // J, internal energy of an output rise
  BoundedTable fallPower;       // J, of an output fall
  BoundedTable cellRise;        // s
  BoundedTable cellFall;        // s
  BoundedTable riseTransition;  // s
  BoundedTable fallTransition;  // s
};

// The row of one cell and corner in tables/energy_LIBRARY.csv
struct EnergyRow {
  std::string cell;    // inv_1
  std::string corner;
  double voltage = 0;  // V
  int samples = 0;
  int operations = 0;
  double energy = 0;   // J per operation, the mean over the samples
  double dynamic = 0;  // J
  double leakage = 0;  // J
};

// One supply source of the chain over one transient, as echoed: charges and currents are negative while
// the source delivers
struct SourceReadings {
  double charge = 0;        // C, over the whole window
  double tailCharge = 0;    // C, over the window's last kSettleShare
  double startCurrent = 0;  // A, before the input edge
  double endCurrent = 0;    // A, at the window's end
};

struct SourceEnergy {
  double supply = 0;      // J, delivered over the window
  double leakage = 0;     // J, the start current until the switching time, the end current after it
  double net = 0;         // J, supply less leakage
  double tailExcess = 0;  // J, the last share's energy less the end current's leakage over it
  double tailBound = 0;   // J, the larger of 0.1% of the net energy and 1e-19 J
  bool settled = false;   // the tail excess lies below its bound
};

// One stage of the chain as the run measured it
struct ChainStage {
  int number = 0;                  // 1 to the chain's length
  bool outputRises = false;
  double inputSlew = 0;            // s, the measured 20% to 80% time of its input over the slew derate
  double load = 0;                 // F, the capacitor and the next stage's Liberty pin capacitance
  double chargedCapacitance = 0;   // F, the capacitor and the next stage's full-swing charge over swing
};

// The written energy of one source's stages: internal power of each, and C VDD^2 of each rising output
struct SourceSum {
  double internal = 0;    // J
  double loadEnergy = 0;  // J
  double total() const { return internal + loadEnergy; }
};

// The hand calculation of one combinational operation, an output rise and fall, of the failure bench
struct HandEnergy {
  double voltage = 0;          // V
  double loadCapacitance = 0;  // F, the bench's loads at their full-swing charge over swing
  double ownCapacitance = 0;   // F, (rise_power + fall_power) over VDD^2 at the bench's ramp and load
  double leakage = 0;          // J, the static supply current of each input level times VDD and one cycle time
  double dynamic() const { return (loadCapacitance + ownCapacitance) * voltage * voltage; }
  double total() const { return dynamic() + leakage; }
};

class PowerCheck {
public:
  // leakage_power against VDD times the off device's current
  static constexpr double kLeakageBound = 0.05;

  // Each chain source's net energy against the written sum over its stages. On the sample at 0.60 V the
  // sums came within 2.0%; a halved rise_power moves the rising sum by about 10%, and exchanged tables by
  // 25% on the rising source and past 100% on the falling one.
  static constexpr double kInternalPowerBound = 0.05;

  // The energy per operation against the hand calculation, which came within 1.5% on the sample. A factor
  // of 2 on the output's own part moves the total by 12%, and one load of four left out by 21%.
  static constexpr double kEnergyBound = 0.05;

  // The table's leakage part is a mean over Monte Carlo samples, which sits above the nominal current:
  // over 300 samples of the inv_1 bench at 0.40 V (tt_mc, seeds 30001 to 30300) the mean was 1.34 (hd)
  // and 1.19 (hdll) times the nominal, and means of 50 of those samples lay from 1.04 to 1.71 in 2000
  // draws. The bound holds every such mean, and any of them doubled or halved falls outside it.
  static constexpr double kLeakagePartLower = -0.05;
  static constexpr double kLeakagePartUpper = 0.80;

  // Passes when there is at least one comparison and each lies within its bounds; the worst is the one of
  // the largest share
  static PowerVerdict judge(const std::vector<PowerComparison>& comparisons);

  // inv_1 of a written Liberty file: header, leakage_power of both input levels, the input's capacitances
  // and the output's internal power and timing tables from the input. Throws when the file is missing,
  // garbled or truncated, or lacks the cell, a table, a leakage state or a capacitance.
  static InverterPower readInverter(const std::filesystem::path& file, const std::string& cell);

  // The one row of the cell and corner; throws on a missing file or column, a field that is not a number,
  // no such row or two, fewer than two samples or an energy that is not positive
  static EnergyRow readEnergyRow(const std::filesystem::path& file, const std::string& cell, const std::string& corner);

  // full_swing_f of one pin edge in tables/capacitance_LIBRARY.csv, which must hold it once and positive
  static double readFullSwing(const std::filesystem::path& file, const std::string& corner, const std::string& cell,
                              const std::string& pin, const std::string& edge);

  // Energy of one chain source over a window from 0 to stop, whose stages switch on average at switchTime
  static SourceEnergy sourceEnergy(const SourceReadings& readings, double voltage, double stop, double switchTime);

  // The written sum over one source's stages, all of one output edge; exchanged takes rise_power for
  // falling outputs and fall_power for rising ones. Throws for no stage or stages of both edges.
  static SourceSum sourceSum(const std::vector<ChainStage>& stages, const InverterPower& power, double voltage,
                             bool exchanged);

  // The bench's input ramp lasts ramp from rail to rail and each of its loads is one inverter pin. Throws
  // when a lookup leaves the written grid or a figure is not positive.
  static HandEnergy handEnergy(const InverterPower& power, double fullSwingRise, int loads, double ramp,
                               double voltage, double lowCurrent, double highCurrent, double cycleTime);

  // The Liberty slew of a straight ramp lasting ramp from rail to rail, between the given edge's thresholds
  static double rampSlew(double ramp, const deck::Thresholds& thresholds, bool rising);
};

}  // namespace tavlo::check
