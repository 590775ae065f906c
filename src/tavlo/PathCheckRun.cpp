// ----------------------------------------------------------------------------
// PathCheckRun.cpp
// tavlo check paths on one run's written libraries
// ----------------------------------------------------------------------------
#include "tavlo/PathCheckRun.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>

#include "check/PathDeck.h"
#include "check/PathJudge.h"
#include "check/PathLiberty.h"
#include "check/StaPathReport.h"
#include "check/StructuralDesign.h"
#include "check/TimedPath.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "flow/WrittenLibraries.h"
#include "kit/KitLocation.h"
#include "measure/Corner.h"
#include "measure/DriverShapeTable.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CheckText.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr const char* kDesign = "designs/timed_path.v";
constexpr const char* kDesignLibrary = "sky130_fd_sc_hd";  // the library whose cell names the design uses
constexpr const char* kScript = "sta/path_delay.tcl";
constexpr const char* kTemplate = "templates/timed_path.sp";

// Transient window: the input edge and four times the slower STA delay, so that an ngspice delay of four
// times the STA one still ends inside it. Largest step: a fiftieth of the mean STA stage delay.
constexpr double kWindowFactor = 4;
constexpr double kStepsPerStage = 50;

// One library and corner that OpenSTA timed, with its ngspice deck
struct PathCase {
  std::string library;
  std::string corner;
  size_t stages = 0;
  double inputSlew = 0;   // s
  double outputLoad = 0;  // F
  std::string pointChoice;
  check::StaPathReport sta;
  run::DeckJob job;
};

struct CheckedRow {
  check::PathDelayRow row;
  const PathCase* origin = nullptr;
};

// One library's design, its Verilog file, its cells' netlists and its driver table
struct LibraryDesign {
  check::StructuralDesign design;
  fs::path verilog;
  std::map<std::string, check::CellNetlist> netlists;
  kit::KitLocation location;
  std::optional<std::vector<measure::DriverCorner>> drivers;
  std::string driverProblem;  // why the driver table could not be read
};

// The design in the library's cell names, written for OpenSTA, with the netlists that its decks included and
// the driver table, which only the corners that the kit does not ship need
LibraryDesign prepareLibrary(const check::StructuralDesign& design, const check::WrittenLibrary& library,
                             const fs::path& runFolder) {
  LibraryDesign prepared{design.withLibrary(kDesignLibrary, library.kitLibrary),
                         runFolder / "checks" / "paths" / (library.label + ".v"),
                         {},
                         kit::KitLocation::find(library.kitLibrary),
                         std::nullopt,
                         {}};
  writeTextFile(prepared.verilog, prepared.design.text());
  for (const auto& cell : prepared.design.cells()) {
    auto file = library.netlists.find(cell);
    if (std::find(library.cells.begin(), library.cells.end(), cell) == library.cells.end() ||
        file == library.netlists.end())
      throw Error("the run did not characterise " + cell);
    netlist::SpiceLibrary spice(file->second);
    prepared.netlists[cell] = {run::SpiceRunner::includePath(file->second, runFolder / "work"), spice.subcircuit(cell).ports};
  }
  try {
    prepared.drivers = measure::DriverShapeTable::read(runFolder / "tables" / ("driver_" + library.label + ".csv"));
  } catch (const std::exception& error) {
    prepared.driverProblem = error.what();
  }
  return prepared;
}

// The kit's ramp where the kit ships the corner, and the library's FO4 driver waveform elsewhere
deck::DriverWaveform cornerWaveform(const LibraryDesign& prepared, const std::string& corner) {
  if (prepared.location.shipsCorner(corner))
    return deck::DriverWaveform::ramp();
  if (!prepared.drivers)
    throw Error("the driver table could not be read: " + prepared.driverProblem);
  return measure::DriverShapeTable::findCorner(*prepared.drivers, corner).waveform();
}

// OpenSTA at one corner, then the ngspice deck of the same path at the same point
PathCase timeCorner(const fs::path& root, const fs::path& runFolder, const check::WrittenLibrary& library,
                    const check::WrittenCorner& corner, const LibraryDesign& prepared,
                    const deck::DeckTemplate& deckTemplate) {
  // Liberty header, pins and the check's point
  auto liberty = check::PathLiberty::read(corner.liberty, prepared.design.cells(), library.kitLibrary + "__inv_1");
  auto named = measure::Corner::parse(corner.name);
  if (!nearlyEqual(liberty.voltage(), named.voltage) || !nearlyEqual(liberty.temperature(), named.temperature))
    throw Error(corner.liberty.filename().string() + " gives " + formatNumber(liberty.voltage()) + " V and " +
                formatNumber(liberty.temperature()) + " C, not the corner's");
  check::TimedPath path(prepared.design, liberty.cells());
  auto waveform = cornerWaveform(prepared, corner.name);

  // OpenSTA, with the same slew for both edges
  check::StaPathRequest request;
  request.script = root / kScript;
  request.liberty = corner.liberty;
  request.verilog = prepared.verilog;
  request.top = prepared.design.name();
  request.input = path.input();
  request.output = path.output();
  request.inputSlewRise = liberty.inputSlew() / liberty.timeScale();
  request.inputSlewFall = request.inputSlewRise;
  request.outputLoad = liberty.outputLoad() / liberty.capacitanceScale();
  request.log = runFolder / "checks" / "paths" / (library.label + "_" + corner.name + ".sta.txt");
  auto sta = check::StaPathReport::run(request);
  for (bool inputRises : {true, false}) {
    const auto& delay = inputRises ? sta.rise : sta.fall;
    if (delay.stages != int(path.stages().size()))
      throw Error("OpenSTA timed " + std::to_string(delay.stages) + " stages, not " +
                  std::to_string(path.stages().size()));
    if (delay.outputRises != path.outputRises(inputRises))
      throw Error(std::string("OpenSTA's output edge for a ") + (inputRises ? "rising" : "falling") +
                  " input is not the one that the Liberty arcs give");
  }

  // ngspice deck, whose input is the corner's driver waveform at OpenSTA's slew
  double edgeDuration = std::max(waveform.edge(liberty.inputSlew(), liberty.thresholds(), true).duration,
                                 waveform.edge(liberty.inputSlew(), liberty.thresholds(), false).duration);
  check::PathStimulus stimulus;
  stimulus.slew = liberty.inputSlew();
  stimulus.load = liberty.outputLoad();
  stimulus.start = 0.1 * edgeDuration;
  stimulus.stop = stimulus.start + edgeDuration + kWindowFactor * std::max(sta.rise.delay, sta.fall.delay);
  stimulus.maxStep = std::min(sta.rise.delay, sta.fall.delay) / double(path.stages().size()) / kStepsPerStage;
  stimulus.waveform = waveform;
  if (!fs::is_regular_file(library.models))
    throw Error(library.models.string() + " does not exist: the run's model library is written by tavlo run");
  check::PathCircuit circuit{run::SpiceRunner::includePath(library.models, runFolder / "work"), named.modelSection(),
                             named.temperature, named.voltage};
  std::string name = "paths_" + library.label + "_" + corner.name;
  check::PathDeck deck(name, prepared.design, path, prepared.netlists);

  PathCase timed{library.label, corner.name, path.stages().size(), liberty.inputSlew(), liberty.outputLoad(),
                 liberty.pointChoice(), sta, {}};
  timed.job = {name, deck.text(deckTemplate, circuit, liberty.thresholds(), stimulus), check::PathDeck::kPoints};
  return timed;
}

// One row per edge of every deck whose point gave a delay; every other point is a problem
std::vector<CheckedRow> simulate(const std::vector<PathCase>& cases, const fs::path& root, const fs::path& runFolder,
                                 std::vector<std::string>& problems) {
  std::vector<run::DeckJob> jobs;
  for (const auto& timed : cases)
    jobs.push_back(timed.job);
  run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", 0);
  auto outcomes = runner.run(jobs, "paths");

  std::vector<CheckedRow> checked;
  for (size_t index = 0; index < outcomes.size(); ++index) {
    const auto& outcome = outcomes[index];
    const PathCase& origin = cases[index];
    for (int point = 0; point < check::PathDeck::kPoints; ++point) {
      std::string edge = point == 0 ? "rise" : "fall";
      const auto& result = outcome.result.points.at(point);
      if (result.failed) {
        std::string reason = result.reason;
        for (const auto& error : outcome.result.errors)
          reason += "; " + error;
        problems.push_back(origin.library + " " + origin.corner + " " + edge + ": ngspice gave no delay (" + reason +
                           ")");
        continue;
      }
      const auto& sta = point == 0 ? origin.sta.rise : origin.sta.fall;
      checked.push_back({{origin.library, origin.corner, edge, sta.delay, result.value("delay")}, &origin});
    }
  }
  return checked;
}

}  // namespace

int runPathCheck(const std::filesystem::path& root, const RunConfig& config) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "paths.csv";
  std::vector<std::string> problems;
  std::vector<PathCase> cases;
  std::vector<CheckedRow> checked;

  // OpenSTA at every corner of every library; a library or corner that fails is a problem, and the rest go on
  try {
    fs::remove(csvFile);
    auto design = check::StructuralDesign::read(root / kDesign);
    auto deckTemplate = deck::DeckTemplate::load(root / kTemplate);
    for (const auto& library : writtenLibraries(root, config)) {
      LibraryDesign prepared;
      try {
        prepared = prepareLibrary(design, library, runFolder);
      } catch (const std::exception& error) {
        problems.push_back(library.label + ": " + error.what());
        continue;
      }
      for (const auto& corner : library.corners) {
        try {
          cases.push_back(timeCorner(root, runFolder, library, corner, prepared, deckTemplate));
        } catch (const std::exception& error) {
          problems.push_back(library.label + " " + corner.name + ": " + error.what());
        }
      }
    }

    // ngspice, every deck in one pool
    checked = simulate(cases, root, runFolder, problems);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  // Rows, table and verdict
  std::vector<check::PathDelayRow> rows;
  for (const auto& entry : checked)
    rows.push_back(entry.row);
  check::PathVerdict verdict;
  try {
    verdict = check::PathJudge::judge(rows);
    CheckCsv csv({"library", "corner", "edge", "stages", "input_slew", "output_load", "sta_delay",
                         "spice_delay", "error_pct"});
    for (const auto& entry : checked) {
      const auto& row = entry.row;
      const auto& origin = *entry.origin;
      std::cout << row.library << " " << row.corner << " " << row.edge << ": STA " << shortNumber(row.staDelay, "s")
                << ", ngspice " << shortNumber(row.spiceDelay, "s") << ", error " << percent(row.error())
                << " (slew " << shortNumber(origin.inputSlew, "s") << ", load " << shortNumber(origin.outputLoad, "F")
                << " from " << origin.pointChoice << ", " << origin.stages << " stages)\n";
      csv.addRow({row.library, row.corner, row.edge, std::to_string(origin.stages),
                  CheckCsv::number(origin.inputSlew), CheckCsv::number(origin.outputLoad),
                  CheckCsv::number(row.staDelay), CheckCsv::number(row.spiceDelay),
                  CheckCsv::number(100 * row.error())});
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";

  bool passed = verdict.passed && problems.empty();
  std::string worst = "no path was timed by both OpenSTA and ngspice";
  if (verdict.worst) {
    const auto& row = rows[*verdict.worst];
    worst = "worst error " + percent(verdict.worstError) + " at " + row.library + " " + row.corner + " " + row.edge;
  }
  std::cout << "PATHS " << (passed ? "PASS" : "FAIL") << ": " << worst << ", bound "
            << percent(check::PathJudge::kBound) << ", " << rows.size() << " rows"
            << (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run") << "\n";
  return passed ? 0 : 1;
}

}  // namespace tavlo
