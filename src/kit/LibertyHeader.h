// ----------------------------------------------------------------------------
// LibertyHeader.h
// Units, thresholds, conditions and templates of a library
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "kit/LibertyGroup.h"

namespace tavlo::kit {

// Unit texts as written, with the SI value of one unit
struct LibertyUnits {
  std::string time;               // "1ns"
  std::string voltage;            // "1V"
  std::string current;            // "1mA"
  std::string leakagePower;       // "1nW"
  std::string pullingResistance;  // "1kohm"
  double capacitiveLoadValue = 0; // capacitive_load_unit (1, pf)
  std::string capacitiveLoadName; // "pf" or "ff"
  double timeScale = 0;           // seconds per time unit
  double capacitanceScale = 0;    // farads per capacitive load unit
  double leakagePowerScale = 0;   // watts per leakage power unit
  double voltageScale = 0;        // volts per voltage unit
  double currentScale = 0;        // amperes per current unit
  double resistanceScale = 0;     // ohms per pulling resistance unit
};

// Percent of the swing, as written
struct LibertyThresholds {
  double inputRise = 0;
  double inputFall = 0;
  double outputRise = 0;
  double outputFall = 0;
  double slewLowerRise = 0;
  double slewLowerFall = 0;
  double slewUpperRise = 0;
  double slewUpperFall = 0;
};

struct OperatingConditions {
  std::string name;
  double process = 0;
  double voltage = 0;      // in voltage units
  double temperature = 0;  // C
  std::string treeType;
};

// lu_table_template or power_lut_template. indices[i] belongs to variables[i], in the library's
// units as written, and is empty where the template gives no index for that variable.
struct TableTemplate {
  std::string kind;
  std::string name;
  std::vector<std::string> variables;
  std::vector<std::vector<double>> indices;
};

// normalized_driver_waveform in SI units: the time at which the edge reaches each level, one row per slew
struct DriverWaveformTable {
  std::string name;             // driver_waveform_name
  std::string templateName;
  std::vector<double> slews;    // index_1, input_net_transition (s)
  std::vector<double> levels;   // index_2, normalized_voltage from 0 to 1
  std::vector<double> times;    // s, slews.size() rows of levels.size() entries
};

class LibertyHeader {
public:
  // Throws LibertyError for any missing unit, threshold, slew derate or nominal condition, and for a
  // normalized_driver_waveform group that is not whole: no name, a missing or unordered index, a row count
  // or row length that does not match its index, or a row whose times do not rise strictly
  static LibertyHeader read(const LibertyGroup& library);

  const std::string& libraryName() const { return libraryName_; }
  const std::string& sourceName() const { return sourceName_; }
  const LibertyUnits& units() const { return units_; }
  const LibertyThresholds& thresholds() const { return thresholds_; }
  double slewDerate() const { return slewDerate_; }
  const std::string& delayModel() const { return delayModel_; }
  double nominalProcess() const { return nominalProcess_; }
  double nominalVoltage() const { return nominalVoltage_; }
  double nominalTemperature() const { return nominalTemperature_; }
  const std::string& defaultOperatingConditions() const { return defaultOperatingConditions_; }
  const std::vector<OperatingConditions>& operatingConditions() const { return operatingConditions_; }
  const std::vector<TableTemplate>& tableTemplates() const { return tableTemplates_; }
  const std::vector<std::pair<std::string, double>>& voltageMap() const { return voltageMap_; }
  const std::vector<DriverWaveformTable>& driverWaveforms() const { return driverWaveforms_; }

  // Throw when the name is not in the library
  const OperatingConditions& findOperatingConditions(const std::string& name) const;
  const TableTemplate& findTableTemplate(const std::string& name) const;
  const DriverWaveformTable& findDriverWaveform(const std::string& name) const;  // by driver_waveform_name

  // SI value of one unit written as "1ns", "10ps", "1nW", "1kohm"; baseSymbol is "s", "W", "ohm"
  static double parseUnit(const std::string& text, const std::string& baseSymbol);

private:
  std::string libraryName_;
  std::string sourceName_;
  LibertyUnits units_;
  LibertyThresholds thresholds_;
  double slewDerate_ = 0;
  std::string delayModel_;
  double nominalProcess_ = 0;
  double nominalVoltage_ = 0;
  double nominalTemperature_ = 0;
  std::string defaultOperatingConditions_;
  std::vector<OperatingConditions> operatingConditions_;
  std::vector<TableTemplate> tableTemplates_;
  std::vector<std::pair<std::string, double>> voltageMap_;
  std::vector<DriverWaveformTable> driverWaveforms_;
};

}  // namespace tavlo::kit
