// ----------------------------------------------------------------------------
// LibertyHeader.cpp
// Units, thresholds, conditions and templates of a library
// ----------------------------------------------------------------------------
#include "kit/LibertyHeader.h"

#include <cctype>
#include <charconv>
#include <cmath>

namespace tavlo::kit {

namespace {

bool equalNoCase(const std::string& left, const std::string& right) {
  if (left.size() != right.size())
    return false;
  for (std::size_t i = 0; i < left.size(); ++i) {
    int leftCharacter = std::tolower(static_cast<unsigned char>(left[i]));
    if (leftCharacter != std::tolower(static_cast<unsigned char>(right[i])))
      return false;
  }
  return true;
}

double unitAttribute(const LibertyGroup& library, const std::string& name, const std::string& baseSymbol,
                     std::string& text) {
  text = library.requireValue(name);
  try {
    return LibertyHeader::parseUnit(text, baseSymbol);
  } catch (const Error& error) {
    throw library.error(library.findAttribute(name)->line, name + ": " + error.what());
  }
}

double percent(const LibertyGroup& library, const std::string& name) {
  double value = library.requireNumber(name);
  if (!(value > 0 && value < 100))
    throw library.error(library.findAttribute(name)->line, name + " is not between 0 and 100 percent");
  return value;
}

LibertyUnits readUnits(const LibertyGroup& library) {
  LibertyUnits units;
  units.timeScale = unitAttribute(library, "time_unit", "s", units.time);
  units.voltageScale = unitAttribute(library, "voltage_unit", "V", units.voltage);
  units.currentScale = unitAttribute(library, "current_unit", "A", units.current);
  units.leakagePowerScale = unitAttribute(library, "leakage_power_unit", "W", units.leakagePower);
  units.resistanceScale = unitAttribute(library, "pulling_resistance_unit", "ohm", units.pullingResistance);

  // capacitive_load_unit (1, pf)
  const LibertyAttribute* load = library.findAttribute("capacitive_load_unit");
  if (!load)
    throw library.error("missing capacitive_load_unit in " + library.description());
  if (!load->complex || load->values.size() != 2)
    throw library.error(load->line, "capacitive_load_unit needs a value and a unit name");
  units.capacitiveLoadValue = library.number(load->values[0], load->line);
  units.capacitiveLoadName = load->values[1];
  if (!(units.capacitiveLoadValue > 0))
    throw library.error(load->line, "capacitive_load_unit value is not positive");
  if (equalNoCase(units.capacitiveLoadName, "pf"))
    units.capacitanceScale = units.capacitiveLoadValue * 1e-12;
  else if (equalNoCase(units.capacitiveLoadName, "ff"))
    units.capacitanceScale = units.capacitiveLoadValue * 1e-15;
  else
    throw library.error(load->line,
                        "capacitive_load_unit name is neither pf nor ff: " + units.capacitiveLoadName);
  return units;
}

LibertyThresholds readThresholds(const LibertyGroup& library) {
  LibertyThresholds thresholds;
  thresholds.inputRise = percent(library, "input_threshold_pct_rise");
  thresholds.inputFall = percent(library, "input_threshold_pct_fall");
  thresholds.outputRise = percent(library, "output_threshold_pct_rise");
  thresholds.outputFall = percent(library, "output_threshold_pct_fall");
  thresholds.slewLowerRise = percent(library, "slew_lower_threshold_pct_rise");
  thresholds.slewLowerFall = percent(library, "slew_lower_threshold_pct_fall");
  thresholds.slewUpperRise = percent(library, "slew_upper_threshold_pct_rise");
  thresholds.slewUpperFall = percent(library, "slew_upper_threshold_pct_fall");
  if (thresholds.slewLowerRise >= thresholds.slewUpperRise ||
      thresholds.slewLowerFall >= thresholds.slewUpperFall)
    throw library.error("slew lower threshold is not below the upper one in " + library.description());
  return thresholds;
}

OperatingConditions readOperatingConditions(const LibertyGroup& group) {
  if (group.names().size() != 1)
    throw group.error("operating_conditions needs exactly one name");
  OperatingConditions conditions;
  conditions.name = group.name();
  conditions.process = group.requireNumber("process");
  conditions.voltage = group.requireNumber("voltage");
  conditions.temperature = group.requireNumber("temperature");
  conditions.treeType = group.requireValue("tree_type");
  return conditions;
}

TableTemplate readTemplate(const LibertyGroup& group) {
  if (group.names().size() != 1)
    throw group.error(group.type() + " needs exactly one name");
  TableTemplate tableTemplate;
  tableTemplate.kind = group.type();
  tableTemplate.name = group.name();

  // variable_1 .. variable_3, in order, each with its optional index
  for (int axis = 1; axis <= 3; ++axis) {
    auto variable = group.findValue("variable_" + std::to_string(axis));
    const std::string indexName = "index_" + std::to_string(axis);
    if (!variable) {
      if (group.findAttribute(indexName))
        throw group.error(group.findAttribute(indexName)->line, indexName + " without variable_" +
                                                                    std::to_string(axis) + " in " +
                                                                    group.description());
      for (int later = axis + 1; later <= 3; ++later)
        if (group.findAttribute("variable_" + std::to_string(later)))
          throw group.error("variable_" + std::to_string(later) + " without variable_" +
                            std::to_string(axis) + " in " + group.description());
      break;
    }
    tableTemplate.variables.push_back(*variable);
    if (group.findAttribute(indexName))
      tableTemplate.indices.push_back(group.requireNumberList(indexName));
    else
      tableTemplate.indices.emplace_back();
  }
  return tableTemplate;
}

// An index of the group itself, rising strictly
std::vector<double> waveformIndex(const LibertyGroup& group, const std::string& name) {
  const std::vector<double> index = group.requireNumberList(name);
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw group.error(group.findAttribute(name)->line,
                        name + " of " + group.description() + " does not rise strictly at point " +
                            std::to_string(i));
  return index;
}

DriverWaveformTable readDriverWaveform(const LibertyGroup& group, const std::vector<TableTemplate>& templates,
                                       double timeScale) {
  if (group.names().size() != 1)
    throw group.error(group.type() + " needs exactly one name, its template");
  for (const auto& attribute : group.attributes())
    if (attribute.name != "driver_waveform_name" && attribute.name != "index_1" &&
        attribute.name != "index_2" && attribute.name != "values")
      throw group.error(attribute.line,
                        "unexpected attribute " + attribute.name + " in " + group.description());
  if (!group.groups().empty())
    throw group.groups().front().error("unexpected group " + group.groups().front().description() + " in " +
                                       group.description());

  // Template
  DriverWaveformTable waveform;
  waveform.templateName = group.name();
  const TableTemplate* tableTemplate = nullptr;
  for (const auto& candidate : templates)
    if (candidate.name == waveform.templateName && candidate.kind == "lu_table_template")
      tableTemplate = &candidate;
  if (!tableTemplate)
    throw group.error("no lu_table_template " + waveform.templateName + " for " + group.description());
  if (tableTemplate->variables != std::vector<std::string>{"input_net_transition", "normalized_voltage"})
    throw group.error("template " + waveform.templateName +
                      " does not take input_net_transition and normalized_voltage");

  // Name and indices, which the group must give itself
  waveform.name = group.requireValue("driver_waveform_name");
  if (waveform.name.empty())
    throw group.error("empty driver_waveform_name in " + group.description());
  const std::string what = "driver waveform " + waveform.name;
  waveform.slews = waveformIndex(group, "index_1");
  if (!(waveform.slews.front() > 0))
    throw group.error(group.findAttribute("index_1")->line, what + " holds a slew that is not positive");
  waveform.levels = waveformIndex(group, "index_2");
  if (waveform.levels.front() != 0 || waveform.levels.back() != 1)
    throw group.error(group.findAttribute("index_2")->line, what + " levels do not run from 0 to 1");

  // One row per slew, one time per level, each row rising strictly
  const std::vector<double> values = group.requireNumberList("values");
  const LibertyAttribute* valuesAttribute = group.findAttribute("values");
  if (valuesAttribute->values.size() != waveform.slews.size())
    throw group.error(valuesAttribute->line, what + " holds " +
                                                 std::to_string(valuesAttribute->values.size()) +
                                                 " rows of values where index_1 has " +
                                                 std::to_string(waveform.slews.size()));
  const std::size_t columns = waveform.levels.size();
  for (std::size_t row = 0; row < valuesAttribute->values.size(); ++row) {
    LibertyAttribute rowAttribute{"values", {valuesAttribute->values[row]}, true, valuesAttribute->line};
    const std::vector<double> times = group.numberList(rowAttribute);
    if (times.size() != columns)
      throw group.error(valuesAttribute->line, what + " row " + std::to_string(row) + " holds " +
                                                   std::to_string(times.size()) +
                                                   " times where index_2 has " + std::to_string(columns));
    for (std::size_t column = 1; column < columns; ++column)
      if (!(times[column] > times[column - 1]))
        throw group.error(valuesAttribute->line, what + " row " + std::to_string(row) +
                                                     " does not rise strictly at point " +
                                                     std::to_string(column));
  }
  waveform.times = values;

  // SI units
  for (auto& slew : waveform.slews)
    slew *= timeScale;
  for (auto& time : waveform.times)
    time *= timeScale;
  return waveform;
}

}  // namespace

LibertyHeader LibertyHeader::read(const LibertyGroup& library) {
  if (library.type() != "library")
    throw library.error("expected a library group, found " + library.description());
  if (library.names().size() != 1)
    throw library.error("the library group needs exactly one name");

  LibertyHeader header;
  header.libraryName_ = library.name();
  header.sourceName_ = library.sourceName();
  header.units_ = readUnits(library);
  header.thresholds_ = readThresholds(library);
  header.slewDerate_ = library.requireNumber("slew_derate_from_library");
  if (!(header.slewDerate_ > 0))
    throw library.error(library.findAttribute("slew_derate_from_library")->line,
                        "slew_derate_from_library is not positive");
  header.delayModel_ = library.requireValue("delay_model");
  header.nominalProcess_ = library.requireNumber("nom_process");
  header.nominalVoltage_ = library.requireNumber("nom_voltage");
  header.nominalTemperature_ = library.requireNumber("nom_temperature");

  // Operating conditions
  for (const auto* group : library.findGroups("operating_conditions")) {
    auto conditions = readOperatingConditions(*group);
    for (const auto& earlier : header.operatingConditions_)
      if (earlier.name == conditions.name)
        throw group->error("operating_conditions " + conditions.name + " is given twice");
    header.operatingConditions_.push_back(std::move(conditions));
  }
  header.defaultOperatingConditions_ = library.requireValue("default_operating_conditions");
  bool known = false;
  for (const auto& conditions : header.operatingConditions_)
    known = known || conditions.name == header.defaultOperatingConditions_;
  if (!known)
    throw library.error(library.findAttribute("default_operating_conditions")->line,
                        "default_operating_conditions names no operating_conditions group: " +
                            header.defaultOperatingConditions_);

  // Table templates
  for (const auto& group : library.groups()) {
    if (group.type() != "lu_table_template" && group.type() != "power_lut_template")
      continue;
    auto tableTemplate = readTemplate(group);
    for (const auto& earlier : header.tableTemplates_)
      if (earlier.name == tableTemplate.name)
        throw group.error("template " + tableTemplate.name + " is given twice");
    header.tableTemplates_.push_back(std::move(tableTemplate));
  }

  // Voltage map
  for (const auto& attribute : library.attributes()) {
    if (attribute.name != "voltage_map")
      continue;
    if (!attribute.complex || attribute.values.size() != 2)
      throw library.error(attribute.line, "voltage_map needs a name and a voltage");
    header.voltageMap_.emplace_back(attribute.values[0], library.number(attribute.values[1], attribute.line));
  }

  // Driver waveforms
  for (const auto* group : library.findGroups("normalized_driver_waveform")) {
    auto waveform = readDriverWaveform(*group, header.tableTemplates_, header.units_.timeScale);
    for (const auto& earlier : header.driverWaveforms_)
      if (earlier.name == waveform.name)
        throw group->error("driver waveform " + waveform.name + " is given twice");
    header.driverWaveforms_.push_back(std::move(waveform));
  }
  return header;
}

const OperatingConditions& LibertyHeader::findOperatingConditions(const std::string& name) const {
  for (const auto& conditions : operatingConditions_)
    if (conditions.name == name)
      return conditions;
  throw LibertyError(sourceName_, 0, "no operating_conditions " + name + " in library " + libraryName_);
}

const TableTemplate& LibertyHeader::findTableTemplate(const std::string& name) const {
  for (const auto& tableTemplate : tableTemplates_)
    if (tableTemplate.name == name)
      return tableTemplate;
  throw LibertyError(sourceName_, 0, "no table template " + name + " in library " + libraryName_);
}

const DriverWaveformTable& LibertyHeader::findDriverWaveform(const std::string& name) const {
  for (const auto& waveform : driverWaveforms_)
    if (waveform.name == name)
      return waveform;
  throw LibertyError(sourceName_, 0, "no driver waveform " + name + " in library " + libraryName_);
}

double LibertyHeader::parseUnit(const std::string& text, const std::string& baseSymbol) {
  // Leading number
  double count = 0;
  auto [stop, code] = std::from_chars(text.data(), text.data() + text.size(), count);
  if (code != std::errc() || !(count > 0) || !std::isfinite(count))
    throw Error("unit \"" + text + "\" does not start with a positive number");
  std::string rest(stop, text.data() + text.size());

  // Prefix and base symbol
  if (rest.size() < baseSymbol.size() ||
      !equalNoCase(rest.substr(rest.size() - baseSymbol.size()), baseSymbol))
    throw Error("unit \"" + text + "\" is not in " + baseSymbol);
  std::string prefix = rest.substr(0, rest.size() - baseSymbol.size());
  double scale = 0;
  if (prefix.empty())
    scale = 1;
  else if (prefix == "f")
    scale = 1e-15;
  else if (prefix == "p")
    scale = 1e-12;
  else if (prefix == "n")
    scale = 1e-9;
  else if (prefix == "u")
    scale = 1e-6;
  else if (prefix == "m")
    scale = 1e-3;
  else if (prefix == "k" || prefix == "K")
    scale = 1e3;
  else
    throw Error("unit \"" + text + "\" has an unknown prefix \"" + prefix + "\"");
  return count * scale;
}

}  // namespace tavlo::kit
