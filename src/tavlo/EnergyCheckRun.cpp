// ----------------------------------------------------------------------------
// EnergyCheckRun.cpp
// tavlo check energy on one run's written libraries
// ----------------------------------------------------------------------------
#include "tavlo/EnergyCheckRun.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <tuple>

#include "check/EnergyCheck.h"
#include "common/CheckCsv.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "flow/KitArcTables.h"
#include "flow/RunModelLibrary.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/ArcFinder.h"
#include "measure/Corner.h"
#include "measure/DriverShapeTable.h"
#include "measure/GridPlanner.h"
#include "measure/HeldState.h"
#include "measure/LogicFunction.h"
#include "measure/PointEnergy.h"
#include "measure/SlewPilot.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CheckText.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr const char* kInverter = "inv_1";
constexpr const char* kArcTemplate = "templates/nldm_arc.sp";

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

// One kit cell as the run's decks included it
struct CellSetup {
  std::string cell;       // sky130_fd_sc_hd__nand2_1
  std::string shortName;  // nand2_1
  std::vector<std::string> inputs;
  std::string output;
  std::vector<measure::ArcSpec> arcs;
  std::vector<measure::KitArc> kitArcs;                      // one per arc
  std::vector<std::vector<measure::HeldState>> heldStates;  // one list per input
  std::vector<std::string> ports;
  fs::path netlist;  // as a deck in the worker folders includes it

  // Index of the first arc of a related pin; throws when the pin has none
  size_t firstArc(const std::string& pin) const {
    for (size_t arc = 0; arc < arcs.size(); ++arc)
      if (arcs[arc].relatedPin == pin)
        return arc;
    throw Error(cell + ": input " + pin + " has no arc");
  }
};

// One [[library]] of the run with its kit cells, inverter and driver table
struct LibrarySetup {
  const LibraryRequest* request = nullptr;
  kit::KitLocation location;
  deck::Thresholds thresholds;  // the kit's, as the characteriser takes them
  double referenceVoltage = 0;  // V, the kit's nominal supply
  std::vector<CellSetup> cells;
  std::string inverter;
  std::vector<std::string> inverterPorts;
  fs::path inverterNetlist;
  double pilotSlew = 0;  // s, the kit inverter's least slew, the pilot's input
  fs::path models;       // the run's model library as the decks include it
  std::optional<std::vector<measure::DriverCorner>> drivers;
  std::string driverProblem;  // why the driver table could not be read

  // Groups that the run left out, by corner, cell, pin and related pin (empty on an input pin)
  std::set<std::tuple<std::string, std::string, std::string, std::string>> leftOut;

  // The groups of one corner that the run wrote
  std::vector<check::ExpectedPowers> expected(const std::string& corner) const {
    std::vector<check::ExpectedPowers> powers;
    for (const auto& cell : cells) {
      check::ExpectedPowers entry{cell.cell, cell.output, {}, {}};
      for (size_t input = 0; input < cell.inputs.size(); ++input) {
        const auto& pin = cell.inputs[input];
        if (std::any_of(cell.arcs.begin(), cell.arcs.end(),
                        [&](const measure::ArcSpec& arc) { return arc.relatedPin == pin; }) &&
            !leftOut.count({corner, cell.cell, cell.output, pin}))
          entry.relatedPins.push_back(pin);
        if (!cell.heldStates[input].empty() && !leftOut.count({corner, cell.cell, pin, ""}))
          entry.heldInputs.push_back(pin);
      }
      powers.push_back(entry);
    }
    return powers;
  }
};

// One library at one corner with its written tables and its input edges
struct CornerCase {
  size_t library = 0;
  measure::Corner corner;
  check::LibertyEnergies liberty;
  measure::CornerSetting setting;
};

// One comparison row on its way: the states that its mean still waits for
struct PendingRow {
  check::EnergyComparison comparison;
  size_t expectedStates = 0;
  std::vector<double> energies;
  std::string failure;
};

// A direct point whose current still fell at its end, with its first window's readings
struct DirectTail {
  size_t deck = 0;
  size_t point = 0;
  measure::EnergyReadings readings;
  measure::EnergyWindow window;
};

// One deck: a pin of a cell at a corner, every point of it tied to its row
struct PendingDeck {
  size_t corner = 0;
  size_t cell = 0;
  std::string pin;
  std::vector<deck::StimulusPoint> points;
  std::vector<size_t> rows;
};

fs::path netlistFile(const fs::path& root, const fs::path& runFolder, const LibraryRequest& request,
                     const std::string& cell) {
  return request.netlists.empty() ? runFolder / "netlists" / (cell + ".spice")
                                  : root / request.netlists / (cell + ".spice");
}

// Kit cells and their arcs, held states and kit tables, the netlists the run included, and the driver table
LibrarySetup prepareLibrary(const fs::path& root, const fs::path& runFolder, const fs::path& workFolder,
                            const LibraryRequest& request) {
  LibrarySetup setup;
  setup.request = &request;
  setup.location = kit::KitLocation::find(request.name);
  auto kitLibrary = kit::LibertyReader::readFile(setup.location.libertyFile(kit::KitLocation::kReferenceCorner));
  auto header = kit::LibertyHeader::read(*kitLibrary);
  setup.thresholds = deck::kitThresholds(header);
  setup.referenceVoltage = header.nominalVoltage() * header.units().voltageScale;

  // Pins, functions and grids from the kit, ports from the netlists that the run included
  for (const auto& shortName : request.cells) {
    CellSetup cell;
    cell.cell = setup.location.cellName(shortName);
    cell.shortName = shortName;
    auto kitCell = kit::KitCell::readCell(*kitLibrary, cell.cell, header);
    std::string function;
    for (const auto& pin : kitCell.pins()) {
      if (pin.direction == "input") {
        cell.inputs.push_back(pin.name);
      } else if (pin.direction == "output") {
        if (!cell.output.empty())
          throw Error(cell.cell + " has more than one output");
        cell.output = pin.name;
        function = pin.function;
      }
    }
    if (cell.output.empty() || function.empty())
      throw Error(cell.cell + " has no output with a function");
    measure::LogicFunction logic(function);
    cell.arcs = measure::findArcs(logic, cell.inputs, cell.output);
    for (const auto& arc : cell.arcs)
      cell.kitArcs.push_back(readKitArc(kitCell.requirePin(cell.output), arc, cell.cell));
    for (const auto& pin : cell.inputs)
      cell.heldStates.push_back(measure::findHeldStates(logic, cell.inputs, pin));
    fs::path file = netlistFile(root, runFolder, request, cell.cell);
    cell.ports = netlist::SpiceLibrary(file).subcircuit(cell.cell).ports;
    cell.netlist = run::SpiceRunner::includePath(file, workFolder);
    setup.cells.push_back(cell);
  }

  // The pilot's inverter and its input slew
  setup.inverter = setup.location.cellName(kInverter);
  fs::path inverterFile = netlistFile(root, runFolder, request, setup.inverter);
  setup.inverterPorts = netlist::SpiceLibrary(inverterFile).subcircuit(setup.inverter).ports;
  setup.inverterNetlist = run::SpiceRunner::includePath(inverterFile, workFolder);
  auto inverterCell = kit::KitCell::readCell(*kitLibrary, setup.inverter, header);
  const auto& inverterOutput = inverterCell.requirePin("Y");
  auto inverterArc =
      measure::findArcs(measure::LogicFunction(inverterOutput.function), {"A"}, "Y").at(0);
  setup.pilotSlew = readKitArc(inverterOutput, inverterArc, setup.inverter).slews.front();
  setup.models = runModelInclude(root, runFolder.filename().string(), workFolder);

  // The groups that the run left out
  auto leftOut = CsvTable::read(runFolder / "tables" / ("power_left_out_" + request.label + ".csv"));
  for (size_t row = 0; row < leftOut.rows().size(); ++row)
    setup.leftOut.insert({leftOut.text(row, "corner"), leftOut.text(row, "cell"), leftOut.text(row, "pin"),
                          leftOut.text(row, "related_pin")});

  // The driver table, needed only at corners that the kit does not ship
  try {
    setup.drivers = measure::DriverShapeTable::read(runFolder / "tables" / ("driver_" + request.label + ".csv"));
  } catch (const std::exception& error) {
    setup.driverProblem = error.what();
  }
  return setup;
}

// The written Liberty file of one corner, which must hold the corner's supply, temperature and the kit's thresholds
CornerCase readCorner(const fs::path& runFolder, const std::vector<LibrarySetup>& setups, size_t library,
                      const std::string& corner) {
  const auto& setup = setups[library];
  fs::path libertyFile = setup.request->libertyFile(runFolder, corner);
  CornerCase prepared;
  prepared.library = library;
  prepared.corner = measure::Corner::parse(corner);
  prepared.liberty = check::EnergyCheck::readLiberty(libertyFile, setup.expected(corner));
  const auto& liberty = prepared.liberty;
  if (!nearlyEqual(liberty.voltage, prepared.corner.voltage) ||
      !nearlyEqual(liberty.temperature, prepared.corner.temperature))
    throw Error(libertyFile.filename().string() + " gives " + formatNumber(liberty.voltage) + " V and " +
                formatNumber(liberty.temperature) + " C, not the corner's");
  const auto& written = liberty.thresholds;
  const auto& kit = setup.thresholds;
  bool same = nearlyEqual(written.inputRise, kit.inputRise) && nearlyEqual(written.inputFall, kit.inputFall) &&
              nearlyEqual(written.outputRise, kit.outputRise) && nearlyEqual(written.outputFall, kit.outputFall) &&
              nearlyEqual(written.slewLowerRise, kit.slewLowerRise) &&
              nearlyEqual(written.slewLowerFall, kit.slewLowerFall) &&
              nearlyEqual(written.slewUpperRise, kit.slewUpperRise) &&
              nearlyEqual(written.slewUpperFall, kit.slewUpperFall) && nearlyEqual(written.slewDerate, kit.slewDerate);
  if (!same)
    throw Error(libertyFile.filename().string() + " gives thresholds or a slew derate other than the kit's");
  return prepared;
}

// Slew scales of every corner of one library from the pilot the characteriser ran, and each corner's input edge
void settleCorners(const fs::path& root, LibrarySetup& setup, std::vector<CornerCase*> corners,
                   run::SpiceRunner& runner) {
  std::map<std::pair<std::string, double>, std::vector<CornerCase*>> conditions;
  for (auto* corner : corners)
    conditions[{corner->corner.process, corner->corner.temperature}].push_back(corner);

  for (auto& [condition, members] : conditions) {
    std::vector<double> voltages{setup.referenceVoltage};
    for (auto* corner : members)
      if (corner->corner.voltage != setup.referenceVoltage &&
          std::find(voltages.begin(), voltages.end(), corner->corner.voltage) == voltages.end())
        voltages.push_back(corner->corner.voltage);
    deck::CircuitSetting circuit{setup.models, condition.first, setup.inverterNetlist, condition.second};
    std::string conditionName = members[0]->corner.name.substr(0, members[0]->corner.name.rfind('_'));
    measure::SlewPilot pilot(runner, root / "templates", circuit, setup.thresholds);
    auto slews = pilot.measure("energy_pilot_" + setup.request->label + "_" + conditionName, setup.inverter,
                               setup.inverterPorts, voltages, setup.pilotSlew);
    auto scales = measure::SlewPilot::scales(slews, setup.referenceVoltage);
    auto riseScales = measure::SlewPilot::edgeScales(slews, setup.referenceVoltage, true);
    auto fallScales = measure::SlewPilot::edgeScales(slews, setup.referenceVoltage, false);

    for (auto* corner : members) {
      double voltage = corner->corner.voltage;
      corner->setting = {corner->corner, scales.at(voltage), riseScales.at(voltage), fallScales.at(voltage),
                         deck::DriverWaveform::ramp()};
      if (!setup.location.shipsCorner(corner->corner.name)) {
        if (!setup.drivers)
          throw Error("the driver table could not be read: " + setup.driverProblem);
        const auto& driver = measure::DriverShapeTable::findCorner(*setup.drivers, corner->corner.name);
        corner->setting.waveform = driver.waveform();
      }
    }
  }
}

// Rows and deck points of one corner. Throws, leaving nothing added, when a written axis does not hold the
// starting grid that the kit and the pilot's scale give.
void planCorner(const std::vector<LibrarySetup>& setups, const std::vector<CornerCase>& corners, size_t cornerIndex,
                std::vector<PendingRow>& rows, std::vector<PendingDeck>& decks) {
  const auto& corner = corners[cornerIndex];
  const auto& setup = setups[corner.library];
  const auto& setting = corner.setting;
  std::vector<PendingRow> newRows;
  std::vector<PendingDeck> newDecks;
  auto deckOf = [&](size_t cell, const std::string& pin) -> PendingDeck& {
    for (auto& deck : newDecks)
      if (deck.cell == cell && deck.pin == pin)
        return deck;
    newDecks.push_back({cornerIndex, cell, pin, {}, {}});
    return newDecks.back();
  };
  auto addPoint = [&](PendingDeck& deck, deck::StimulusPoint point) {
    point.id = int(deck.points.size());
    deck.points.push_back(point);
    deck.rows.push_back(rows.size() + newRows.size() - 1);
  };

  for (size_t cellIndex = 0; cellIndex < setup.cells.size(); ++cellIndex) {
    const auto& cell = setup.cells[cellIndex];
    const auto& powers = corner.liberty.cells.at(cellIndex);
    std::string where = setup.request->label + " " + corner.corner.name + " " + cell.cell;

    // Output pin: every arc and side state of the related pin
    for (const auto& group : powers.outputGroups) {
      const auto& first = cell.kitArcs[cell.firstArc(group.relatedPin)];
      auto startingSlews = measure::startingSlews(first.slews, setting.slewScale, setting.corner.voltage);
      for (bool outputRises : {true, false}) {
        const auto& table = outputRises ? group.rise : group.fall;
        std::string what = where + " " + group.pin + " " + (outputRises ? "rise_power" : "fall_power") + " of " +
                           group.relatedPin;
        check::EnergyCheck::requireOnAxis(table.slews, startingSlews, "the slew axis of " + what);
        check::EnergyCheck::requireOnAxis(table.loads, first.loads, "the load axis of " + what);
        for (const auto& unseen : check::EnergyCheck::unseenPoints(table.slews, table.loads)) {
          PendingRow row;
          row.comparison = {setup.request->label, corner.corner.name, cell.cell, group.pin, group.relatedPin,
                            edgeName(outputRises), unseen.slew, unseen.load,
                            table.findValue(unseen.slew, unseen.load), 0, 0};
          newRows.push_back(row);
          auto& deck = deckOf(cellIndex, group.relatedPin);
          for (size_t arc = 0; arc < cell.arcs.size(); ++arc) {
            if (cell.arcs[arc].relatedPin != group.relatedPin)
              continue;
            for (size_t state = 0; state < cell.arcs[arc].sideStates.size(); ++state) {
              addPoint(deck, check::EnergyCheck::planArcPoint(cell.arcs[arc], state, cell.kitArcs[arc], setting,
                                                              setup.thresholds, outputRises, unseen.slew,
                                                              unseen.load));
              newRows.back().expectedStates++;
            }
          }
        }
      }
    }

    // Input pins: every state that holds the output
    for (const auto& group : powers.inputGroups) {
      size_t input = size_t(std::find(cell.inputs.begin(), cell.inputs.end(), group.pin) - cell.inputs.begin());
      const auto& states = cell.heldStates.at(input);
      const auto& kit = cell.kitArcs[cell.firstArc(group.pin)];
      auto startingSlews = measure::startingSlews(kit.slews, setting.slewScale, setting.corner.voltage);
      for (bool inputRises : {true, false}) {
        const auto& table = inputRises ? group.rise : group.fall;
        std::string what = where + " " + group.pin + " " + (inputRises ? "rise_power" : "fall_power");
        check::EnergyCheck::requireOnAxis(table.slews, startingSlews, "the slew axis of " + what);
        check::EnergyCheck::requireOnAxis(startingSlews, table.slews, "the starting slews of " + what);
        for (double slew : check::EnergyCheck::unseenSlews(table.slews)) {
          PendingRow row;
          row.comparison = {setup.request->label, corner.corner.name, cell.cell, group.pin, "", edgeName(inputRises),
                            slew, kit.loads.front(), table.findValue(slew, 0), 0, 0};
          newRows.push_back(row);
          auto& deck = deckOf(cellIndex, group.pin);
          for (const auto& state : states) {
            addPoint(deck, check::EnergyCheck::planHeldPoint(state, kit, setting, setup.thresholds, inputRises, slew));
            newRows.back().expectedStates++;
          }
        }
      }
    }
  }
  rows.insert(rows.end(), newRows.begin(), newRows.end());
  decks.insert(decks.end(), newDecks.begin(), newDecks.end());
}

std::string rowName(const check::EnergyComparison& comparison) {
  return comparison.library + " " + comparison.corner + " " + comparison.cell + " " + comparison.pin +
         (comparison.relatedPin.empty() ? " held" : " from " + comparison.relatedPin) + " " + comparison.edge +
         " at slew " + formatNumber(comparison.slew) + " s, load " + formatNumber(comparison.load) + " F";
}

std::string rowFigures(const check::EnergyComparison& comparison) {
  return "Liberty " + shortNumber(comparison.liberty, "J") + ", direct " + shortNumber(comparison.direct, "J") +
         " over " + std::to_string(comparison.states) + (comparison.states == 1 ? " state" : " states") +
         ", error " + shortNumber(comparison.error(), "J") + " (" +
         percent(comparison.error() / std::fabs(comparison.direct)) + "), bound " +
         shortNumber(comparison.bound(), "J");
}

}  // namespace

int runEnergyCheck(const fs::path& root, const RunConfig& config) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "energy.csv";
  fs::path workFolder = runFolder / "checks" / "energy" / "work";
  std::vector<std::string> problems;
  std::vector<check::EnergyComparison> comparisons;
  size_t deckCount = 0;

  // Every library at every corner it lists; a library or corner that fails is a problem, and the rest go on
  try {
    fs::remove(csvFile);
    auto arcTemplate = deck::DeckTemplate::load(root / kArcTemplate);
    std::vector<LibrarySetup> setups;
    std::vector<CornerCase> corners;
    for (const auto& request : config.libraries) {
      if (request.cells.empty())
        continue;
      try {
        setups.push_back(prepareLibrary(root, runFolder, workFolder, request));
      } catch (const std::exception& error) {
        problems.push_back(request.label + ": " + error.what());
        continue;
      }
      for (const auto& corner : request.corners) {
        try {
          corners.push_back(readCorner(runFolder, setups, setups.size() - 1, corner));
        } catch (const std::exception& error) {
          problems.push_back(request.label + " " + corner + ": " + error.what());
        }
      }
    }
    run::SpiceRunner runner(workFolder, root / "build" / "cache", 0);

    // Slew scales and input edges, as the characteriser had them
    std::vector<bool> settled(corners.size(), false);
    for (size_t library = 0; library < setups.size(); ++library) {
      std::vector<CornerCase*> members;
      for (auto& corner : corners)
        if (corner.library == library)
          members.push_back(&corner);
      if (members.empty())
        continue;
      try {
        settleCorners(root, setups[library], members, runner);
        for (size_t index = 0; index < corners.size(); ++index)
          settled[index] = settled[index] || corners[index].library == library;
      } catch (const std::exception& error) {
        problems.push_back(setups[library].request->label + ": " + error.what());
      }
    }

    // Rows and points of every corner
    std::vector<PendingRow> rows;
    std::vector<PendingDeck> decks;
    for (size_t index = 0; index < corners.size(); ++index) {
      if (!settled[index])
        continue;
      try {
        planCorner(setups, corners, index, rows, decks);
      } catch (const std::exception& error) {
        problems.push_back(setups[corners[index].library].request->label + " " + corners[index].corner.name + ": " +
                           error.what());
      }
    }

    // One deck per library, corner, cell and pin
    std::vector<run::DeckJob> jobs;
    for (const auto& pending : decks) {
      const auto& corner = corners[pending.corner];
      const auto& setup = setups[corner.library];
      const auto& cell = setup.cells[pending.cell];
      std::string name = "energy_" + setup.request->label + "_" + corner.corner.name + "_" + cell.shortName + "_" +
                         pending.pin;
      deck::NldmDeck deck(name, cell.cell, cell.ports, cell.inputs, pending.pin, cell.output);
      deck::CircuitSetting circuit{setup.models, corner.corner.modelSection(), cell.netlist, corner.corner.temperature};
      jobs.push_back({name, deck.arcText(arcTemplate, circuit, setup.thresholds, pending.points),
                      int(pending.points.size())});
    }
    deckCount = jobs.size();
    auto outcomes = runner.run(jobs, "energy");

    // Energies by state, then the mean of each row
    std::vector<DirectTail> tails;
    for (size_t job = 0; job < jobs.size(); ++job) {
      const auto& outcome = outcomes[job];
      const auto& pending = decks[job];
      for (size_t point = 0; point < pending.points.size(); ++point) {
        auto& row = rows[pending.rows[point]];
        auto found = outcome.result.points.find(int(point));
        if (outcome.result.failed || found == outcome.result.points.end() || found->second.failed) {
          std::string reason = outcome.result.failed ? run::describeFailure(outcome)
                               : found == outcome.result.points.end()
                                   ? "no result"
                                   : found->second.reason;
          if (row.failure.empty())
            row.failure = "deck " + outcome.name + " point " + std::to_string(point) + " failed (" + reason + ")";
          continue;
        }
        try {
          auto energy = check::EnergyCheck::directPointEnergy(found->second, pending.points[point]);
          const auto& stimulus = pending.points[point];
          if (energy.steady)
            row.energies.push_back(energy.internal);
          else
            tails.push_back({job, point,
                             measure::readEnergy(found->second, stimulus.stop),
                             {stimulus.voltage, stimulus.load, stimulus.outputRises && !stimulus.outputHeld,
                              stimulus.stop}});
        } catch (const std::exception& error) {
          if (row.failure.empty())
            row.failure = "deck " + outcome.name + " " + error.what();
        }
      }
    }

    // Tail runs of points whose current still fell, each deck holding one pin's points as before
    for (int run = 1; run <= check::EnergyCheck::kMostTailRuns && !tails.empty(); ++run) {
      double growth = std::pow(check::EnergyCheck::kTailGrowth, run);
      std::map<size_t, std::vector<size_t>> byDeck;
      for (size_t index = 0; index < tails.size(); ++index)
        byDeck[tails[index].deck].push_back(index);
      std::vector<run::DeckJob> tailJobs;
      std::vector<std::vector<size_t>> members;
      for (const auto& [deckIndex, group] : byDeck) {
        const auto& pending = decks[deckIndex];
        const auto& corner = corners[pending.corner];
        const auto& setup = setups[corner.library];
        const auto& cell = setup.cells[pending.cell];
        std::string name = jobs[deckIndex].name + "_tail" + std::to_string(run);
        std::vector<deck::StimulusPoint> points;
        for (size_t index : group) {
          auto point = pending.points[tails[index].point];
          point.tailFrom = point.stop;
          point.stop = growth * tails[index].window.stop;
          point.maxStep = point.stop / check::EnergyCheck::kTailSteps;
          point.id = int(points.size());
          points.push_back(point);
        }
        deck::NldmDeck deck(name, cell.cell, cell.ports, cell.inputs, pending.pin, cell.output);
        deck::CircuitSetting circuit{setup.models, corner.corner.modelSection(), cell.netlist,
                                     corner.corner.temperature};
        tailJobs.push_back({name, deck.arcText(arcTemplate, circuit, setup.thresholds, points), int(points.size())});
        members.push_back(group);
      }
      deckCount += tailJobs.size();
      auto tailOutcomes = runner.run(tailJobs, "energy tail " + std::to_string(run));
      std::vector<DirectTail> next;
      for (size_t job = 0; job < tailJobs.size(); ++job) {
        const auto& outcome = tailOutcomes[job];
        for (size_t point = 0; point < members[job].size(); ++point) {
          const auto& tail = tails[members[job][point]];
          auto& row = rows[decks[tail.deck].rows[tail.point]];
          auto found = outcome.result.points.find(int(point));
          std::optional<measure::PointEnergy> energy;
          if (!outcome.result.failed && found != outcome.result.points.end() && !found->second.failed) {
            try {
              energy = measure::computeEnergy(tail.readings, tail.window, measure::readTail(found->second),
                                              growth * tail.window.stop);
            } catch (const std::exception&) {
              energy.reset();
            }
          }
          if (energy && energy->settled && energy->steady)
            row.energies.push_back(energy->internal);
          else if (run < check::EnergyCheck::kMostTailRuns)
            next.push_back(tail);
          else if (row.failure.empty())
            row.failure = "deck " + outcome.name + " point " + std::to_string(point) +
                          ": the supply current still fell after " + std::to_string(run) + " tail runs";
        }
      }
      tails = std::move(next);
    }
    for (auto& row : rows) {
      if (row.failure.empty() && row.energies.size() != row.expectedStates)
        row.failure = "the direct runs gave " + std::to_string(row.energies.size()) + " of " +
                      std::to_string(row.expectedStates) + " states";
      if (!row.failure.empty()) {
        problems.push_back(rowName(row.comparison) + ": " + row.failure);
        continue;
      }
      row.comparison.direct = measure::combineStates(row.energies).mean;
      row.comparison.states = int(row.energies.size());
      comparisons.push_back(row.comparison);
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  if (comparisons.empty() && problems.empty())
    problems.push_back("no internal power was compared");

  // Lines, table and verdicts, the worst of each library and corner among them; no table when nothing compared
  check::EnergyVerdict verdict;
  try {
    verdict = check::EnergyCheck::judge(comparisons);
    CheckCsv csv({"library", "corner", "cell", "pin", "related_pin", "edge", "slew_s", "load_f", "liberty_j",
                  "direct_j", "error_j", "error_pct", "bound_j", "verdict"});
    std::vector<std::pair<std::string, std::string>> groups;
    for (const auto& comparison : comparisons) {
      std::cout << (comparison.passed() ? "PASS " : "FAIL ") << rowName(comparison) << ": " << rowFigures(comparison)
                << "\n";
      csv.addRow({comparison.library, comparison.corner, comparison.cell, comparison.pin, comparison.relatedPin,
                  comparison.edge, CheckCsv::number(comparison.slew), CheckCsv::number(comparison.load),
                  CheckCsv::number(comparison.liberty), CheckCsv::number(comparison.direct),
                  CheckCsv::number(comparison.error()),
                  CheckCsv::number(100 * comparison.error() / std::fabs(comparison.direct)),
                  CheckCsv::number(comparison.bound()), comparison.passed() ? "pass" : "fail"});
      std::pair<std::string, std::string> group{comparison.library, comparison.corner};
      if (std::find(groups.begin(), groups.end(), group) == groups.end())
        groups.push_back(group);
    }
    if (!comparisons.empty())
      csv.write(csvFile);
    for (const auto& [library, corner] : groups) {
      std::vector<check::EnergyComparison> members;
      for (const auto& comparison : comparisons)
        if (comparison.library == library && comparison.corner == corner)
          members.push_back(comparison);
      auto local = check::EnergyCheck::judge(members);
      const auto& worst = members[*local.worst];
      std::cout << "worst of " << library << " " << corner << " (" << members.size() << " points): " << rowName(worst)
                << ": " << rowFigures(worst) << "\n";
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";

  // Summary, last
  std::string summary = "no internal power was compared";
  if (verdict.worst) {
    const auto& worst = comparisons[*verdict.worst];
    size_t missed = 0;
    for (const auto& comparison : comparisons)
      missed += comparison.passed() ? 0 : 1;
    summary = "worst error " + shortNumber(worst.error(), "J") + " against a bound of " +
              shortNumber(worst.bound(), "J") + " at " + rowName(worst) + ", " + std::to_string(comparisons.size()) +
              " points in " + std::to_string(deckCount) + " decks, " + std::to_string(missed) + " missed" +
              (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run");
  }
  std::cout << summary << "\n";
  return finishCheck("energy", verdict.passed, !problems.empty());
}

}  // namespace tavlo
