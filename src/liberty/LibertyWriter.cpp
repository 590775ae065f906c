// ----------------------------------------------------------------------------
// LibertyWriter.cpp
// Liberty text from a library model
// ----------------------------------------------------------------------------
#include "liberty/LibertyWriter.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::liberty {
namespace {

using TableSize = std::pair<size_t, size_t>;

const char* const timingSenses[] = {"positive_unate", "negative_unate", "non_unate"};

// The kit's name for the template of every normalized_driver_waveform group
const char* const driverWaveformTemplate = "driver_waveform_template";

// Ten significant digits, the precision of the kit's files
std::string formatValue(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.10g", value + 0.0);
  return buffer;
}

std::string quoted(const std::string& text, const std::string& what) {
  if (text.find_first_of("\"\\\n\r") != std::string::npos)
    throw Error(what + " holds a quote, backslash or line break: " + text);
  return "\"" + text + "\"";
}

std::string joinValues(const std::vector<double>& values, size_t begin, size_t count, double scale) {
  std::string text;
  for (size_t i = 0; i < count; ++i) {
    if (i > 0)
      text += ", ";
    text += formatValue(values[begin + i] / scale);
  }
  return text;
}

std::string templateName(const TableSize& size) {
  return "del_1_" + std::to_string(size.first) + "_" + std::to_string(size.second);
}

std::string placeholderIndex(size_t points) {
  std::string text;
  for (size_t i = 1; i <= points; ++i) {
    if (i > 1)
      text += ", ";
    text += std::to_string(i);
  }
  return text;
}

// Table access by Liberty name, in the order the timing group writes them
std::vector<std::pair<std::string, const Table*>> namedTables(const TimingGroup& timing) {
  return {{"cell_rise", &timing.cellRise},
          {"cell_fall", &timing.cellFall},
          {"rise_transition", &timing.riseTransition},
          {"fall_transition", &timing.fallTransition}};
}

// Checks

void checkFinite(double value, const std::string& what) {
  if (!std::isfinite(value))
    throw Error(what + " is not finite");
}

void checkPositive(double value, const std::string& what) {
  checkFinite(value, what);
  if (value <= 0)
    throw Error(what + " must be positive, got " + formatNumber(value));
}

// Scale in seconds of a time unit such as 1ns or 100ps
double timeUnitScale(const std::string& unit) {
  size_t digits = 0;
  while (digits < unit.size() && unit[digits] >= '0' && unit[digits] <= '9')
    ++digits;
  const std::string multiplier = unit.substr(0, digits);
  const std::string suffix = unit.substr(digits);
  if (multiplier != "1" && multiplier != "10" && multiplier != "100")
    throw Error("time_unit " + unit + " is not 1, 10 or 100 of a unit");
  const std::vector<std::pair<std::string, double>> suffixes = {{"s", 1.0},   {"ms", 1e-3},  {"us", 1e-6},
                                                                {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  for (const auto& [name, scale] : suffixes)
    if (suffix == name)
      return std::stod(multiplier) * scale;
  throw Error("time_unit " + unit + " has an unknown unit");
}

// Scale of a unit such as 1nW or 1V: a multiplier of 1, 10 or 100 and a prefixed base symbol
double prefixedUnitScale(const std::string& unit, const std::string& base, const std::string& what) {
  size_t digits = 0;
  while (digits < unit.size() && unit[digits] >= '0' && unit[digits] <= '9')
    ++digits;
  const std::string multiplier = unit.substr(0, digits);
  const std::string suffix = unit.substr(digits);
  if (multiplier != "1" && multiplier != "10" && multiplier != "100")
    throw Error(what + " " + unit + " is not 1, 10 or 100 of a unit");
  const std::vector<std::pair<std::string, double>> prefixes = {{"", 1.0},    {"m", 1e-3},  {"u", 1e-6},
                                                                {"n", 1e-9},  {"p", 1e-12}, {"f", 1e-15}};
  for (const auto& [prefix, scale] : prefixes)
    if (suffix == prefix + base)
      return std::stod(multiplier) * scale;
  throw Error(what + " " + unit + " has an unknown unit");
}

double capacitanceUnitScale(const std::string& name) {
  if (name == "pf")
    return 1e-12;
  if (name == "ff")
    return 1e-15;
  throw Error("capacitive_load_unit " + name + " is neither pf nor ff");
}

void checkScaleMatches(double written, double expected, const std::string& what) {
  if (std::fabs(written - expected) > 1e-9 * expected)
    throw Error(what + " scale " + formatNumber(written) + " does not match its unit, which gives " +
                formatNumber(expected));
}

void checkUnits(const Units& units) {
  for (const auto& [text, what] : {std::pair{units.time, "time_unit"},
                                   {units.voltage, "voltage_unit"},
                                   {units.current, "current_unit"},
                                   {units.leakagePower, "leakage_power_unit"},
                                   {units.pullingResistance, "pulling_resistance_unit"}})
    if (text.empty())
      throw Error(std::string(what) + " is empty");
  checkPositive(units.timeScale, "time scale");
  checkPositive(units.capacitiveLoadValue, "capacitive_load_unit value");
  checkPositive(units.capacitanceScale, "capacitance scale");
  checkPositive(units.leakagePowerScale, "leakage power scale");
  checkPositive(units.voltageScale, "voltage scale");
  checkScaleMatches(units.timeScale, timeUnitScale(units.time), "time");
  checkScaleMatches(units.voltageScale, prefixedUnitScale(units.voltage, "V", "voltage_unit"), "voltage");
  checkScaleMatches(units.leakagePowerScale, prefixedUnitScale(units.leakagePower, "W", "leakage_power_unit"),
                    "leakage power");
  checkScaleMatches(units.capacitanceScale,
                    units.capacitiveLoadValue * capacitanceUnitScale(units.capacitiveLoadName),
                    "capacitance");
}

void checkIndex(const std::vector<double>& index, const std::string& what) {
  if (index.empty())
    throw Error(what + " is empty");
  for (size_t i = 0; i < index.size(); ++i) {
    checkFinite(index[i], what + " point " + std::to_string(i));
    if (i > 0 && !(index[i] > index[i - 1]))
      throw Error(what + " is not strictly increasing at point " + std::to_string(i) + ": " +
                  formatNumber(index[i - 1]) + " then " + formatNumber(index[i]));
  }
}

void checkTable(const Table& table, const std::string& what) {
  if (table.empty())
    throw Error(what + " is missing");
  checkIndex(table.index1, what + " index_1");
  checkIndex(table.index2, what + " index_2");
  if (table.index1.front() <= 0)
    throw Error(what + " index_1 holds a slew that is not positive: " + formatNumber(table.index1.front()));
  if (table.index2.front() < 0)
    throw Error(what + " index_2 holds a negative load: " + formatNumber(table.index2.front()));
  const size_t expected = table.index1.size() * table.index2.size();
  if (table.values.size() != expected)
    throw Error(what + " holds " + std::to_string(table.values.size()) + " values, not " +
                std::to_string(table.index1.size()) + " x " + std::to_string(table.index2.size()));
  for (size_t i = 0; i < table.values.size(); ++i)
    checkFinite(table.values[i], what + " value " + std::to_string(i));
}

// A value as the file gives it back
double writtenValue(double value, double scale) {
  return std::strtod(formatValue(value / scale).c_str(), nullptr);
}

void checkDriverWaveform(const DriverWaveformGroup& group, double timeScale) {
  const std::string what = "driver waveform " + group.name;
  checkIndex(group.slews, what + " index_1");
  if (group.slews.front() <= 0)
    throw Error(what + " index_1 holds a slew that is not positive: " + formatNumber(group.slews.front()));
  checkIndex(group.levels, what + " index_2");
  if (group.levels.front() != 0 || group.levels.back() != 1)
    throw Error(what + " index_2 runs from " + formatNumber(group.levels.front()) + " to " +
                formatNumber(group.levels.back()) + ", not from 0 to 1");
  const size_t columns = group.levels.size();
  if (group.times.size() != group.slews.size() * columns)
    throw Error(what + " holds " + std::to_string(group.times.size()) + " values, not " +
                std::to_string(group.slews.size()) + " x " + std::to_string(columns));

  // Rows rise strictly as written, so that rounding cannot join two points
  for (size_t row = 0; row < group.slews.size(); ++row) {
    const std::string rowName = what + " row " + std::to_string(row);
    for (size_t column = 0; column < columns; ++column)
      checkFinite(group.times[row * columns + column], rowName + " time " + std::to_string(column));
    if (group.times[row * columns] != 0)
      throw Error(rowName + " starts at " + formatNumber(group.times[row * columns]) + " s, not at 0");
    for (size_t column = 1; column < columns; ++column)
      if (!(writtenValue(group.times[row * columns + column], timeScale) >
            writtenValue(group.times[row * columns + column - 1], timeScale)))
        throw Error(rowName + " does not rise strictly at level " + formatNumber(group.levels[column]) +
                    ": " + formatNumber(group.times[row * columns + column - 1]) + " then " +
                    formatNumber(group.times[row * columns + column]) + " s");
  }
  for (size_t point = 1; point < group.slews.size(); ++point)
    if (!(writtenValue(group.slews[point], timeScale) > writtenValue(group.slews[point - 1], timeScale)))
      throw Error(what + " index_1 points " + std::to_string(point - 1) + " and " + std::to_string(point) +
                  " are equal as written");
}

// Variables of the kit's power templates, in order
const char* const powerVariables[] = {"input_transition_time", "total_output_net_capacitance"};

void checkPowerTemplate(const PowerTemplate& powerTemplate) {
  const std::string what = "power_lut_template " + powerTemplate.name;
  const size_t axes = powerTemplate.variables.size();
  if (axes != 1 && axes != 2)
    throw Error(what + " has " + std::to_string(axes) + " variables, not 1 or 2");
  for (size_t axis = 0; axis < axes; ++axis)
    if (powerTemplate.variables[axis] != powerVariables[axis])
      throw Error(what + " variable_" + std::to_string(axis + 1) + " is '" + powerTemplate.variables[axis] +
                  "', not " + powerVariables[axis]);
  if (powerTemplate.indices.size() != axes)
    throw Error(what + " has " + std::to_string(powerTemplate.indices.size()) + " indices for " +
                std::to_string(axes) + " variables");
  for (size_t axis = 0; axis < axes; ++axis)
    checkIndex(powerTemplate.indices[axis], what + " index_" + std::to_string(axis + 1));
}

const PowerTemplate* findPowerTemplate(const std::vector<PowerTemplate>& templates, const std::string& name) {
  for (const PowerTemplate& powerTemplate : templates)
    if (powerTemplate.name == name)
      return &powerTemplate;
  return nullptr;
}

// A one-axis table on an input pin, a two-axis table on an output pin
void checkPowerTable(const PowerTable& table, size_t axes, const std::vector<PowerTemplate>& templates,
                     const std::string& what) {
  const PowerTemplate* powerTemplate = findPowerTemplate(templates, table.templateName);
  if (!powerTemplate)
    throw Error(what + " names '" + table.templateName + "', which is not a power_lut_template of the library");
  if (powerTemplate->variables.size() != axes)
    throw Error(what + " needs a template of " + std::to_string(axes) + " variables, and " + table.templateName +
                " has " + std::to_string(powerTemplate->variables.size()));
  checkIndex(table.index1, what + " index_1");
  if (table.index1.front() <= 0)
    throw Error(what + " index_1 holds a slew that is not positive: " + formatNumber(table.index1.front()));
  size_t columns = 1;
  if (axes == 2) {
    checkIndex(table.index2, what + " index_2");
    if (table.index2.front() < 0)
      throw Error(what + " index_2 holds a negative load: " + formatNumber(table.index2.front()));
    columns = table.index2.size();
  } else if (!table.index2.empty()) {
    throw Error(what + " on an input pin has an index_2");
  }
  if (table.values.size() != table.index1.size() * columns)
    throw Error(what + " holds " + std::to_string(table.values.size()) + " values, not " +
                std::to_string(table.index1.size()) + " x " + std::to_string(columns));
  for (size_t i = 0; i < table.values.size(); ++i)
    checkFinite(table.values[i], what + " value " + std::to_string(i));
}

const Pin* findPin(const Cell& cell, const std::string& name) {
  for (const Pin& pin : cell.pins)
    if (pin.name == name)
      return &pin;
  return nullptr;
}

bool hasPowerPin(const Cell& cell, const std::string& name) {
  return std::any_of(cell.powerPins.begin(), cell.powerPins.end(),
                     [&](const PowerPin& powerPin) { return powerPin.name == name; });
}

void checkTiming(const Cell& cell, const TimingGroup& timing, const std::string& where) {
  const std::string what = where + " timing from " + timing.relatedPin;
  const Pin* related = findPin(cell, timing.relatedPin);
  if (!related || related->direction != "input")
    throw Error(what + ": related_pin is not an input pin of the cell");
  if (std::find(std::begin(timingSenses), std::end(timingSenses), timing.timingSense) ==
      std::end(timingSenses))
    throw Error(what + ": unknown timing_sense '" + timing.timingSense + "'");
  if (timing.timingType.empty())
    throw Error(what + ": timing_type is empty");
  for (const auto& [name, table] : namedTables(timing))
    checkTable(*table, what + " " + name);

  // A transition is never zero or negative; such a value is a failed measurement
  for (const auto& [name, table] :
       {std::pair{"rise_transition", &timing.riseTransition}, {"fall_transition", &timing.fallTransition}})
    for (size_t i = 0; i < table->values.size(); ++i)
      if (table->values[i] <= 0)
        throw Error(what + " " + name + " value " + std::to_string(i) +
                    " is not positive: " + formatNumber(table->values[i]));
}

void checkInternalPowers(const Cell& cell, const Pin& pin, const std::vector<PowerTemplate>& templates,
                         const std::string& what) {
  const bool input = pin.direction == "input";
  if (input && pin.internalPowers.size() > 1)
    throw Error(what + " has " + std::to_string(pin.internalPowers.size()) +
                " internal_power groups, and an input pin takes one");
  std::set<std::string> related;
  for (const InternalPower& power : pin.internalPowers) {
    std::string group = what + " internal_power";
    if (input) {
      if (!power.relatedPin.empty())
        throw Error(group + " of an input pin names related_pin " + power.relatedPin);
    } else {
      group += " from " + power.relatedPin;
      const Pin* relatedPin = findPin(cell, power.relatedPin);
      if (!relatedPin || relatedPin->direction != "input")
        throw Error(group + ": related_pin is not an input pin of the cell");
      if (!related.insert(power.relatedPin).second)
        throw Error(group + " is repeated");
    }
    checkPowerTable(power.risePower, input ? 1 : 2, templates, group + " rise_power");
    checkPowerTable(power.fallPower, input ? 1 : 2, templates, group + " fall_power");
  }
}

void checkPin(const Cell& cell, const Pin& pin, const std::vector<PowerTemplate>& templates) {
  const std::string what = "cell " + cell.name + " pin " + pin.name;
  if (pin.name.empty())
    throw Error("cell " + cell.name + " has a pin without a name");
  for (const std::string* powerName : {&pin.relatedPowerPin, &pin.relatedGroundPin})
    if (!hasPowerPin(cell, *powerName))
      throw Error(what + ": related pg pin '" + *powerName + "' is not a pg_pin of the cell");

  if (pin.direction == "input") {
    checkPositive(pin.riseCapacitance, what + " rise_capacitance");
    checkPositive(pin.fallCapacitance, what + " fall_capacitance");
    if (!pin.timings.empty())
      throw Error(what + ": an input pin holds timing groups");
    checkInternalPowers(cell, pin, templates, what);
    return;
  }
  if (pin.direction != "output")
    throw Error(what + ": unknown direction '" + pin.direction + "'");
  checkInternalPowers(cell, pin, templates, what);
  if (pin.function.empty())
    throw Error(what + ": output pin has no function");
  checkPositive(pin.maxCapacitance, what + " max_capacitance");
  if (pin.timings.empty())
    throw Error(what + ": an output pin without timing groups has no max_transition");
  for (const TimingGroup& timing : pin.timings)
    checkTiming(cell, timing, what);
}

// Every input vector once, each with a positive value
void checkLeakage(const Cell& cell) {
  const std::string what = "cell " + cell.name;
  if (cell.leakagePowers.empty())
    return;
  size_t inputs = 0;
  for (const Pin& pin : cell.pins)
    inputs += pin.direction == "input" ? 1 : 0;
  const size_t vectors = inputs < 31 ? size_t{1} << inputs : 0;
  if (cell.leakagePowers.size() != vectors)
    throw Error(what + " has " + std::to_string(cell.leakagePowers.size()) + " leakage_power groups for " +
                std::to_string(inputs) + " inputs, not one per input vector");
  std::set<std::string> conditions;
  for (const LeakagePower& leakage : cell.leakagePowers) {
    if (leakage.when.empty() || !conditions.insert(leakage.when).second)
      throw Error(what + " leakage_power when '" + leakage.when + "' is empty or repeated");
    checkPositive(leakage.value, what + " leakage_power when " + leakage.when);
  }
}

void checkCell(const Cell& cell, const std::vector<std::pair<std::string, double>>& voltageMap,
               const std::set<std::string>& waveformNames, const std::vector<PowerTemplate>& templates) {
  if (cell.name.empty())
    throw Error("a cell has no name");
  const std::string what = "cell " + cell.name;
  checkPositive(cell.area, what + " area");
  if (cell.pins.empty())
    throw Error(what + " has no pins");

  // Driver waveform names
  for (const auto& [name, attribute] : {std::pair{&cell.driverWaveformRise, "driver_waveform_rise"},
                                        {&cell.driverWaveformFall, "driver_waveform_fall"}}) {
    if (name->empty()) {
      if (!waveformNames.empty())
        throw Error(what + " has no " + attribute +
                    ", which every cell needs in a library with driver waveforms");
      continue;
    }
    if (waveformNames.count(*name) == 0)
      throw Error(what + " " + attribute + " names '" + *name +
                  "', which is not a driver waveform of the library");
  }

  std::set<std::string> names;
  for (const PowerPin& powerPin : cell.powerPins) {
    if (powerPin.name.empty() || !names.insert(powerPin.name).second)
      throw Error(what + ": pg_pin name '" + powerPin.name + "' is empty or repeated");
    if (powerPin.pgType.empty())
      throw Error(what + " pg_pin " + powerPin.name + " has no pg_type");
    if (!powerPin.relatedBiasPin.empty() && !hasPowerPin(cell, powerPin.relatedBiasPin))
      throw Error(what + " pg_pin " + powerPin.name + ": related_bias_pin '" + powerPin.relatedBiasPin +
                  "' is not a pg_pin of the cell");
    const bool mapped = std::any_of(voltageMap.begin(), voltageMap.end(),
                                    [&](const auto& entry) { return entry.first == powerPin.voltageName; });
    if (!mapped)
      throw Error(what + " pg_pin " + powerPin.name + ": voltage_name '" + powerPin.voltageName +
                  "' is not in the voltage_map");
  }
  for (const Pin& pin : cell.pins)
    if (!names.insert(pin.name).second)
      throw Error(what + ": pin name '" + pin.name + "' is repeated");
  for (const Pin& pin : cell.pins)
    checkPin(cell, pin, templates);
  checkLeakage(cell);

  // Every input needs a table for its max_transition
  for (const Pin& pin : cell.pins) {
    if (pin.direction != "input")
      continue;
    bool related = false;
    for (const Pin& output : cell.pins)
      for (const TimingGroup& timing : output.timings)
        related = related || timing.relatedPin == pin.name;
    if (!related)
      throw Error(what + " pin " + pin.name +
                  ": no timing group relates to this input, so it has no max_transition");
  }
}

void checkLibrary(const Library& library) {
  if (library.name.empty())
    throw Error("library name is empty");
  if (library.corner.empty())
    throw Error("library " + library.name + " has no corner");
  checkUnits(library.units);
  checkFinite(library.process, "process");
  checkPositive(library.voltage, "voltage");
  checkFinite(library.temperature, "temperature");
  checkPositive(library.slewDerate, "slew_derate_from_library");
  const Thresholds& thresholds = library.thresholds;
  for (double value : {thresholds.inputRise, thresholds.inputFall, thresholds.outputRise,
                       thresholds.outputFall, thresholds.slewLowerRise, thresholds.slewLowerFall,
                       thresholds.slewUpperRise, thresholds.slewUpperFall})
    checkFinite(value, "threshold");

  std::set<std::string> mapNames;
  for (const auto& [name, voltage] : library.voltageMap) {
    if (name.empty() || !mapNames.insert(name).second)
      throw Error("voltage_map name '" + name + "' is empty or repeated");
    checkFinite(voltage, "voltage_map " + name);
  }
  for (const std::string& comment : library.comments)
    if (comment.find("*/") != std::string::npos || comment.find_first_of("\n\r") != std::string::npos)
      throw Error("comment holds */ or a line break: " + comment);

  std::set<std::string> waveformNames;
  for (const DriverWaveformGroup& group : library.driverWaveforms) {
    if (group.name.empty() || !waveformNames.insert(group.name).second)
      throw Error("driver waveform name '" + group.name + "' is empty or repeated");
    checkDriverWaveform(group, library.units.timeScale);
  }

  std::set<std::string> templateNames;
  for (const PowerTemplate& powerTemplate : library.powerTemplates) {
    if (powerTemplate.name.empty() || !templateNames.insert(powerTemplate.name).second)
      throw Error("power_lut_template name '" + powerTemplate.name + "' is empty or repeated");
    checkPowerTemplate(powerTemplate);
  }

  if (library.cells.empty())
    throw Error("library " + library.name + " has no cells");
  std::set<std::string> cellNames;
  for (const Cell& cell : library.cells) {
    if (!cellNames.insert(cell.name).second)
      throw Error("cell " + cell.name + " is repeated");
    checkCell(cell, library.voltageMap, waveformNames, library.powerTemplates);
  }
}

// Text

class Text {
public:
  void line(int depth, const std::string& text) { out_ << std::string(4 * depth, ' ') << text << "\n"; }

  void attribute(int depth, const std::string& name, const std::string& value) {
    line(depth, name + " : " + value + ";");
  }

  void number(int depth, const std::string& name, double value) {
    attribute(depth, name, formatValue(value));
  }

  std::string str() const { return out_.str(); }

private:
  std::ostringstream out_;
};

// values(), one quoted row per line, continued by backslashes
void writeRows(Text& text, int depth, const std::vector<double>& values, size_t rows, size_t columns,
               double scale) {
  for (size_t row = 0; row < rows; ++row) {
    const std::string line = "\"" + joinValues(values, row * columns, columns, scale) + "\"";
    const bool first = row == 0;
    const bool last = row + 1 == rows;
    text.line(first ? depth : depth + 1, (first ? "values(" : "") + line + (last ? ");" : ", \\"));
  }
}

void writeTable(Text& text, int depth, const std::string& name, const Table& table, const Units& units) {
  const size_t slewPoints = table.index1.size();
  const size_t loadPoints = table.index2.size();
  text.line(depth, name + " (\"" + templateName({slewPoints, loadPoints}) + "\") {");
  text.line(depth + 1, "index_1(\"" + joinValues(table.index1, 0, slewPoints, units.timeScale) + "\");");
  text.line(depth + 1,
            "index_2(\"" + joinValues(table.index2, 0, loadPoints, units.capacitanceScale) + "\");");
  writeRows(text, depth + 1, table.values, slewPoints, loadPoints, units.timeScale);
  text.line(depth, "}");
}

// Energy in the voltage unit times the capacitive load unit
double energyScale(const Units& units) { return units.voltageScale * units.capacitanceScale; }

// The kit's template name with the table's size. Every index of a template must be as long as the table's, or
// abc's Liberty reader stops on an assertion.
std::string sizedPowerTemplate(const PowerTable& table) {
  std::string name = table.templateName + "_" + std::to_string(table.index1.size());
  if (!table.index2.empty())
    name += "_" + std::to_string(table.index2.size());
  return name;
}

void writePowerTable(Text& text, int depth, const std::string& name, const PowerTable& table, const Units& units) {
  const size_t slewPoints = table.index1.size();
  const size_t loadPoints = table.index2.size();
  text.line(depth, name + " (" + quoted(sizedPowerTemplate(table), "power template name") + ") {");
  text.line(depth + 1, "index_1(\"" + joinValues(table.index1, 0, slewPoints, units.timeScale) + "\");");
  if (loadPoints > 0) {
    text.line(depth + 1,
              "index_2(\"" + joinValues(table.index2, 0, loadPoints, units.capacitanceScale) + "\");");
    writeRows(text, depth + 1, table.values, slewPoints, loadPoints, energyScale(units));
  } else {
    writeRows(text, depth + 1, table.values, 1, slewPoints, energyScale(units));
  }
  text.line(depth, "}");
}

// The kit's order: fall_power, related_pin, rise_power
void writeInternalPower(Text& text, int depth, const InternalPower& power, const Units& units) {
  text.line(depth, "internal_power () {");
  writePowerTable(text, depth + 1, "fall_power", power.fallPower, units);
  if (!power.relatedPin.empty())
    text.attribute(depth + 1, "related_pin", quoted(power.relatedPin, "related_pin"));
  writePowerTable(text, depth + 1, "rise_power", power.risePower, units);
  text.line(depth, "}");
}

void writeDriverWaveform(Text& text, const DriverWaveformGroup& group, const Units& units) {
  const size_t slewPoints = group.slews.size();
  const size_t levelPoints = group.levels.size();
  text.line(1, "normalized_driver_waveform (\"" + std::string(driverWaveformTemplate) + "\") {");
  text.line(2, "index_1(\"" + joinValues(group.slews, 0, slewPoints, units.timeScale) + "\");");
  text.line(2, "index_2(\"" + joinValues(group.levels, 0, levelPoints, 1.0) + "\");");
  text.attribute(2, "driver_waveform_name", quoted(group.name, "driver_waveform_name"));
  writeRows(text, 2, group.times, slewPoints, levelPoints, units.timeScale);
  text.line(1, "}");
}

void writeHeader(Text& text, const Library& library) {
  const Units& units = library.units;
  for (const std::string& comment : library.comments)
    text.line(1, "/* " + comment + " */");
  text.line(1, "technology(\"cmos\");");
  text.attribute(1, "delay_model", "\"table_lookup\"");
  text.attribute(1, "bus_naming_style", "\"%s[%d]\"");
  text.attribute(1, "time_unit", quoted(units.time, "time_unit"));
  text.attribute(1, "voltage_unit", quoted(units.voltage, "voltage_unit"));
  text.attribute(1, "leakage_power_unit", quoted(units.leakagePower, "leakage_power_unit"));
  text.attribute(1, "current_unit", quoted(units.current, "current_unit"));
  text.attribute(1, "pulling_resistance_unit", quoted(units.pullingResistance, "pulling_resistance_unit"));
  text.line(1, "capacitive_load_unit(" + formatValue(units.capacitiveLoadValue) + ", " +
                   quoted(units.capacitiveLoadName, "capacitive_load_unit") + ");");
  const std::string corner = quoted(library.corner, "corner");
  text.attribute(1, "default_operating_conditions", corner);
  text.line(1, "operating_conditions (" + corner + ") {");
  text.number(2, "voltage", library.voltage);
  text.number(2, "process", library.process);
  text.number(2, "temperature", library.temperature);
  text.attribute(2, "tree_type", "\"balanced_tree\"");
  text.line(1, "}");

  // Power templates on the kit's variables, one per table size, ahead of the timing templates as in the kit
  for (const PowerTemplate& powerTemplate : library.powerTemplates) {
    std::set<TableSize> powerSizes;
    for (const Cell& cell : library.cells)
      for (const Pin& pin : cell.pins)
        for (const InternalPower& power : pin.internalPowers)
          for (const PowerTable* table : {&power.risePower, &power.fallPower})
            if (table->templateName == powerTemplate.name)
              powerSizes.insert({table->index1.size(), table->index2.size()});
    for (const TableSize& size : powerSizes) {
      std::string name = powerTemplate.name + "_" + std::to_string(size.first) +
                         (size.second > 0 ? "_" + std::to_string(size.second) : "");
      text.line(1, "power_lut_template (" + quoted(name, "power template name") + ") {");
      for (size_t axis = 0; axis < powerTemplate.variables.size(); ++axis)
        text.attribute(2, "variable_" + std::to_string(axis + 1), quoted(powerTemplate.variables[axis], "variable"));
      text.line(2, "index_1(\"" + placeholderIndex(size.first) + "\");");
      if (size.second > 0)
        text.line(2, "index_2(\"" + placeholderIndex(size.second) + "\");");
      text.line(1, "}");
    }
  }

  // One template per table size, in size order
  std::set<TableSize> sizes;
  for (const Cell& cell : library.cells)
    for (const Pin& pin : cell.pins)
      for (const TimingGroup& timing : pin.timings)
        for (const auto& entry : namedTables(timing))
          sizes.insert({entry.second->index1.size(), entry.second->index2.size()});
  for (const TableSize& size : sizes) {
    text.line(1, "lu_table_template (\"" + templateName(size) + "\") {");
    text.attribute(2, "variable_1", "\"input_net_transition\"");
    text.attribute(2, "variable_2", "\"total_output_net_capacitance\"");
    text.line(2, "index_1(\"" + placeholderIndex(size.first) + "\");");
    text.line(2, "index_2(\"" + placeholderIndex(size.second) + "\");");
    text.line(1, "}");
  }

  // Driver waveforms, under the kit's template name
  if (!library.driverWaveforms.empty()) {
    text.line(1, "lu_table_template (\"" + std::string(driverWaveformTemplate) + "\") {");
    text.attribute(2, "variable_1", "\"input_net_transition\"");
    text.attribute(2, "variable_2", "\"normalized_voltage\"");
    text.line(2, "index_1(\"" + placeholderIndex(2) + "\");");
    text.line(2, "index_2(\"" + placeholderIndex(2) + "\");");
    text.line(1, "}");
  }
  for (const DriverWaveformGroup& group : library.driverWaveforms)
    writeDriverWaveform(text, group, units);

  for (const auto& [name, voltage] : library.voltageMap)
    text.line(1, "voltage_map(" + quoted(name, "voltage_map name") + ", " + formatValue(voltage) + ");");

  // Simple attributes in the kit's alphabetical order
  const Thresholds& thresholds = library.thresholds;
  text.number(1, "input_threshold_pct_fall", thresholds.inputFall);
  text.number(1, "input_threshold_pct_rise", thresholds.inputRise);
  text.number(1, "nom_process", library.process);
  text.number(1, "nom_temperature", library.temperature);
  text.number(1, "nom_voltage", library.voltage);
  text.number(1, "output_threshold_pct_fall", thresholds.outputFall);
  text.number(1, "output_threshold_pct_rise", thresholds.outputRise);
  text.number(1, "slew_derate_from_library", library.slewDerate);
  text.number(1, "slew_lower_threshold_pct_fall", thresholds.slewLowerFall);
  text.number(1, "slew_lower_threshold_pct_rise", thresholds.slewLowerRise);
  text.number(1, "slew_upper_threshold_pct_fall", thresholds.slewUpperFall);
  text.number(1, "slew_upper_threshold_pct_rise", thresholds.slewUpperRise);
}

void writeInputPin(Text& text, const Cell& cell, const Pin& pin, const Units& units) {
  double maxSlew = 0;
  for (const Pin& output : cell.pins)
    for (const TimingGroup& timing : output.timings)
      if (timing.relatedPin == pin.name)
        for (const auto& entry : namedTables(timing))
          maxSlew = std::max(maxSlew, entry.second->index1.back());

  text.line(2, "pin (" + quoted(pin.name, "pin name") + ") {");
  text.attribute(3, "direction", "\"input\"");
  text.number(3, "capacitance", (pin.riseCapacitance + pin.fallCapacitance) / 2 / units.capacitanceScale);
  text.number(3, "rise_capacitance", pin.riseCapacitance / units.capacitanceScale);
  text.number(3, "fall_capacitance", pin.fallCapacitance / units.capacitanceScale);
  for (const InternalPower& power : pin.internalPowers)
    writeInternalPower(text, 3, power, units);
  text.number(3, "max_transition", maxSlew / units.timeScale);
  text.attribute(3, "related_power_pin", quoted(pin.relatedPowerPin, "related_power_pin"));
  text.attribute(3, "related_ground_pin", quoted(pin.relatedGroundPin, "related_ground_pin"));
  text.line(2, "}");
}

void writeOutputPin(Text& text, const Pin& pin, const Units& units) {
  double maxSlew = 0;
  for (const TimingGroup& timing : pin.timings)
    for (const Table* table : {&timing.riseTransition, &timing.fallTransition})
      for (double value : table->values)
        maxSlew = std::max(maxSlew, value);

  text.line(2, "pin (" + quoted(pin.name, "pin name") + ") {");
  text.attribute(3, "direction", "\"output\"");
  text.attribute(3, "function", quoted(pin.function, "function"));
  for (const InternalPower& power : pin.internalPowers)
    writeInternalPower(text, 3, power, units);
  text.number(3, "max_capacitance", pin.maxCapacitance / units.capacitanceScale);
  text.number(3, "max_transition", maxSlew / units.timeScale);
  text.attribute(3, "related_power_pin", quoted(pin.relatedPowerPin, "related_power_pin"));
  text.attribute(3, "related_ground_pin", quoted(pin.relatedGroundPin, "related_ground_pin"));
  for (const TimingGroup& timing : pin.timings) {
    text.line(3, "timing () {");
    text.attribute(4, "related_pin", quoted(timing.relatedPin, "related_pin"));
    text.attribute(4, "timing_sense", quoted(timing.timingSense, "timing_sense"));
    text.attribute(4, "timing_type", quoted(timing.timingType, "timing_type"));
    if (!timing.when.empty())
      text.attribute(4, "when", quoted(timing.when, "when"));
    for (const auto& [name, table] : namedTables(timing))
      writeTable(text, 4, name, *table, units);
    text.line(3, "}");
  }
  text.line(2, "}");
}

void writeCell(Text& text, const Cell& cell, const Units& units) {
  text.line(0, "");
  text.line(1, "cell (" + quoted(cell.name, "cell name") + ") {");

  // Leakage first, as in the kit, and their mean after the footprint
  double leakageSum = 0;
  for (const LeakagePower& leakage : cell.leakagePowers) {
    text.line(2, "leakage_power () {");
    text.number(3, "value", leakage.value / units.leakagePowerScale);
    text.attribute(3, "when", quoted(leakage.when, "when"));
    text.line(2, "}");
    leakageSum += leakage.value;
  }
  text.number(2, "area", cell.area);
  if (!cell.footprint.empty())
    text.attribute(2, "cell_footprint", quoted(cell.footprint, "cell_footprint"));
  if (!cell.leakagePowers.empty())
    text.number(2, "cell_leakage_power", leakageSum / double(cell.leakagePowers.size()) / units.leakagePowerScale);
  if (!cell.driverWaveformFall.empty())
    text.attribute(2, "driver_waveform_fall", quoted(cell.driverWaveformFall, "driver_waveform_fall"));
  if (!cell.driverWaveformRise.empty())
    text.attribute(2, "driver_waveform_rise", quoted(cell.driverWaveformRise, "driver_waveform_rise"));
  for (const PowerPin& powerPin : cell.powerPins) {
    text.line(2, "pg_pin (" + quoted(powerPin.name, "pg_pin name") + ") {");
    text.attribute(3, "pg_type", quoted(powerPin.pgType, "pg_type"));
    text.attribute(3, "voltage_name", quoted(powerPin.voltageName, "voltage_name"));
    if (!powerPin.relatedBiasPin.empty())
      text.attribute(3, "related_bias_pin", quoted(powerPin.relatedBiasPin, "related_bias_pin"));
    if (!powerPin.physicalConnection.empty())
      text.attribute(3, "physical_connection", quoted(powerPin.physicalConnection, "physical_connection"));
    text.line(2, "}");
  }
  for (const Pin& pin : cell.pins)
    if (pin.direction == "input")
      writeInputPin(text, cell, pin, units);
  for (const Pin& pin : cell.pins)
    if (pin.direction == "output")
      writeOutputPin(text, pin, units);
  text.line(1, "}");
}

}  // namespace

std::string LibertyWriter::write(const Library& library) {
  checkLibrary(library);

  Text text;
  text.line(0, "library (" + quoted(library.name, "library name") + ") {");
  writeHeader(text, library);
  for (const Cell& cell : library.cells)
    writeCell(text, cell, library.units);
  text.line(0, "}");
  return text.str();
}

void LibertyWriter::writeFile(const Library& library, const std::filesystem::path& path) {
  writeTextFile(path, write(library));
}

}  // namespace tavlo::liberty
