// ----------------------------------------------------------------------------
// KitCell.cpp
// One cell of a kit library, in SI units
// ----------------------------------------------------------------------------
#include "kit/KitCell.h"

namespace tavlo::kit {

namespace {

bool endsWith(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() &&
         text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool isTimingTable(const std::string& type) {
  return type == "cell_rise" || type == "cell_fall" || type == "rise_transition" ||
         type == "fall_transition" || endsWith(type, "_constraint");
}

// SI value of one unit of a template variable
double variableScale(const std::string& variable, const LibertyHeader& header, const LibertyGroup& group) {
  if (variable == "input_net_transition" || variable == "related_pin_transition" ||
      variable == "constrained_pin_transition" || variable == "input_transition_time")
    return header.units().timeScale;
  if (variable == "total_output_net_capacitance" || variable == "related_out_total_output_net_capacitance")
    return header.units().capacitanceScale;
  throw group.error("unknown table variable " + variable + " in " + group.description());
}

std::string optionalValue(const LibertyGroup& group, const std::string& name) {
  return group.findValue(name).value_or(std::string());
}

std::optional<double> optionalCapacitance(const LibertyGroup& group, const std::string& name,
                                          const LibertyHeader& header) {
  auto value = group.findNumber(name);
  if (!value)
    return std::nullopt;
  return *value * header.units().capacitanceScale;
}

const LibertyGroup& onlyNamed(const LibertyGroup& group) {
  if (group.names().size() != 1)
    throw group.error(group.type() + " needs exactly one name, found " +
                      std::to_string(group.names().size()));
  return group;
}

std::vector<double> readIndex(const LibertyGroup& group, int axis, const TableTemplate& tableTemplate,
                              const LibertyHeader& header) {
  const std::string indexName = "index_" + std::to_string(axis);
  std::vector<double> index = group.findAttribute(indexName) ? group.requireNumberList(indexName)
                                                             : tableTemplate.indices[axis - 1];
  if (index.empty())
    throw group.error("no " + indexName + " in " + group.description() + " nor in its template");
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1]))
      throw group.error(indexName + " of " + group.description() + " is not increasing");
  double scale = variableScale(tableTemplate.variables[axis - 1], header, group);
  for (auto& value : index)
    value *= scale;
  return index;
}

KitTiming readTiming(const LibertyGroup& group, const LibertyHeader& header) {
  KitTiming timing;
  timing.relatedPin = group.requireValue("related_pin");
  timing.relatedOutputPin = optionalValue(group, "related_output_pin");
  timing.timingSense = optionalValue(group, "timing_sense");
  timing.timingType = group.requireValue("timing_type");
  timing.when = optionalValue(group, "when");
  for (const auto& tableGroup : group.groups()) {
    if (!isTimingTable(tableGroup.type()))
      continue;
    if (timing.findTable(tableGroup.type()))
      throw tableGroup.error(tableGroup.type() + " is given twice in one timing group");
    timing.tables.push_back(KitCell::readTable(tableGroup, header));
  }
  return timing;
}

KitPin readPin(const LibertyGroup& group, const LibertyHeader& header) {
  KitPin pin;
  pin.name = onlyNamed(group).name();
  pin.direction = group.requireValue("direction");
  pin.function = optionalValue(group, "function");
  pin.capacitance = optionalCapacitance(group, "capacitance", header);
  pin.riseCapacitance = optionalCapacitance(group, "rise_capacitance", header);
  pin.fallCapacitance = optionalCapacitance(group, "fall_capacitance", header);
  pin.maxCapacitance = optionalCapacitance(group, "max_capacitance", header);
  pin.relatedPowerPin = optionalValue(group, "related_power_pin");
  pin.relatedGroundPin = optionalValue(group, "related_ground_pin");
  for (const auto* timingGroup : group.findGroups("timing"))
    pin.timings.push_back(readTiming(*timingGroup, header));
  return pin;
}

KitPowerPin readPowerPin(const LibertyGroup& group) {
  KitPowerPin pin;
  pin.name = onlyNamed(group).name();
  pin.pgType = group.requireValue("pg_type");
  pin.voltageName = group.requireValue("voltage_name");
  pin.relatedBiasPin = optionalValue(group, "related_bias_pin");
  pin.physicalConnection = optionalValue(group, "physical_connection");
  return pin;
}

}  // namespace

const KitTable* KitTiming::findTable(const std::string& kind) const {
  for (const auto& table : tables)
    if (table.kind == kind)
      return &table;
  return nullptr;
}

KitCell KitCell::readCell(const LibertyGroup& library, const std::string& cellName,
                          const LibertyHeader& header) {
  if (library.type() != "library")
    throw library.error("expected a library group, found " + library.description());
  const LibertyGroup* cellGroup = library.findGroup("cell", cellName);
  if (!cellGroup)
    throw LibertyError(library.sourceName(), 0, "cell " + cellName + " is not in library " + library.name());

  KitCell cell;
  cell.name_ = cellName;
  cell.area_ = cellGroup->requireNumber("area");
  cell.footprint_ = optionalValue(*cellGroup, "cell_footprint");

  // Driver waveforms, each one of the header's
  cell.driverWaveformRise_ = optionalValue(*cellGroup, "driver_waveform_rise");
  cell.driverWaveformFall_ = optionalValue(*cellGroup, "driver_waveform_fall");
  for (const char* attribute : {"driver_waveform_rise", "driver_waveform_fall"}) {
    const LibertyAttribute* named = cellGroup->findAttribute(attribute);
    if (!named)
      continue;
    bool known = false;
    for (const auto& waveform : header.driverWaveforms())
      known = known || waveform.name == named->values.front();
    if (!known)
      throw cellGroup->error(named->line, std::string(attribute) + " of cell " + cellName + " names \"" +
                                              named->values.front() +
                                              "\", which is not a driver waveform of the library");
  }

  for (const auto& group : cellGroup->groups()) {
    const std::string& type = group.type();
    if (type == "pg_pin") {
      cell.powerPins_.push_back(readPowerPin(group));
    } else if (type == "pin") {
      cell.pins_.push_back(readPin(group, header));
    } else if (type == "bus" || type == "bundle") {
      throw group.error(type + " groups are not read: " + group.description() + " in cell " + cellName);
    } else if (type == "latch") {
      if (cell.latch_)
        throw group.error("cell " + cellName + " has more than one latch group");
      cell.latch_ = KitLatch{group.names(), group.requireValue("enable"), group.requireValue("data_in")};
    }
  }

  // Pin names are unique
  for (std::size_t i = 0; i < cell.pins_.size(); ++i)
    for (std::size_t j = i + 1; j < cell.pins_.size(); ++j)
      if (cell.pins_[i].name == cell.pins_[j].name)
        throw cellGroup->error("pin " + cell.pins_[i].name + " is given twice in cell " + cellName);
  return cell;
}

const KitPin* KitCell::findPin(const std::string& pinName) const {
  for (const auto& pin : pins_)
    if (pin.name == pinName)
      return &pin;
  return nullptr;
}

const KitPin& KitCell::requirePin(const std::string& pinName) const {
  const KitPin* pin = findPin(pinName);
  if (!pin)
    throw Error("cell " + name_ + " has no pin " + pinName);
  return *pin;
}

KitTable KitCell::readTable(const LibertyGroup& tableGroup, const LibertyHeader& header) {
  KitTable table;
  table.kind = tableGroup.type();
  table.templateName = onlyNamed(tableGroup).name();
  const double timeScale = header.units().timeScale;

  // A scalar table holds one value and no index
  if (table.templateName == "scalar") {
    for (const auto& attribute : tableGroup.attributes())
      if (attribute.name.compare(0, 6, "index_") == 0)
        throw tableGroup.error(attribute.line, "scalar table with an index in " + tableGroup.description());
    table.values = tableGroup.requireNumberList("values");
    if (table.values.size() != 1)
      throw tableGroup.error("scalar table with " + std::to_string(table.values.size()) + " values");
    table.values[0] *= timeScale;
    return table;
  }

  // Template
  const TableTemplate* tableTemplate = nullptr;
  for (const auto& candidate : header.tableTemplates())
    if (candidate.name == table.templateName)
      tableTemplate = &candidate;
  if (!tableTemplate)
    throw tableGroup.error("no template " + table.templateName + " in the library for " +
                           tableGroup.description());
  const std::size_t dimensions = tableTemplate->variables.size();
  if (dimensions < 1 || dimensions > 2)
    throw tableGroup.error("template " + table.templateName + " has " + std::to_string(dimensions) +
                           " variables; only one or two are read");
  table.variables = tableTemplate->variables;

  // Indices, from the table or else from the template
  for (const auto& attribute : tableGroup.attributes()) {
    if (attribute.name.compare(0, 6, "index_") != 0)
      continue;
    if (attribute.name != "index_1" && !(attribute.name == "index_2" && dimensions == 2))
      throw tableGroup.error(attribute.line, attribute.name + " does not fit template " + table.templateName);
  }
  table.index1 = readIndex(tableGroup, 1, *tableTemplate, header);
  if (dimensions == 2)
    table.index2 = readIndex(tableGroup, 2, *tableTemplate, header);

  // Values, row by row where rows are given
  const LibertyAttribute* valuesAttribute = tableGroup.findAttribute("values");
  table.values = tableGroup.requireNumberList("values");
  const std::size_t expected = table.index1.size() * (dimensions == 2 ? table.index2.size() : 1);
  if (table.values.size() != expected)
    throw tableGroup.error(valuesAttribute->line, "values of " + tableGroup.description() + " holds " +
                                                      std::to_string(table.values.size()) +
                                                      " numbers where " + std::to_string(expected) +
                                                      " are expected");
  if (dimensions == 2 && valuesAttribute->values.size() > 1) {
    if (valuesAttribute->values.size() != table.index1.size())
      throw tableGroup.error(valuesAttribute->line, "values of " + tableGroup.description() + " holds " +
                                                        std::to_string(valuesAttribute->values.size()) +
                                                        " rows where index_1 has " +
                                                        std::to_string(table.index1.size()));
    for (const auto& row : valuesAttribute->values) {
      LibertyAttribute rowAttribute{"values", {row}, true, valuesAttribute->line};
      if (tableGroup.numberList(rowAttribute).size() != table.index2.size())
        throw tableGroup.error(valuesAttribute->line, "a row of values in " + tableGroup.description() +
                                                          " does not match index_2");
    }
  }
  for (auto& value : table.values)
    value *= timeScale;
  return table;
}

}  // namespace tavlo::kit
