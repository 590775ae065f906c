// ----------------------------------------------------------------------------
// LibraryModel.h
// What one written Liberty file holds
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace tavlo::liberty {

// Units as the kit's header states them. Scales convert SI values into them.
struct Units {
  std::string time = "1ns";
  double timeScale = 1e-9;
  std::string voltage = "1V";
  double voltageScale = 1.0;
  std::string current = "1mA";
  std::string leakagePower = "1nW";
  double leakagePowerScale = 1e-9;
  std::string pullingResistance = "1kohm";
  double capacitiveLoadValue = 1.0;
  std::string capacitiveLoadName = "pf";
  double capacitanceScale = 1e-12;
};

// Percent of the swing, as Liberty writes them
struct Thresholds {
  double inputRise = 50;
  double inputFall = 50;
  double outputRise = 50;
  double outputFall = 50;
  double slewLowerRise = 20;
  double slewLowerFall = 20;
  double slewUpperRise = 80;
  double slewUpperFall = 80;
};

// Two-axis NLDM table in SI units. values holds index1.size() rows of index2.size() entries.
struct Table {
  std::vector<double> index1;  // input_net_transition (s)
  std::vector<double> index2;  // total_output_net_capacitance (F)
  std::vector<double> values;  // s
  bool empty() const { return values.empty(); }
};

// normalized_driver_waveform in SI units: the time at which the edge reaches each level, one row per slew
struct DriverWaveformGroup {
  std::string name;             // driver_waveform_name
  std::vector<double> slews;    // index_1, input_net_transition (s)
  std::vector<double> levels;   // index_2, normalized_voltage from 0 to 1
  std::vector<double> times;    // s, slews.size() rows of levels.size() entries, each row from 0
};

// power_lut_template as the kit's header gives it: variables and index values as written
struct PowerTemplate {
  std::string name;                          // power_inputs_1, power_outputs_1
  std::vector<std::string> variables;        // input_transition_time, then total_output_net_capacitance
  std::vector<std::vector<double>> indices;  // one per variable
};

// Internal energy table in SI units, on a power_lut_template of the library. values holds index1.size() rows of
// index2.size() entries, or one row where index2 is empty.
struct PowerTable {
  std::string templateName;
  std::vector<double> index1;  // input_transition_time (s)
  std::vector<double> index2;  // total_output_net_capacitance (F), empty on an input pin
  std::vector<double> values;  // J
};

// internal_power: on an output pin one per related pin, on an input pin one without a related pin
struct InternalPower {
  std::string relatedPin;  // empty on an input pin
  PowerTable risePower;
  PowerTable fallPower;
};

// leakage_power of one input vector
struct LeakagePower {
  std::string when;  // "!A&B"
  double value = 0;  // W
};

struct TimingGroup {
  std::string relatedPin;
  std::string timingSense;  // positive_unate, negative_unate, non_unate
  std::string timingType = "combinational";
  std::string when;         // empty where the group covers every side state
  Table cellRise;
  Table cellFall;
  Table riseTransition;
  Table fallTransition;
};

struct Pin {
  std::string name;
  std::string direction;  // input, output
  std::string function;   // outputs only
  double riseCapacitance = 0;  // F
  double fallCapacitance = 0;  // F
  double maxCapacitance = 0;   // F, outputs only
  std::string relatedPowerPin = "VPWR";
  std::string relatedGroundPin = "VGND";
  std::vector<InternalPower> internalPowers;
  std::vector<TimingGroup> timings;
};

struct PowerPin {
  std::string name;
  std::string pgType;  // primary_power, primary_ground, nwell, pwell
  std::string voltageName;
  std::string relatedBiasPin;       // may be empty
  std::string physicalConnection;   // may be empty
};

struct Cell {
  std::string name;
  double area = 0;  // um2
  std::string footprint;
  std::string driverWaveformRise;  // a driver_waveform_name of the library, or empty
  std::string driverWaveformFall;
  std::vector<PowerPin> powerPins;
  std::vector<Pin> pins;
  std::vector<LeakagePower> leakagePowers;  // every input vector once; cell_leakage_power is their mean
};

struct Library {
  std::string name;        // sky130_fd_sc_hd__tt_025C_0v40
  std::string corner;      // tt_025C_0v40, also the operating_conditions name
  double process = 1.0;
  double voltage = 0;      // V
  double temperature = 25; // C
  Units units;
  Thresholds thresholds;
  double slewDerate = 1.0;
  std::vector<std::pair<std::string, double>> voltageMap;
  std::vector<std::string> comments;  // written at the top, one line each
  std::vector<DriverWaveformGroup> driverWaveforms;  // when any, every cell names a rising and a falling one
  std::vector<PowerTemplate> powerTemplates;          // every power table names one
  std::vector<Cell> cells;
};

}  // namespace tavlo::liberty
