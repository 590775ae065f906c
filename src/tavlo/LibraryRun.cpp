// ----------------------------------------------------------------------------
// LibraryRun.cpp
// One library of a run, from kit to Liberty
// ----------------------------------------------------------------------------
#include "tavlo/LibraryRun.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LefReader.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "liberty/LibertyWriter.h"
#include "liberty/LibraryModel.h"
#include "measure/ArcFinder.h"
#include "measure/LogicFunction.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace {

constexpr int kMostAddedPerAxis = 6;

const char* kDelayVariable = "input_net_transition";
const char* kLoadVariable = "total_output_net_capacitance";

// One kit table as a model with slew on axis 1 and load on axis 2
measure::TableModel kitModel(const kit::KitTable& table, const std::string& cell) {
  if (table.variables.size() != 2 || table.index2.empty())
    throw Error(cell + ": kit table " + table.kind + " is not a two-axis table");
  bool slewFirst = table.variables[0] == kDelayVariable && table.variables[1] == kLoadVariable;
  bool loadFirst = table.variables[0] == kLoadVariable && table.variables[1] == kDelayVariable;
  if (!slewFirst && !loadFirst)
    throw Error(cell + ": kit table " + table.kind + " has variables " + table.variables[0] + ", " + table.variables[1]);
  if (slewFirst)
    return {measure::TableAxis(kDelayVariable, table.index1), measure::TableAxis(kLoadVariable, table.index2),
            table.values};
  std::vector<double> turned;
  for (size_t slew = 0; slew < table.index2.size(); ++slew)
    for (size_t load = 0; load < table.index1.size(); ++load)
      turned.push_back(table.values[load * table.index2.size() + slew]);
  return {measure::TableAxis(kDelayVariable, table.index2), measure::TableAxis(kLoadVariable, table.index1), turned};
}

// The kit's timing group of an arc: its related pin, and its sense where the pin has both
measure::KitArc kitArc(const kit::KitPin& output, const measure::ArcSpec& arc, const std::string& cell) {
  const kit::KitTiming* chosen = nullptr;
  for (const auto& timing : output.timings) {
    if (timing.relatedPin != arc.relatedPin || timing.timingType != "combinational")
      continue;
    if (!chosen || (timing.timingSense == arc.timingSense && chosen->timingSense != arc.timingSense))
      chosen = &timing;
  }
  if (!chosen)
    throw Error(cell + ": the kit has no timing group from " + arc.relatedPin + " to " + output.name);

  static const std::array<const char*, measure::kTableCount> kinds = {"cell_rise", "cell_fall", "rise_transition",
                                                                     "fall_transition"};
  std::vector<measure::TableModel> models;
  for (const char* kind : kinds) {
    const kit::KitTable* table = chosen->findTable(kind);
    if (!table)
      throw Error(cell + ": the kit's " + arc.relatedPin + " to " + output.name + " group has no " + kind);
    models.push_back(kitModel(*table, cell));
  }
  return {models[0].axis1().values(), models[0].axis2().values(), {models[0], models[1], models[2], models[3]}};
}

bool isPowerType(const std::string& pgType) {
  return pgType == "primary_power" || pgType == "backup_power" || pgType == "nwell";
}

liberty::Table writtenTable(const measure::ArcResult& arc, size_t table) {
  return {arc.slews, arc.loads, arc.tables[table]};
}

}  // namespace

LibraryRun::LibraryRun(std::filesystem::path root, std::string runName, LibraryRequest request,
                       run::SpiceRunner& runner)
    : root_(std::move(root)), runName_(std::move(runName)), request_(std::move(request)), runner_(runner) {}

LibraryOutcome LibraryRun::execute() {
  LibraryOutcome outcome;
  outcome.library = request_.label;
  auto location = kit::KitLocation::find(request_.name);
  auto limits = ArcLimits::read(root_ / request_.limits);
  measure::ErrorBound bound{limits.percent, limits.picoseconds * 1e-12};
  std::filesystem::path runFolder = root_ / "build" / runName_;

  // Kit header and cells
  auto kitLibrary = kit::LibertyReader::readFile(location.libertyFile(kit::KitLocation::kReferenceCorner));
  auto header = kit::LibertyHeader::read(*kitLibrary);
  const auto& kitThresholds = header.thresholds();
  auto thresholds = deck::kitThresholds(header);

  // Netlists cut from the kit, or given files included as they are
  netlist::SpiceLibrary spice(location.netlistFile(), location.netlistForm());
  netlist::NetlistPreparer preparer(spice, runFolder / "netlists");
  std::map<std::string, netlist::SpiceLibrary> given;
  auto cellNetlist = [&](const std::string& name) -> std::pair<std::vector<std::string>, std::filesystem::path> {
    if (request_.netlists.empty())
      return {spice.subcircuit(name).ports, run::SpiceRunner::includePath(preparer.prepare(name), runFolder / "work")};
    std::filesystem::path file = root_ / request_.netlists / (name + ".spice");
    auto found = given.find(name);
    if (found == given.end())
      found = given.emplace(name, netlist::SpiceLibrary(file)).first;
    return {found->second.subcircuit(name).ports, run::SpiceRunner::includePath(file, runFolder / "work")};
  };

  std::vector<kit::KitCell> kitCells;
  std::vector<measure::CellSetup> setups;
  for (const auto& shortName : request_.cells) {
    std::string name = location.cellName(shortName);
    kitCells.push_back(kit::KitCell::readCell(*kitLibrary, name, header));
    const auto& kitCell = kitCells.back();

    measure::CellSetup setup;
    setup.name = name;
    std::tie(setup.ports, setup.netlist) = cellNetlist(name);
    std::vector<const kit::KitPin*> outputs;
    for (const auto& pin : kitCell.pins()) {
      if (pin.direction == "input")
        setup.inputs.push_back(pin.name);
      else if (pin.direction == "output")
        outputs.push_back(&pin);
      else
        throw Error(name + ": pin " + pin.name + " has direction " + pin.direction);
    }
    if (outputs.size() != 1 || outputs[0]->function.empty())
      throw Error(name + ": only cells with one output and a function are characterised in this release");
    setup.output = outputs[0]->name;
    setup.function = outputs[0]->function;
    setup.arcs = measure::findArcs(measure::LogicFunction(setup.function), setup.inputs, setup.output);
    for (const auto& arc : setup.arcs)
      setup.kitArcs.push_back(kitArc(*outputs[0], arc, name));
    setups.push_back(std::move(setup));
  }

  // Corners grouped by process and temperature
  std::vector<measure::Corner> corners;
  for (const auto& name : request_.corners)
    corners.push_back(measure::Corner::parse(name));
  std::map<std::pair<std::string, double>, std::vector<size_t>> conditions;
  for (size_t index = 0; index < corners.size(); ++index)
    conditions[{corners[index].process, corners[index].temperature}].push_back(index);

  std::vector<std::vector<measure::CellResult>> results(setups.size(),
                                                        std::vector<measure::CellResult>(corners.size()));
  std::string inverter = location.cellName("inv_1");
  auto [inverterPorts, inverterNetlist] = cellNetlist(inverter);
  auto inverterCell = kit::KitCell::readCell(*kitLibrary, inverter, header);
  double pilotInputSlew = kitArc(inverterCell.requirePin("Y"),
                                 measure::findArcs(measure::LogicFunction(inverterCell.requirePin("Y").function),
                                                   {"A"}, "Y").at(0),
                                 inverter).slews.front();

  for (const auto& [condition, members] : conditions) {
    deck::CircuitSetting circuit{location.modelLibrary(), condition.first, {}, condition.second};
    std::string conditionName = corners[members[0]].name.substr(0, corners[members[0]].name.rfind('_'));

    // Slew scale of each supply against the kit's nominal supply
    double reference = header.nominalVoltage() * header.units().voltageScale;
    std::vector<double> voltages{reference};
    for (size_t index : members)
      if (corners[index].voltage != reference)
        voltages.push_back(corners[index].voltage);
    deck::CircuitSetting pilotCircuit = circuit;
    pilotCircuit.netlist = inverterNetlist;
    measure::SlewPilot pilot(runner_, root_ / "templates", pilotCircuit, thresholds);
    auto slews = pilot.measure("pilot_" + request_.label + "_" + conditionName, inverter, inverterPorts, voltages, pilotInputSlew);
    auto scales = measure::SlewPilot::scales(slews, reference);
    for (const auto& [voltage, measured] : slews)
      outcome.pilotSlews[conditionName + " " + formatNumber(voltage) + " V"] = measured;

    std::vector<measure::CornerSetting> settings;
    for (size_t index : members) {
      settings.push_back({corners[index], scales.at(corners[index].voltage)});
      outcome.slewScales[corners[index].name] = settings.back().slewScale;
    }

    // Tables of every cell at these corners
    measure::Characteriser characteriser(runner_, root_ / "templates", circuit, thresholds, bound, kMostAddedPerAxis,
                                         request_.label);
    auto found = characteriser.characterise(setups, settings);
    for (size_t cell = 0; cell < setups.size(); ++cell)
      for (size_t member = 0; member < members.size(); ++member)
        results[cell][members[member]] = found[cell][member];
    const auto& counts = characteriser.counts();
    outcome.counts.decks += counts.decks;
    outcome.counts.cachedDecks += counts.cachedDecks;
    outcome.counts.points += counts.points;
    outcome.counts.retriedPoints += counts.retriedPoints;
    outcome.counts.failedPoints += counts.failedPoints;
    outcome.counts.rounds += counts.rounds;
  }

  // One Liberty file per corner
  for (size_t index = 0; index < corners.size(); ++index) {
    const auto& corner = corners[index];
    liberty::Library library;
    library.name = request_.name + "__" + corner.name;
    library.corner = corner.name;
    library.voltage = corner.voltage;
    library.temperature = corner.temperature;
    library.process = 1.0;
    const auto& units = header.units();
    library.units = {units.time,       units.timeScale,         units.voltage,
                     units.current,    units.leakagePower,      units.leakagePowerScale,
                     units.pullingResistance, units.capacitiveLoadValue, units.capacitiveLoadName,
                     units.capacitanceScale};
    library.thresholds = {kitThresholds.inputRise,     kitThresholds.inputFall,     kitThresholds.outputRise,
                          kitThresholds.outputFall,    kitThresholds.slewLowerRise, kitThresholds.slewLowerFall,
                          kitThresholds.slewUpperRise, kitThresholds.slewUpperFall};
    library.slewDerate = header.slewDerate();
    library.comments.push_back("Written by tavlo from its own ngspice runs of the kit's transistor netlists.");
    library.comments.push_back("Units, thresholds, slew derate and starting grids follow the kit's " +
                               std::string(kit::KitLocation::kReferenceCorner) + " header; no table value is taken from it.");
    library.comments.push_back("Device models: combined model library, section " + corner.process + ", " +
                               formatNumber(corner.temperature) + " C, " + formatNumber(corner.voltage) + " V.");
    if (!request_.netlists.empty())
      library.comments.push_back("Netlists: " + request_.netlists.string() + "/CELL.spice, included as they are.");
    if (corner.extrapolated())
      library.comments.push_back("The device models are extrapolated at this temperature, outside -40 to 125 C.");

    CornerOutcome written;
    written.corner = corner.name;
    std::set<std::string> voltageNames;
    for (size_t cell = 0; cell < setups.size(); ++cell) {
      const auto& setup = setups[cell];
      const auto& kitCell = kitCells[cell];
      const auto& result = results[cell][index];
      for (size_t arc = 0; arc < setup.arcs.size(); ++arc)
        outcome.arcs.push_back({setup.name, setup.arcs[arc].relatedPin + " to " + setup.output +
                                                (setup.arcs[arc].when.empty() ? "" : " when " + setup.arcs[arc].when),
                                corner.name, result.arcs[arc]});
      for (const auto& [pin, capacitance] : result.capacitances)
        outcome.capacitances[corner.name][setup.name + "." + pin] = capacitance;
      if (!result.complete()) {
        written.cellsLeftOut.push_back({setup.name, result.failure()});
        continue;
      }

      liberty::Cell model;
      model.name = setup.name;
      model.area = kit::LefReader::readMacroSize(location.lefFile(), setup.name).area();
      model.footprint = kitCell.footprint();
      for (const auto& powerPin : kitCell.powerPins()) {
        model.powerPins.push_back({powerPin.name, powerPin.pgType, powerPin.voltageName, powerPin.relatedBiasPin,
                                   powerPin.physicalConnection});
        if (voltageNames.insert(powerPin.voltageName).second)
          library.voltageMap.push_back({powerPin.voltageName, isPowerType(powerPin.pgType) ? corner.voltage : 0.0});
      }
      for (const auto& pin : setup.inputs) {
        const auto& kitPin = kitCell.requirePin(pin);
        liberty::Pin input;
        input.name = pin;
        input.direction = "input";
        input.riseCapacitance = result.capacitances.at(pin).rise;
        input.fallCapacitance = result.capacitances.at(pin).fall;
        input.relatedPowerPin = kitPin.relatedPowerPin;
        input.relatedGroundPin = kitPin.relatedGroundPin;
        model.pins.push_back(input);
      }
      const auto& kitOutput = kitCell.requirePin(setup.output);
      liberty::Pin output;
      output.name = setup.output;
      output.direction = "output";
      output.function = setup.function;
      output.relatedPowerPin = kitOutput.relatedPowerPin;
      output.relatedGroundPin = kitOutput.relatedGroundPin;
      for (size_t arc = 0; arc < setup.arcs.size(); ++arc) {
        const auto& spec = setup.arcs[arc];
        const auto& tables = result.arcs[arc];
        liberty::TimingGroup timing;
        timing.relatedPin = spec.relatedPin;
        timing.timingSense = spec.timingSense;
        timing.when = spec.when;
        timing.cellRise = writtenTable(tables, 0);
        timing.cellFall = writtenTable(tables, 1);
        timing.riseTransition = writtenTable(tables, 2);
        timing.fallTransition = writtenTable(tables, 3);
        output.maxCapacitance = std::max(output.maxCapacitance, tables.loads.back());
        output.timings.push_back(timing);
      }
      model.pins.push_back(output);
      library.cells.push_back(model);
      written.cellsWritten.push_back(setup.name);
    }

    written.libertyFile = request_.libertyFile(runFolder, corner.name);
    if (library.cells.empty()) {
      std::filesystem::remove(written.libertyFile);
      written.libertyFile.clear();
    } else {
      liberty::LibertyWriter::writeFile(library, written.libertyFile);
    }
    outcome.corners.push_back(written);
  }
  return outcome;
}

}  // namespace tavlo
