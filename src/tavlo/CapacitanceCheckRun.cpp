// ----------------------------------------------------------------------------
// CapacitanceCheckRun.cpp
// tavlo check capacitance on one run's written libraries
// ----------------------------------------------------------------------------
#include "tavlo/CapacitanceCheckRun.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <optional>

#include "check/CapacitanceCheck.h"
#include "check/QuasiStaticDeck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/CapacitanceDeck.h"
#include "deck/DeckTemplate.h"
#include "flow/RunModelLibrary.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/ArcFinder.h"
#include "measure/CapacitancePlan.h"
#include "measure/Corner.h"
#include "measure/DriverShapeTable.h"
#include "measure/LogicFunction.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CheckText.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr const char* kInverter = "inv_1";
constexpr const char* kPinTemplate = "templates/pin_capacitance.sp";
constexpr const char* kQuasiStaticTemplate = "templates/pin_quasistatic.sp";
constexpr double kRetryWindowFactor = 4;

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

// One kit cell as the run's decks included it
struct CellSetup {
  std::string cell;       // sky130_fd_sc_hd__nand2_1
  std::string shortName;  // nand2_1
  std::vector<std::string> inputs;
  std::string output;
  std::vector<measure::ArcSpec> arcs;
  std::vector<std::string> ports;
  fs::path netlist;  // as a deck in the worker folders includes it
};

// One [[library]] of the run with its kit cells, inverter and driver table
struct LibrarySetup {
  const LibraryRequest* request = nullptr;
  kit::KitLocation location;
  std::vector<CellSetup> cells;
  std::string inverter;
  std::vector<std::string> inverterPorts;
  fs::path inverterNetlist;
  fs::path models;  // the run's model library as the decks include it
  std::optional<std::vector<measure::DriverCorner>> drivers;
  std::string driverProblem;  // why the driver table could not be read
};

// One input pin of one cell at one corner
struct PinCase {
  std::string cell;
  std::string shortName;
  std::string pin;
  double rise = 0;  // F, as written
  double fall = 0;  // F
  deck::CapacitanceCircuit circuit;
  std::map<std::string, bool> sideLevels;
};

// One library at one corner with what its decks need
struct CornerCase {
  std::string library;  // label
  std::string corner;
  bool ships = false;
  double voltage = 0;
  deck::CircuitSetting setting;
  deck::Thresholds thresholds;
  deck::CapacitanceCircuit substitute;  // the inverter, whose pin the capacitor replaces
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();
  measure::Fo4Slews slews;
  std::vector<PinCase> pins;
};

// One pin edge at a corner that the kit does not ship, from the real pin's delay to the matching capacitor
struct EdgeSearch {
  size_t corner = 0;
  size_t pin = 0;
  bool rises = true;
  double windowFactor = 1;
  std::optional<check::CapacitanceSecant> secant;
  std::string failure;

  bool open() const { return failure.empty() && secant && !secant->finished(); }
};

struct CheckedRow {
  check::CapacitanceComparison comparison;
  std::string detail;
};

fs::path netlistFile(const fs::path& root, const fs::path& runFolder, const LibraryRequest& request,
                     const std::string& cell) {
  return request.netlists.empty() ? runFolder / "netlists" / (cell + ".spice") : root / request.netlists / (cell + ".spice");
}

// Kit cells, their netlists and the driver table of one library
LibrarySetup prepareLibrary(const fs::path& root, const fs::path& runFolder, const fs::path& workFolder,
                            const LibraryRequest& request) {
  LibrarySetup setup;
  setup.request = &request;
  setup.location = kit::KitLocation::find(request.name);
  auto kitLibrary = kit::LibertyReader::readFile(setup.location.libertyFile(kit::KitLocation::kReferenceCorner));
  auto header = kit::LibertyHeader::read(*kitLibrary);

  // Pins and functions from the kit, ports from the netlists that the run included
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
    cell.arcs = measure::findArcs(measure::LogicFunction(function), cell.inputs, cell.output);
    fs::path file = netlistFile(root, runFolder, request, cell.cell);
    cell.ports = netlist::SpiceLibrary(file).subcircuit(cell.cell).ports;
    cell.netlist = run::SpiceRunner::includePath(file, workFolder);
    setup.cells.push_back(cell);
  }
  setup.inverter = setup.location.cellName(kInverter);
  fs::path inverterFile = netlistFile(root, runFolder, request, setup.inverter);
  setup.inverterPorts = netlist::SpiceLibrary(inverterFile).subcircuit(setup.inverter).ports;
  setup.inverterNetlist = run::SpiceRunner::includePath(inverterFile, workFolder);
  setup.models = runModelInclude(root, runFolder.filename().string(), workFolder);

  // The driver table, needed only at corners that the kit does not ship
  try {
    setup.drivers = measure::DriverShapeTable::read(runFolder / "tables" / ("driver_" + request.label + ".csv"));
  } catch (const std::exception& error) {
    setup.driverProblem = error.what();
  }
  return setup;
}

// The written Liberty file of one corner and the circuits of its pins
CornerCase prepareCorner(const fs::path& runFolder, const LibrarySetup& setup, const std::string& corner) {
  const auto& request = *setup.request;
  std::vector<check::CellInputs> expected;
  for (const auto& cell : setup.cells)
    expected.push_back({cell.cell, cell.inputs});
  fs::path libertyFile = request.libertyFile(runFolder, corner);
  auto liberty = check::CapacitanceCheck::readLiberty(libertyFile, expected);
  auto named = measure::Corner::parse(corner);
  if (!nearlyEqual(liberty.voltage, named.voltage) || !nearlyEqual(liberty.temperature, named.temperature))
    throw Error(libertyFile.filename().string() + " gives " + formatNumber(liberty.voltage) + " V and " +
                formatNumber(liberty.temperature) + " C, not the corner's");

  CornerCase prepared;
  prepared.library = request.label;
  prepared.corner = corner;
  prepared.ships = setup.location.shipsCorner(corner);
  prepared.voltage = named.voltage;
  prepared.setting = {setup.models, named.modelSection(), {}, named.temperature};
  prepared.thresholds = liberty.thresholds;
  prepared.substitute = {setup.inverter, setup.inverterPorts, {"A"}, "A", "Y", setup.inverterNetlist,
                         setup.inverter, setup.inverterPorts, setup.inverterNetlist};

  // Driver waveform and FO4 slews where the kit does not ship the corner
  if (!prepared.ships) {
    if (!setup.drivers)
      throw Error("the driver table could not be read: " + setup.driverProblem);
    const auto& driver = measure::DriverShapeTable::findCorner(*setup.drivers, corner);
    prepared.waveform = driver.waveform();
    prepared.slews = {driver.fo4Slew(true, prepared.thresholds.slewDerate),
                      driver.fo4Slew(false, prepared.thresholds.slewDerate)};
  }

  // Pins, each circuit checked by its deck
  for (const auto& pin : liberty.pins) {
    auto cell = std::find_if(setup.cells.begin(), setup.cells.end(),
                             [&](const CellSetup& entry) { return entry.cell == pin.cell; });
    PinCase pinCase;
    pinCase.cell = pin.cell;
    pinCase.shortName = cell->shortName;
    pinCase.pin = pin.pin;
    pinCase.rise = pin.rise;
    pinCase.fall = pin.fall;
    pinCase.sideLevels = measure::capacitanceSideLevels(cell->arcs, pin.pin);
    pinCase.circuit = {cell->cell, cell->ports, cell->inputs, pin.pin, cell->output, cell->netlist,
                       setup.inverter, setup.inverterPorts, setup.inverterNetlist};
    deck::CapacitanceDeck("capacitance", pinCase.circuit);
    check::QuasiStaticDeck("quasistatic", pinCase.circuit, pinCase.sideLevels);
    prepared.pins.push_back(pinCase);
  }
  deck::CapacitanceDeck("substitute", prepared.substitute);
  return prepared;
}

std::string pinName(const CornerCase& corner, const PinCase& pin) {
  return corner.library + " " + corner.corner + " " + pin.cell + " " + pin.pin;
}

std::string deckStem(const CornerCase& corner) { return corner.library + "_" + corner.corner; }

deck::CapacitancePoint plan(const CornerCase& corner, const PinCase& pin, const EdgeSearch& search, int id) {
  auto point = measure::planCapacitancePoint(corner.voltage, search.rises, corner.slews, pin.sideLevels,
                                             corner.waveform, corner.thresholds, search.windowFactor);
  point.id = id;
  return point;
}

// Why a point has no usable delay, or empty when it has one and its pin settled on its rail
std::string pointFailure(const run::DeckOutcome& outcome, int point, double voltage, bool rises, double& delay) {
  auto found = outcome.result.points.find(point);
  if (outcome.result.failed || found == outcome.result.points.end() || found->second.failed) {
    std::string reason = found == outcome.result.points.end() ? "no result" : found->second.reason;
    for (const auto& error : outcome.result.errors)
      reason += "; " + error;
    return "deck " + outcome.name + " point " + std::to_string(point) + " failed (" + reason + ")";
  }
  try {
    double level = found->second.value("final");
    if (!measure::settledOnRail(level, voltage, rises))
      return "deck " + outcome.name + " point " + std::to_string(point) + ": the pin ended at " + formatNumber(level) +
             " V, not on its rail";
    delay = found->second.value("delay");
  } catch (const std::exception& error) {
    return "deck " + outcome.name + ": " + error.what();
  }
  if (!(delay > 0))
    return "deck " + outcome.name + " point " + std::to_string(point) + " gave a delay that is not positive";
  return "";
}

// A failed point is run once more with a window four times longer, then fails its search
void retryOrFail(EdgeSearch& search, const std::string& failure, int& retried) {
  if (search.windowFactor < kRetryWindowFactor) {
    search.windowFactor = kRetryWindowFactor;
    ++retried;
  } else {
    search.failure = failure;
  }
}

// Real pins: one deck per pin with each of its edges that has no delay yet
void runPins(std::vector<CornerCase>& corners, std::vector<EdgeSearch>& searches, const deck::DeckTemplate& deckTemplate,
             run::SpiceRunner& runner, int& retried, bool retry) {
  std::vector<run::DeckJob> jobs;
  std::vector<std::vector<size_t>> members;
  std::map<std::pair<size_t, size_t>, size_t> jobOf;
  for (size_t index = 0; index < searches.size(); ++index) {
    auto& search = searches[index];
    if (search.secant || !search.failure.empty())
      continue;
    auto key = std::make_pair(search.corner, search.pin);
    if (!jobOf.count(key)) {
      jobOf[key] = jobs.size();
      jobs.push_back({});
      members.push_back({});
    }
    members[jobOf[key]].push_back(index);
  }
  for (const auto& [key, job] : jobOf) {
    const auto& corner = corners[key.first];
    const auto& pin = corner.pins[key.second];
    std::vector<deck::CapacitancePoint> points;
    for (size_t index : members[job])
      points.push_back(plan(corner, pin, searches[index], int(points.size())));
    std::string name = "capacitance_" + deckStem(corner) + "_" + pin.shortName + "_" + pin.pin + (retry ? "_window4" : "");
    deck::CapacitanceDeck deck(name, pin.circuit);
    jobs[job] = {name, deck.pinText(deckTemplate, corner.setting, corner.thresholds, points), int(points.size())};
  }
  auto outcomes = runner.run(jobs, "capacitance");

  for (size_t job = 0; job < jobs.size(); ++job)
    for (size_t point = 0; point < members[job].size(); ++point) {
      auto& search = searches[members[job][point]];
      const auto& corner = corners[search.corner];
      double delay = 0;
      std::string failure = pointFailure(outcomes[job], int(point), corner.voltage, search.rises, delay);
      if (!failure.empty()) {
        retryOrFail(search, failure, retried);
        continue;
      }
      const auto& pin = corner.pins[search.pin];
      search.secant.emplace(delay, search.rises ? pin.rise : pin.fall);
    }
}

// One secant round: a capacitor in the pin's place for every open search, one deck per library and corner
void runSubstitutes(std::vector<CornerCase>& corners, std::vector<EdgeSearch>& searches,
                    const deck::DeckTemplate& deckTemplate, run::SpiceRunner& runner, int round, int& retried) {
  std::vector<run::DeckJob> jobs;
  std::vector<std::vector<size_t>> members;
  for (size_t corner = 0; corner < corners.size(); ++corner) {
    std::vector<size_t> open;
    for (size_t index = 0; index < searches.size(); ++index)
      if (searches[index].corner == corner && searches[index].open())
        open.push_back(index);
    if (open.empty())
      continue;
    std::vector<deck::CapacitancePoint> points;
    std::vector<double> capacitances;
    for (size_t index : open) {
      const auto& search = searches[index];
      points.push_back(plan(corners[corner], corners[corner].pins[search.pin], search, int(points.size())));
      capacitances.push_back(search.secant->next());
    }
    std::string name = "capacitance_" + deckStem(corners[corner]) + "_substitute_" + std::to_string(round);
    deck::CapacitanceDeck deck(name, corners[corner].substitute);
    jobs.push_back({name, deck.substituteText(deckTemplate, corners[corner].setting, corners[corner].thresholds, points,
                                              capacitances),
                    int(points.size())});
    members.push_back(open);
  }
  auto outcomes = runner.run(jobs, "capacitance");

  for (size_t job = 0; job < jobs.size(); ++job)
    for (size_t point = 0; point < members[job].size(); ++point) {
      auto& search = searches[members[job][point]];
      double delay = 0;
      std::string failure = pointFailure(outcomes[job], int(point), corners[search.corner].voltage, search.rises, delay);
      if (failure.empty())
        search.secant->record(delay);
      else
        retryOrFail(search, failure, retried);
    }
}

// Quasi-static decks, one per pin at the corners that the kit ships
void runQuasiStatic(const std::vector<CornerCase>& corners, const deck::DeckTemplate& deckTemplate,
                    run::SpiceRunner& runner, std::vector<CheckedRow>& rows, std::vector<std::string>& problems) {
  std::vector<run::DeckJob> jobs;
  std::vector<std::pair<size_t, size_t>> origins;
  for (size_t corner = 0; corner < corners.size(); ++corner) {
    if (!corners[corner].ships)
      continue;
    for (size_t pin = 0; pin < corners[corner].pins.size(); ++pin) {
      const auto& pinCase = corners[corner].pins[pin];
      std::string name = "quasistatic_" + deckStem(corners[corner]) + "_" + pinCase.shortName + "_" + pinCase.pin;
      check::QuasiStaticDeck deck(name, pinCase.circuit, pinCase.sideLevels);
      jobs.push_back({name, deck.text(deckTemplate, corners[corner].setting, corners[corner].voltage),
                      check::QuasiStaticDeck::kPoints});
      origins.emplace_back(corner, pin);
    }
  }
  auto outcomes = runner.run(jobs, "capacitance");

  for (size_t job = 0; job < jobs.size(); ++job) {
    const auto& corner = corners[origins[job].first];
    const auto& pin = corner.pins[origins[job].second];
    try {
      const auto& outcome = outcomes[job];
      if (outcome.result.failed)
        throw Error(run::describeFailure(outcome));
      auto voltages = check::QuasiStaticDeck::voltages(corner.voltage);
      std::vector<double> capacitances;
      for (int point = 0; point < check::QuasiStaticDeck::kPoints; ++point) {
        const auto& result = outcome.result.points.at(point);
        if (!nearlyEqual(result.value("vpin"), voltages[point]))
          throw Error("deck " + outcome.name + " point " + std::to_string(point) + " echoes the pin at " +
                      result.fields.at("vpin") + " V, not " + formatNumber(voltages[point]) + " V");
        capacitances.push_back(result.value("capacitance"));
      }
      double reference = check::CapacitanceCheck::quasiStaticCapacitance(voltages, capacitances, corner.voltage);
      if (!(reference > 0))
        throw Error("the quasi-static charge over swing is not positive: " + formatNumber(reference) + " F");
      for (bool rises : {true, false}) {
        check::CapacitanceComparison comparison{corner.library, corner.corner, pin.cell, pin.pin, edgeName(rises),
                                                check::CapacitanceMethod::QuasiStatic, rises ? pin.rise : pin.fall,
                                                reference, 1};
        rows.push_back({comparison, "quasi-static charge over swing " + shortNumber(reference, "F") + " from " +
                                        std::to_string(check::QuasiStaticDeck::kPoints) + " ac points"});
      }
    } catch (const std::exception& error) {
      problems.push_back(pinName(corner, pin) + ": " + error.what());
    }
  }
}

}  // namespace

int runCapacitanceCheck(const fs::path& root, const RunConfig& config) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "capacitance.csv";
  fs::path workFolder = runFolder / "checks" / "capacitance" / "work";
  std::vector<std::string> problems;
  std::vector<CheckedRow> rows;
  int retried = 0;

  // Every library at every corner it lists; a library or corner that fails is a problem, and the rest go on
  try {
    fs::remove(csvFile);
    auto pinTemplate = deck::DeckTemplate::load(root / kPinTemplate);
    auto quasiStaticTemplate = deck::DeckTemplate::load(root / kQuasiStaticTemplate);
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
          corners.push_back(prepareCorner(runFolder, setups.back(), corner));
        } catch (const std::exception& error) {
          problems.push_back(request.label + " " + corner + ": " + error.what());
        }
      }
    }
    run::SpiceRunner runner(workFolder, root / "build" / "cache", 0);

    // Quasi-static charge where the kit ships the corner
    runQuasiStatic(corners, quasiStaticTemplate, runner, rows, problems);

    // Real pins where it does not, then a second window for the points that failed
    std::vector<EdgeSearch> searches;
    for (size_t corner = 0; corner < corners.size(); ++corner)
      if (!corners[corner].ships)
        for (size_t pin = 0; pin < corners[corner].pins.size(); ++pin)
          for (bool rises : {true, false})
            searches.push_back({corner, pin, rises, 1, std::nullopt, ""});
    runPins(corners, searches, pinTemplate, runner, retried, false);
    runPins(corners, searches, pinTemplate, runner, retried, true);

    // Secant rounds; each round records one capacitor run of every open search or retries it once
    for (int round = 1; round <= check::CapacitanceSecant::kMostRuns + 1; ++round)
      runSubstitutes(corners, searches, pinTemplate, runner, round, retried);

    // Matched capacitors as rows, the rest as problems
    for (const auto& search : searches) {
      const auto& corner = corners[search.corner];
      const auto& pin = corner.pins[search.pin];
      std::string where = pinName(corner, pin) + " " + edgeName(search.rises);
      if (!search.failure.empty()) {
        problems.push_back(where + ": " + search.failure);
      } else if (!search.secant || !search.secant->matched()) {
        problems.push_back(where + ": " + (search.secant && search.secant->failed() ? search.secant->failure()
                                                                                  : "the capacitor search did not finish"));
      } else {
        check::CapacitanceComparison comparison{corner.library, corner.corner, pin.cell, pin.pin, edgeName(search.rises),
                                                check::CapacitanceMethod::Secant, search.rises ? pin.rise : pin.fall,
                                                search.secant->found(), search.secant->runs()};
        rows.push_back({comparison, "pin delay " + shortNumber(search.secant->targetDelay(), "s") + ", capacitor after " +
                                        std::to_string(search.secant->runs()) + " runs" +
                                        (search.windowFactor > 1 ? ", window x4" : "")});
      }
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  if (rows.empty() && problems.empty())
    problems.push_back("no pin capacitance was compared");

  // Lines, table and verdict
  std::vector<check::CapacitanceComparison> comparisons;
  for (const auto& row : rows)
    comparisons.push_back(row.comparison);
  check::CapacitanceVerdict verdict;
  try {
    verdict = check::CapacitanceCheck::judge(comparisons);
    CheckCsv csv({"library", "corner", "cell", "pin", "edge", "method", "liberty_f", "reference_f", "error_pct",
                         "bound_pct", "runs", "verdict"});
    for (const auto& row : rows) {
      const auto& comparison = row.comparison;
      std::cout << (comparison.passed() ? "PASS " : "FAIL ") << comparison.library << " " << comparison.corner << " "
                << comparison.cell << " " << comparison.pin << " " << comparison.edge << ": Liberty "
                << shortNumber(comparison.liberty, "F") << ", " << check::methodName(comparison.method) << " "
                << shortNumber(comparison.reference, "F") << ", error " << percent(comparison.error()) << ", bound "
                << percent(comparison.bound()) << " (" << row.detail << ")\n";
      csv.addRow({comparison.library, comparison.corner, comparison.cell, comparison.pin, comparison.edge,
                  check::methodName(comparison.method), CheckCsv::number(comparison.liberty),
                  CheckCsv::number(comparison.reference), CheckCsv::number(100 * comparison.error()),
                  CheckCsv::number(100 * comparison.bound()), std::to_string(comparison.runs),
                  comparison.passed() ? "pass" : "fail"});
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";

  // Summary, last
  std::string summary = "no pin capacitance was compared";
  if (verdict.worst) {
    const auto& worst = comparisons[*verdict.worst];
    summary = "worst error " + percent(verdict.worstError) + " against a bound of " + percent(worst.bound()) + " at " +
              worst.library + " " + worst.corner + " " + worst.cell + " " + worst.pin + " " + worst.edge + " (" +
              check::methodName(worst.method) + "), " + std::to_string(comparisons.size()) + " rows, " +
              std::to_string(retried) + " points retried with a window four times longer" +
              (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run");
  }
  std::cout << summary << "\n";
  return finishCheck("capacitance", verdict.passed, !problems.empty());
}

}  // namespace tavlo
