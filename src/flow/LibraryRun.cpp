// ----------------------------------------------------------------------------
// LibraryRun.cpp
// One library of a run, from kit to Liberty
// ----------------------------------------------------------------------------
#include "flow/LibraryRun.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <tuple>

#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "flow/KitArcTables.h"
#include "flow/RunModelLibrary.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LefReader.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "liberty/LibertyWriter.h"
#include "liberty/LibraryModel.h"
#include "measure/ArcFinder.h"
#include "measure/DriverCharacteriser.h"
#include "measure/DriverWaveformGroups.h"
#include "measure/LogicFunction.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace {

constexpr int kMostAddedPerAxis = 6;

const char* kLoadVariable = "total_output_net_capacitance";

// 0.172 gives 17.2%
std::string formatPercent(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f%%", 100 * fraction);
  return text;
}

bool isPowerType(const std::string& pgType) {
  return pgType == "primary_power" || pgType == "backup_power" || pgType == "nwell";
}

liberty::Table writtenTable(const measure::ArcResult& arc, size_t table) {
  return {arc.slews, arc.loads, arc.tables[table]};
}

const char* kPowerSlewVariable = "input_transition_time";

// The kit's power_lut_template of one or two variables, of which the header must hold exactly one
const kit::TableTemplate& kitPowerTemplate(const kit::LibertyHeader& header, size_t variables) {
  const kit::TableTemplate* found = nullptr;
  for (const auto& table : header.tableTemplates()) {
    if (table.kind != "power_lut_template" || table.variables.size() != variables ||
        table.variables[0] != kPowerSlewVariable || (variables == 2 && table.variables[1] != kLoadVariable))
      continue;
    if (found)
      throw Error("the kit's header has more than one power_lut_template of " + std::to_string(variables) +
                  " variables: " + found->name + " and " + table.name);
    found = &table;
  }
  if (!found)
    throw Error("the kit's header has no power_lut_template of " + std::to_string(variables) + " variables");
  return *found;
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
  const auto& inputPowerTemplate = kitPowerTemplate(header, 1);
  const auto& outputPowerTemplate = kitPowerTemplate(header, 2);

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
      setup.kitArcs.push_back(readKitArc(*outputs[0], arc, name));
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
  std::vector<std::vector<measure::CellLeakage>> leakages(setups.size(),
                                                          std::vector<measure::CellLeakage>(corners.size()));
  std::string inverter = location.cellName("inv_1");
  auto [inverterPorts, inverterNetlist] = cellNetlist(inverter);
  auto inverterCell = kit::KitCell::readCell(*kitLibrary, inverter, header);
  std::vector<double> inverterSlews = readKitArc(inverterCell.requirePin("Y"),
                                             measure::findArcs(measure::LogicFunction(inverterCell.requirePin("Y").function),
                                                               {"A"}, "Y").at(0),
                                             inverter).slews;
  double pilotInputSlew = inverterSlews.front();

  for (const auto& [condition, members] : conditions) {
    deck::CircuitSetting circuit{runModelInclude(root_, runName_, runFolder / "work"), condition.first, {},
                                 condition.second};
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
    auto riseScales = measure::SlewPilot::edgeScales(slews, reference, true);
    auto fallScales = measure::SlewPilot::edgeScales(slews, reference, false);
    for (const auto& [voltage, measured] : slews)
      outcome.pilotSlews[conditionName + " " + formatNumber(voltage) + " V"] = measured;

    // Driver shapes at the corners that the kit does not ship
    std::vector<measure::DriverRequest> driverRequests;
    for (size_t index : members)
      if (!location.shipsCorner(corners[index].name))
        driverRequests.push_back({corners[index].name, corners[index].voltage, slews.at(corners[index].voltage)});
    std::map<std::string, measure::DriverCorner> drivers;
    if (!driverRequests.empty()) {
      measure::DriverCharacteriser driverCharacteriser(runner_, root_ / "templates", pilotCircuit, thresholds, inverter,
                                                       inverterPorts, request_.label);
      for (const auto& driver : driverCharacteriser.measure(driverRequests)) {
        drivers[driver.corner] = driver;
        outcome.drivers.push_back(driver);
      }
      outcome.driverDecks += driverCharacteriser.decks();
    }

    // Each corner's input edge and FO4 slews
    std::vector<measure::CornerSetting> settings;
    std::vector<measure::CapacitanceCorner> capacitanceCorners;
    for (size_t index : members) {
      const auto& corner = corners[index];
      measure::CornerSetting setting{corner, scales.at(corner.voltage), riseScales.at(corner.voltage),
                                     fallScales.at(corner.voltage), deck::DriverWaveform::ramp()};
      measure::Fo4Slews fo4{slews.at(corner.voltage).rise, slews.at(corner.voltage).fall};
      auto driver = drivers.find(corner.name);
      if (driver != drivers.end()) {
        setting.waveform = driver->second.waveform();
        fo4 = {driver->second.fo4Slew(true, thresholds.slewDerate), driver->second.fo4Slew(false, thresholds.slewDerate)};
      }
      settings.push_back(setting);
      capacitanceCorners.push_back({corner.name, corner.voltage, fo4, setting.waveform});
      outcome.slewScales[corner.name] = setting.slewScale;
    }

    // Tables of every cell at these corners
    measure::Characteriser characteriser(runner_, root_ / "templates", circuit, thresholds, bound, kMostAddedPerAxis,
                                         request_.label);
    auto found = characteriser.characterise(setups, settings);
    for (size_t cell = 0; cell < setups.size(); ++cell)
      for (size_t member = 0; member < members.size(); ++member)
        results[cell][members[member]] = found[cell][member];

    // Static current of every input vector
    std::vector<measure::Corner> memberCorners;
    for (size_t index : members)
      memberCorners.push_back(corners[index]);
    measure::LeakageMeter leakageMeter(runner_, root_ / "templates", circuit, request_.label);
    auto measuredLeakage = leakageMeter.measure(setups, memberCorners);
    for (size_t cell = 0; cell < setups.size(); ++cell)
      for (size_t member = 0; member < members.size(); ++member)
        leakages[cell][members[member]] = measuredLeakage[cell][member];
    outcome.leakageDecks += leakageMeter.decks();

    // Pin capacitance, driven by the library's inverter
    measure::PinCapacitanceMeter meter(runner_, root_ / "templates", circuit, thresholds,
                                       {inverter, inverterPorts, inverterNetlist}, request_.label);
    auto charges = meter.measure(setups, capacitanceCorners);
    for (size_t cell = 0; cell < setups.size(); ++cell)
      for (size_t member = 0; member < members.size(); ++member)
        for (const auto& [pin, charge] : charges[cell][member]) {
          const auto& corner = corners[members[member]];
          outcome.capacitances[corner.name][setups[cell].name + "." + pin] = {
              charge, drivers.count(corner.name) > 0, capacitanceCorners[member].slews};
        }
    outcome.capacitanceDecks += meter.decks();
    outcome.capacitancePoints += meter.points();
    outcome.capacitanceRetries += meter.retriedPoints();
    const auto& counts = characteriser.counts();
    outcome.counts.decks += counts.decks;
    outcome.counts.cachedDecks += counts.cachedDecks;
    outcome.counts.points += counts.points;
    outcome.counts.retriedPoints += counts.retriedPoints;
    outcome.counts.unsettledPoints += counts.unsettledPoints;
    outcome.counts.failedPoints += counts.failedPoints;
    outcome.counts.heldPoints += counts.heldPoints;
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
    library.units.time = units.time;
    library.units.timeScale = units.timeScale;
    library.units.voltage = units.voltage;
    library.units.voltageScale = units.voltageScale;
    library.units.current = units.current;
    library.units.leakagePower = units.leakagePower;
    library.units.leakagePowerScale = units.leakagePowerScale;
    library.units.pullingResistance = units.pullingResistance;
    library.units.capacitiveLoadValue = units.capacitiveLoadValue;
    library.units.capacitiveLoadName = units.capacitiveLoadName;
    library.units.capacitanceScale = units.capacitanceScale;
    for (const auto* kitTemplate : {&inputPowerTemplate, &outputPowerTemplate})
      library.powerTemplates.push_back({kitTemplate->name, kitTemplate->variables, kitTemplate->indices});
    library.thresholds = {kitThresholds.inputRise,     kitThresholds.inputFall,     kitThresholds.outputRise,
                          kitThresholds.outputFall,    kitThresholds.slewLowerRise, kitThresholds.slewLowerFall,
                          kitThresholds.slewUpperRise, kitThresholds.slewUpperFall};
    library.slewDerate = header.slewDerate();
    library.comments.push_back("Written by tavlo from its own ngspice runs of the kit's transistor netlists.");
    library.comments.push_back("Units, thresholds, slew derate and starting grids follow the kit's " +
                               std::string(kit::KitLocation::kReferenceCorner) + " header; no table value is taken from it.");
    library.comments.push_back("Device models: the kit's combined model library, section " + corner.process +
                               ", with only the bins of the run's devices (build/" + runName_ + "/models), " +
                               formatNumber(corner.temperature) + " C, " + formatNumber(corner.voltage) + " V.");
    if (!request_.netlists.empty())
      library.comments.push_back("Netlists: " + request_.netlists.string() + "/CELL.spice, included as they are.");
    if (corner.extrapolated())
      library.comments.push_back("The device models are extrapolated at this temperature, outside -40 to 125 C.");

    // Input edges and what the pin capacitances mean
    auto baseSlews = measure::startingSlews(inverterSlews, outcome.slewScales.at(corner.name), corner.voltage);
    const measure::DriverCorner* driver = nullptr;
    for (const auto& candidate : outcome.drivers)
      if (candidate.corner == corner.name)
        driver = &candidate;
    std::string riseWaveform = measure::DriverWaveformGroups::kRampName;
    std::string fallWaveform = riseWaveform;
    if (driver) {
      auto waveform = driver->waveform();
      riseWaveform = measure::DriverWaveformGroups::shapedName(request_.name, true);
      fallWaveform = measure::DriverWaveformGroups::shapedName(request_.name, false);
      library.driverWaveforms.push_back(
          measure::DriverWaveformGroups::shaped(riseWaveform, waveform.shape(true), baseSlews, header.slewDerate()));
      library.driverWaveforms.push_back(
          measure::DriverWaveformGroups::shaped(fallWaveform, waveform.shape(false), baseSlews, header.slewDerate()));
      library.comments.push_back("Input edges are " + riseWaveform + " and " + fallWaveform +
                                 ", the edges of the library's inv_1 inside an FO4 chain whose side loads each drive "
                                 "four inv_1, measured at this corner.");
      double least = 0, most = 0;
      bool first = true;
      for (const auto& [pin, summary] : outcome.capacitances.at(corner.name)) {
        if (!summary.charge.complete)
          continue;
        for (double ratio : {summary.charge.riseFull / summary.charge.riseHalf,
                             summary.charge.fallFull / summary.charge.fallHalf}) {
          least = first ? ratio : std::min(least, ratio);
          most = first ? ratio : std::max(most, ratio);
          first = false;
        }
      }
      library.comments.push_back("Pin capacitances here are for timing: the charge that the pin draws until it "
                                 "crosses 50% of the swing, over half the swing.");
      if (!first)
        library.comments.push_back("Switching energy needs the full-swing charge over swing of tables/capacitance_" +
                                   request_.label + ".csv, which is " + formatPercent(least - 1) + " to " +
                                   formatPercent(most - 1) + " larger at this corner.");
    } else {
      library.driverWaveforms.push_back(
          measure::DriverWaveformGroups::ramp(riseWaveform, baseSlews, thresholds));
      library.comments.push_back("Input edges are the kit's straight ramp, and pin capacitances the full-swing charge "
                                 "over swing.");
    }

    CornerOutcome written;
    written.corner = corner.name;
    std::set<std::string> voltageNames;
    for (size_t cell = 0; cell < setups.size(); ++cell) {
      const auto& setup = setups[cell];
      const auto& kitCell = kitCells[cell];
      const auto& result = results[cell][index];
      const auto& leakage = leakages[cell][index];
      for (size_t arc = 0; arc < setup.arcs.size(); ++arc)
        outcome.arcs.push_back({setup.name, setup.arcs[arc].relatedPin + " to " + setup.output +
                                                (setup.arcs[arc].when.empty() ? "" : " when " + setup.arcs[arc].when),
                                corner.name, result.arcs[arc]});
      for (const auto& power : result.inputPowers)
        outcome.inputPowers.push_back({setup.name, corner.name, power});
      outcome.leakages.push_back({setup.name, corner.name, corner.voltage, leakage});
      std::string capacitanceFailure;
      for (const auto& pin : setup.inputs) {
        const auto& summary = outcome.capacitances.at(corner.name).at(setup.name + "." + pin);
        if (!summary.charge.complete && capacitanceFailure.empty())
          capacitanceFailure = pin + " capacitance: " + summary.charge.failure;
      }
      if (!result.complete() || !capacitanceFailure.empty() || !leakage.complete) {
        std::string reason = !result.complete() ? result.failure()
                             : !capacitanceFailure.empty() ? capacitanceFailure
                                                           : leakage.failure;
        written.cellsLeftOut.push_back({setup.name, reason});
        continue;
      }

      liberty::Cell model;
      model.name = setup.name;
      model.area = kit::LefReader::readMacroSize(location.lefFile(), setup.name).area();
      model.footprint = kitCell.footprint();
      model.driverWaveformRise = riseWaveform;
      model.driverWaveformFall = fallWaveform;
      for (const auto& state : leakage.states)
        model.leakagePowers.push_back({state.when, state.current * corner.voltage});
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
        const auto& summary = outcome.capacitances.at(corner.name).at(setup.name + "." + pin);
        input.riseCapacitance = summary.halfSwing ? summary.charge.riseHalf : summary.charge.riseFull;
        input.fallCapacitance = summary.halfSwing ? summary.charge.fallHalf : summary.charge.fallFull;
        input.relatedPowerPin = kitPin.relatedPowerPin;
        input.relatedGroundPin = kitPin.relatedGroundPin;
        for (const auto& power : result.inputPowers) {
          if (power.pin != pin || power.heldStates == 0)
            continue;
          // Held-input energies start from the state's operating point, where a floating stack node sits at
          // its leakage level, and disagree with sign-off's toggling runs (up to 2.5 times and in sign at 1.80 V)
          // and with the energy check's longer windows (7% at 0.60 V). They are measured and reported, and left
          // out of the written library.
          std::string reason = power.powerMiss.empty() ? "held-input energy from the operating point, not written"
                                                       : power.powerMiss;
          outcome.leftOutPowers.push_back(setup.name + " " + pin + " input pin at " + corner.name + ": " + reason);
          outcome.leftOutRows.push_back({corner.name, setup.name, pin, "", reason});
        }
        model.pins.push_back(input);
      }
      const auto& kitOutput = kitCell.requirePin(setup.output);
      liberty::Pin output;
      output.name = setup.output;
      output.direction = "output";
      output.function = setup.function;
      output.relatedPowerPin = kitOutput.relatedPowerPin;
      output.relatedGroundPin = kitOutput.relatedGroundPin;

      // One internal_power group per related pin, in input order
      for (const auto& pin : setup.inputs) {
        std::vector<const measure::ArcResult*> related;
        for (size_t arc = 0; arc < setup.arcs.size(); ++arc)
          if (setup.arcs[arc].relatedPin == pin)
            related.push_back(&result.arcs[arc]);
        if (related.empty())
          continue;
        auto missed = std::find_if(related.begin(), related.end(),
                                   [](const measure::ArcResult* arc) { return !arc->powerMiss.empty(); });
        if (missed != related.end()) {
          outcome.leftOutPowers.push_back(setup.name + " " + setup.output + " from " + pin + " at " + corner.name +
                                          ": " + (*missed)->powerMiss);
          outcome.leftOutRows.push_back({corner.name, setup.name, setup.output, pin, (*missed)->powerMiss});
          continue;
        }
        auto power = measure::combineRelatedArcs(related);
        if (power.interpolated)
          outcome.interpolatedPowers.push_back(setup.name + " " + pin + " at " + corner.name);
        output.internalPowers.push_back({pin,
                                         {outputPowerTemplate.name, power.slews, power.loads, power.power[0]},
                                         {outputPowerTemplate.name, power.slews, power.loads, power.power[1]}});
      }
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

  // Driver shapes and every pin's capacitance, beside the Liberty files
  std::filesystem::path tables = runFolder / "tables";
  if (!outcome.drivers.empty())
    measure::DriverShapeTable::write(outcome.drivers, tables / ("driver_" + request_.label + ".csv"));
  CheckCsv capacitanceTable({"corner", "cell", "pin", "edge", "written", "liberty_f", "half_swing_f",
                                    "full_swing_f", "driver_slew_s", "delay_s"});
  for (const auto& [corner, pins] : outcome.capacitances)
    for (const auto& [name, summary] : pins) {
      const auto& charge = summary.charge;
      if (!charge.complete)
        continue;
      auto split = name.rfind('.');
      for (bool rising : {true, false}) {
        double half = rising ? charge.riseHalf : charge.fallHalf;
        double full = rising ? charge.riseFull : charge.fallFull;
        capacitanceTable.addRow({corner, name.substr(0, split), name.substr(split + 1), rising ? "rise" : "fall",
                                 summary.halfSwing ? "half_swing" : "full_swing",
                                 CheckCsv::number(summary.halfSwing ? half : full), CheckCsv::number(half),
                                 CheckCsv::number(full), CheckCsv::number(summary.slews.of(!rising)),
                                 CheckCsv::number(rising ? charge.riseDelay : charge.fallDelay)});
      }
    }
  capacitanceTable.write(tables / ("capacitance_" + request_.label + ".csv"));

  // internal_power groups left out by the run's own judgement, which the energy check skips
  CheckCsv leftOut({"corner", "cell", "pin", "related_pin", "reason"});
  for (const auto& row : outcome.leftOutRows)
    leftOut.addRow(row);
  leftOut.write(tables / ("power_left_out_" + request_.label + ".csv"));
  return outcome;
}

}  // namespace tavlo
