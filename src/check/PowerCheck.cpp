// ----------------------------------------------------------------------------
// PowerCheck.cpp
// Written leakage, internal power and energy against second calculations
// ----------------------------------------------------------------------------
#include "check/PowerCheck.h"

#include <algorithm>
#include <cmath>

#include "common/CsvTable.h"
#include "common/Error.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"

namespace tavlo::check {

namespace {

namespace fs = std::filesystem;

bool positiveNumber(double value) { return std::isfinite(value) && value > 0; }

// Settled when the tail's excess stays below this share of the net energy, or the floor
constexpr double kSettledShare = 1e-3;
constexpr double kSettledFloor = 1e-19;  // J

// One table group of the output from the input, in SI units; energy tables are rescaled from the time
// unit that the kit reader applies to every table
BoundedTable readTable(const kit::LibertyGroup& parent, const std::string& kind, const kit::LibertyHeader& header,
                       const std::string& what, bool energy) {
  auto groups = parent.findGroups(kind);
  if (groups.size() != 1)
    throw Error(what + " has " + std::to_string(groups.size()) + " " + kind + " tables, not one");
  auto table = kit::KitCell::readTable(*groups.front(), header);
  if (table.index2.empty())
    throw Error(what + " " + kind + " has no load axis");
  if (energy) {
    const auto& units = header.units();
    double scale = units.voltageScale * units.capacitanceScale / units.timeScale;
    for (auto& value : table.values)
      value *= scale;
  }
  return BoundedTable(what + " " + kind, table.index1, table.index2, table.values);
}

}  // namespace

std::string partName(PowerPart part) {
  switch (part) {
    case PowerPart::Leakage:
      return "leakage";
    case PowerPart::InternalPower:
      return "internal_power";
    case PowerPart::Energy:
      return "energy";
  }
  return "unknown";
}

double PowerComparison::error() const {
  if (!std::isfinite(value) || !std::isfinite(second) || second == 0)
    throw Error(library + " " + corner + " " + item + ": a value is not finite or the second calculation is zero");
  if (!(lowerBound <= 0) || !(upperBound >= 0))
    throw Error(library + " " + corner + " " + item + ": the bounds do not straddle zero");
  return value / second - 1;
}

bool PowerComparison::passed() const {
  double fraction = error();
  return fraction >= lowerBound && fraction <= upperBound;
}

double PowerComparison::share() const {
  double fraction = error();
  if (fraction >= 0)
    return upperBound > 0 ? fraction / upperBound : (fraction > 0 ? INFINITY : 0);
  return lowerBound < 0 ? fraction / lowerBound : INFINITY;
}

PowerVerdict PowerCheck::judge(const std::vector<PowerComparison>& comparisons) {
  PowerVerdict verdict;
  bool allPassed = true;
  for (size_t index = 0; index < comparisons.size(); ++index) {
    double share = comparisons[index].share();
    if (!verdict.worst || share > verdict.worstShare) {
      verdict.worst = index;
      verdict.worstShare = share;
    }
    allPassed = allPassed && comparisons[index].passed();
  }
  verdict.passed = !comparisons.empty() && allPassed;
  return verdict;
}

InverterPower PowerCheck::readInverter(const fs::path& file, const std::string& cell) {
  auto library = kit::LibertyReader::readFile(file);
  auto header = kit::LibertyHeader::read(*library);
  const std::string source = file.filename().string();
  const kit::LibertyGroup* cellGroup = library->findGroup("cell", cell);
  if (!cellGroup)
    throw Error(source + " has no cell " + cell);
  auto kitCell = kit::KitCell::readCell(*library, cell, header);

  // Header
  InverterPower power;
  power.cell = cell;
  power.voltage = header.nominalVoltage() * header.units().voltageScale;
  power.temperature = header.nominalTemperature();
  power.thresholds = deck::kitThresholds(header);
  if (!positiveNumber(power.voltage))
    throw Error(source + ": the nominal voltage is not positive");

  // One input and one output
  for (const auto& pin : kitCell.pins()) {
    bool isInput = pin.direction == "input";
    if (!isInput && pin.direction != "output")
      continue;
    std::string& name = isInput ? power.input : power.output;
    if (!name.empty())
      throw Error(source + ": " + cell + " has more than one " + pin.direction + " pin, so it is not an inverter");
    name = pin.name;
  }
  if (power.input.empty() || power.output.empty())
    throw Error(source + ": " + cell + " has no input or no output pin");
  const std::string what = source + ": " + cell;

  // Leakage of both input levels
  bool low = false;
  bool high = false;
  for (const auto* group : cellGroup->findGroups("leakage_power")) {
    std::string when = group->requireValue("when");
    double value = group->requireNumber("value") * header.units().leakagePowerScale;
    if (!positiveNumber(value))
      throw Error(what + " leakage_power when " + when + " is not positive");
    bool isLow = when == "!" + power.input;
    if (!isLow && when != power.input)
      throw Error(what + " leakage_power when '" + when + "' is not a level of " + power.input);
    if ((isLow && low) || (!isLow && high))
      throw Error(what + " gives leakage_power when " + when + " twice");
    (isLow ? power.leakageLow : power.leakageHigh) = value;
    (isLow ? low : high) = true;
  }
  if (!low || !high)
    throw Error(what + " lacks leakage_power when " + (low ? power.input : "!" + power.input));

  // The input's capacitances
  const auto& input = kitCell.requirePin(power.input);
  if (!input.riseCapacitance || !input.fallCapacitance || !positiveNumber(*input.riseCapacitance) ||
      !positiveNumber(*input.fallCapacitance))
    throw Error(what + " pin " + power.input + " has no positive rise_capacitance and fall_capacitance");
  power.riseCapacitance = *input.riseCapacitance;
  power.fallCapacitance = *input.fallCapacitance;

  // Internal power of the output from the input
  const kit::LibertyGroup* outputGroup = cellGroup->findGroup("pin", power.output);
  const kit::LibertyGroup* internal = nullptr;
  for (const auto* group : outputGroup->findGroups("internal_power")) {
    if (group->findValue("related_pin").value_or("") != power.input)
      continue;
    if (internal)
      throw Error(what + " pin " + power.output + " has two internal_power groups from " + power.input);
    internal = group;
  }
  if (!internal)
    throw Error(what + " pin " + power.output + " has no internal_power from " + power.input);
  std::string powerWhat = what + " " + power.output + " internal_power";
  power.risePower = readTable(*internal, "rise_power", header, powerWhat, true);
  power.fallPower = readTable(*internal, "fall_power", header, powerWhat, true);

  // Timing of the output from the input, for windows
  const kit::LibertyGroup* timing = nullptr;
  for (const auto* group : outputGroup->findGroups("timing")) {
    if (group->findValue("related_pin").value_or("") != power.input)
      continue;
    if (timing)
      throw Error(what + " pin " + power.output + " has two timing groups from " + power.input);
    timing = group;
  }
  if (!timing)
    throw Error(what + " pin " + power.output + " has no timing from " + power.input);
  std::string timingWhat = what + " " + power.output + " timing";
  power.cellRise = readTable(*timing, "cell_rise", header, timingWhat, false);
  power.cellFall = readTable(*timing, "cell_fall", header, timingWhat, false);
  power.riseTransition = readTable(*timing, "rise_transition", header, timingWhat, false);
  power.fallTransition = readTable(*timing, "fall_transition", header, timingWhat, false);
  return power;
}

EnergyRow PowerCheck::readEnergyRow(const fs::path& file, const std::string& cell, const std::string& corner) {
  auto table = CsvTable::read(file);
  std::optional<size_t> found;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    if (table.text(row, "cell") != cell || table.text(row, "corner") != corner)
      continue;
    if (found)
      throw Error(file.string() + " holds " + cell + " at " + corner + " twice");
    found = row;
  }
  if (!found)
    throw Error(file.string() + " holds no energy of " + cell + " at " + corner);
  EnergyRow row;
  row.cell = cell;
  row.corner = corner;
  row.voltage = table.number(*found, "supply_v");
  row.samples = table.count(*found, "samples");
  row.operations = table.count(*found, "operations");
  row.energy = table.number(*found, "energy_j");
  row.dynamic = table.number(*found, "dynamic_j");
  row.leakage = table.number(*found, "leakage_j");
  if (!positiveNumber(row.voltage) || row.samples < 2 || row.operations < 1 || !positiveNumber(row.energy) ||
      !positiveNumber(row.dynamic) || !positiveNumber(row.leakage))
    throw Error(file.string() + ": the energy of " + cell + " at " + corner +
                " needs a positive supply, energy, dynamic and leakage part, two samples or more and an operation");
  return row;
}

double PowerCheck::readFullSwing(const fs::path& file, const std::string& corner, const std::string& cell,
                                 const std::string& pin, const std::string& edge) {
  auto table = CsvTable::read(file);
  std::optional<double> found;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    if (table.text(row, "corner") != corner || table.text(row, "cell") != cell || table.text(row, "pin") != pin ||
        table.text(row, "edge") != edge)
      continue;
    if (found)
      throw Error(file.string() + " holds " + cell + " " + pin + " " + edge + " at " + corner + " twice");
    found = table.number(row, "full_swing_f");
  }
  if (!found)
    throw Error(file.string() + " holds no full-swing capacitance of " + cell + " " + pin + " " + edge + " at " +
                corner);
  if (!positiveNumber(*found))
    throw Error(file.string() + ": the full-swing capacitance of " + cell + " " + pin + " " + edge + " at " + corner +
                " is not positive");
  return *found;
}

SourceEnergy PowerCheck::sourceEnergy(const SourceReadings& readings, double voltage, double stop, double switchTime) {
  if (!positiveNumber(voltage) || !positiveNumber(switchTime) || !(stop > switchTime))
    throw Error("a source's energy needs a positive supply and its switching time inside the window");
  for (double value : {readings.charge, readings.tailCharge, readings.startCurrent, readings.endCurrent})
    if (!std::isfinite(value))
      throw Error("a source's charge or current is not finite");

  // Delivered current is the negative of ngspice's source current
  SourceEnergy energy;
  energy.supply = -voltage * readings.charge;
  energy.leakage = -voltage * (readings.startCurrent * switchTime + readings.endCurrent * (stop - switchTime));
  energy.net = energy.supply - energy.leakage;

  // Static again at the end
  double tailTime = deck::kSettleShare * stop;
  energy.tailExcess = -voltage * readings.tailCharge + voltage * readings.endCurrent * tailTime;
  energy.tailBound = std::max(kSettledShare * std::fabs(energy.net), kSettledFloor);
  energy.settled = std::fabs(energy.tailExcess) < energy.tailBound;
  return energy;
}

SourceSum PowerCheck::sourceSum(const std::vector<ChainStage>& stages, const InverterPower& power, double voltage,
                                bool exchanged) {
  if (stages.empty())
    throw Error("a source's written sum needs a stage");
  SourceSum sum;
  for (const auto& stage : stages) {
    if (stage.outputRises != stages.front().outputRises)
      throw Error("stages " + std::to_string(stages.front().number) + " and " + std::to_string(stage.number) +
                  " share a source with outputs of both edges");
    bool riseTable = stage.outputRises != exchanged;
    const auto& table = riseTable ? power.risePower : power.fallPower;
    sum.internal += table.findValue(stage.inputSlew, stage.load);
    if (stage.outputRises) {
      if (!positiveNumber(stage.chargedCapacitance))
        throw Error("stage " + std::to_string(stage.number) + " charges a capacitance that is not positive");
      sum.loadEnergy += stage.chargedCapacitance * voltage * voltage;
    }
  }
  return sum;
}

double PowerCheck::rampSlew(double ramp, const deck::Thresholds& thresholds, bool rising) {
  double lower = rising ? thresholds.slewLowerRise : thresholds.slewLowerFall;
  double upper = rising ? thresholds.slewUpperRise : thresholds.slewUpperFall;
  if (!positiveNumber(ramp) || !(upper > lower) || !positiveNumber(thresholds.slewDerate))
    throw Error("a ramp's slew needs a positive ramp and derate and ordered slew thresholds");
  return ramp * (upper - lower) / thresholds.slewDerate;
}

HandEnergy PowerCheck::handEnergy(const InverterPower& power, double fullSwingRise, int loads, double ramp,
                                  double voltage, double lowCurrent, double highCurrent, double cycleTime) {
  if (!positiveNumber(fullSwingRise) || loads < 1 || !positiveNumber(voltage) || !positiveNumber(lowCurrent) ||
      !positiveNumber(highCurrent) || !positiveNumber(cycleTime))
    throw Error("the hand calculation needs a positive full-swing capacitance, supply, static currents, cycle "
                "time and one load or more");

  // An output rise follows a falling input, and the loads' pins rise with it
  double riseEnergy = power.risePower.findValue(rampSlew(ramp, power.thresholds, false), loads * power.riseCapacitance);
  double fallEnergy = power.fallPower.findValue(rampSlew(ramp, power.thresholds, true), loads * power.fallCapacitance);

  HandEnergy hand;
  hand.voltage = voltage;
  hand.loadCapacitance = loads * fullSwingRise;
  hand.ownCapacitance = (riseEnergy + fallEnergy) / (voltage * voltage);
  hand.leakage = voltage * (lowCurrent + highCurrent) * cycleTime;
  if (!positiveNumber(hand.ownCapacitance))
    throw Error("rise_power and fall_power of " + power.cell + " sum to an energy that is not positive");
  return hand;
}

}  // namespace tavlo::check
