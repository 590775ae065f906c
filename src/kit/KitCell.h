// ----------------------------------------------------------------------------
// KitCell.h
// One cell of a kit library, in SI units
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "kit/LibertyGroup.h"
#include "kit/LibertyHeader.h"

namespace tavlo::kit {

// A timing table in SI units: indices by their template variable (transitions in s, capacitances
// in F) and values in s. values holds index1.size() rows of index2.size() entries; a table of one
// variable has an empty index2, and a "scalar" table has no index and one value.
struct KitTable {
  std::string kind;          // cell_rise, cell_fall, rise_transition, fall_transition, *_constraint
  std::string templateName;  // del_1_7_7, vio_3_3_1, constraint_3_0_1, scalar
  std::vector<std::string> variables;
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;
};

struct KitTiming {
  std::string relatedPin;
  std::string relatedOutputPin;  // empty when not given
  std::string timingSense;       // empty when not given (constraints)
  std::string timingType;
  std::string when;              // empty when not given
  std::vector<KitTable> tables;

  const KitTable* findTable(const std::string& kind) const;
};

struct KitPin {
  std::string name;
  std::string direction;
  std::string function;  // empty when not given
  std::optional<double> capacitance;      // F
  std::optional<double> riseCapacitance;  // F
  std::optional<double> fallCapacitance;  // F
  std::optional<double> maxCapacitance;   // F
  std::string relatedPowerPin;   // empty when not given
  std::string relatedGroundPin;  // empty when not given
  std::vector<KitTiming> timings;  // constraints sit on the constrained input pin
};

struct KitPowerPin {
  std::string name;
  std::string pgType;
  std::string voltageName;
  std::string relatedBiasPin;      // empty when not given
  std::string physicalConnection;  // empty when not given
};

// latch ("IQ", "IQ_N") { enable; data_in }
struct KitLatch {
  std::vector<std::string> names;
  std::string enable;
  std::string dataIn;
};

class KitCell {
public:
  // Throws when the cell is not in the library, any of its tables is malformed, or it names a driver
  // waveform that the header does not hold
  static KitCell readCell(const LibertyGroup& library, const std::string& cellName,
                          const LibertyHeader& header);

  const std::string& name() const { return name_; }
  double area() const { return area_; }  // as the Liberty file gives it (um2)
  const std::string& footprint() const { return footprint_; }
  const std::string& driverWaveformRise() const { return driverWaveformRise_; }  // empty when not given
  const std::string& driverWaveformFall() const { return driverWaveformFall_; }  // empty when not given
  const std::vector<KitPowerPin>& powerPins() const { return powerPins_; }
  const std::vector<KitPin>& pins() const { return pins_; }
  const std::optional<KitLatch>& latch() const { return latch_; }

  // findPin returns null and requirePin throws when the cell has no such pin
  const KitPin* findPin(const std::string& pinName) const;
  const KitPin& requirePin(const std::string& pinName) const;

  // One table group read against the header's templates and units
  static KitTable readTable(const LibertyGroup& tableGroup, const LibertyHeader& header);

private:
  std::string name_;
  double area_ = 0;
  std::string footprint_;
  std::string driverWaveformRise_;
  std::string driverWaveformFall_;
  std::vector<KitPowerPin> powerPins_;
  std::vector<KitPin> pins_;
  std::optional<KitLatch> latch_;
};

}  // namespace tavlo::kit
