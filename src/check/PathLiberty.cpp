// ----------------------------------------------------------------------------
// PathLiberty.cpp
// What the paths check reads from one Liberty file
// ----------------------------------------------------------------------------
#include "check/PathLiberty.h"

#include <set>

#include "common/Error.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"

namespace tavlo::check {

namespace {

const kit::KitPin& onlyOutput(const kit::KitCell& cell) {
  const kit::KitPin* output = nullptr;
  for (const auto& pin : cell.pins()) {
    if (pin.direction == "output") {
      if (output)
        throw Error(cell.name() + " has more than one output");
      output = &pin;
    } else if (pin.direction != "input") {
      throw Error(cell.name() + " pin " + pin.name + " has direction " + pin.direction);
    }
  }
  if (!output)
    throw Error(cell.name() + " has no output");
  return *output;
}

// Combinational groups of one arc, all of one unate sense
std::vector<const kit::KitTiming*> arcTimings(const kit::KitPin& output, const std::string& input) {
  std::vector<const kit::KitTiming*> timings;
  for (const auto& timing : output.timings)
    if (timing.relatedPin == input && timing.timingType == "combinational")
      timings.push_back(&timing);
  return timings;
}

}  // namespace

PathLiberty PathLiberty::read(const std::filesystem::path& file, const std::vector<std::string>& cells,
                              const std::string& inverter) {
  auto library = kit::LibertyReader::readFile(file);
  auto header = kit::LibertyHeader::read(*library);
  const std::string source = file.filename().string();
  PathLiberty result;

  // Header
  const auto& units = header.units();
  result.thresholds_ = deck::kitThresholds(header);
  result.voltage_ = header.nominalVoltage() * units.voltageScale;
  result.temperature_ = header.nominalTemperature();
  result.timeScale_ = units.timeScale;
  result.capacitanceScale_ = units.capacitanceScale;
  if (!(result.voltage_ > 0) || !(result.timeScale_ > 0) || !(result.capacitanceScale_ > 0))
    throw Error(source + ": nominal voltage, time unit or capacitance unit is not positive");

  // Pins and arc senses of every cell
  for (const auto& name : cells) {
    auto cell = kit::KitCell::readCell(*library, name, header);
    const auto& output = onlyOutput(cell);
    CellPins pins;
    pins.output = output.name;
    for (const auto& pin : cell.pins()) {
      if (pin.direction != "input")
        continue;
      pins.inputs.push_back(pin.name);
      std::set<std::string> senses;
      for (const auto* timing : arcTimings(output, pin.name))
        senses.insert(timing->timingSense);
      if (senses.size() == 1 && (*senses.begin() == "negative_unate" || *senses.begin() == "positive_unate"))
        pins.inverting[pin.name] = *senses.begin() == "negative_unate";
    }
    result.cells_[name] = pins;
  }

  // Input slew and output load from the inverter's own grid
  auto cell = kit::KitCell::readCell(*library, inverter, header);
  const auto& output = onlyOutput(cell);
  if (cell.pins().size() != 2)
    throw Error(source + ": " + inverter + " is not a one-input cell");
  const std::string& input = cell.pins()[0].name == output.name ? cell.pins()[1].name : cell.pins()[0].name;
  auto timings = arcTimings(output, input);
  if (timings.size() != 1)
    throw Error(source + ": " + inverter + " needs one combinational group from " + input + " to " + output.name);
  const kit::KitTable* table = timings[0]->findTable("cell_rise");
  if (!table)
    throw Error(source + ": " + inverter + " has no cell_rise table");
  if (table->variables.size() != 2 || table->variables[0] != "input_net_transition" ||
      table->variables[1] != "total_output_net_capacitance" || table->index1.empty() || table->index2.empty())
    throw Error(source + ": " + inverter + " cell_rise is not a table of input_net_transition by "
                "total_output_net_capacitance");
  size_t slewIndex = table->index1.size() / 2;
  size_t loadIndex = table->index2.size() / 2;
  result.inputSlew_ = table->index1[slewIndex];
  result.outputLoad_ = table->index2[loadIndex];
  result.pointChoice_ = inverter + " " + input + " to " + output.name + " cell_rise index_1[" +
                        std::to_string(slewIndex) + "] of " + std::to_string(table->index1.size()) + " and index_2[" +
                        std::to_string(loadIndex) + "] of " + std::to_string(table->index2.size());
  return result;
}

}  // namespace tavlo::check
