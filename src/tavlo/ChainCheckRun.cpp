// ----------------------------------------------------------------------------
// ChainCheckRun.cpp
// tavlo check chain on one run's inv_1 tables
// ----------------------------------------------------------------------------
#include "tavlo/ChainCheckRun.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <optional>

#include "check/ChainCheck.h"
#include "check/LoadedChainDeck.h"
#include "check/PathLiberty.h"
#include "check/StaPathReport.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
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

constexpr const char* kInverter = "inv_1";
constexpr const char* kScript = "sta/path_delay.tcl";
constexpr const char* kTemplate = "templates/loaded_chain.sp";

// Transient window: the input edge, then two mean FO4 20% to 80% times per stage. An hd stage at 0.40 V took
// 1.33 of them, so the window holds a chain 1.5 times slower. Largest step: a fifth of the faster FO4 20% to
// 80% time with the trapezoidal rule, as in the chain pass, and the edge starts after one such time. At hd
// 0.40 V that moved the delays by 0.04% and the end slews by 0.1% (rise) and 0.8% (fall) from gear at a
// twentieth, in a third of the time. A point that misses a crossing runs once more with a window four times
// longer.
constexpr double kWindowTransitionsPerStage = 2;
constexpr double kStepsPerTransition = 5;
constexpr double kRetryWindowFactor = 4;

std::string wallTime(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.1f s", value);
  return text;
}

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

// One library's chain: its inverter as the run's decks included it, its Verilog and its driver table
struct LibraryChain {
  std::string label;
  std::string inverter;
  std::vector<std::string> ports;
  fs::path netlist;  // as a deck in the worker folders includes it
  fs::path models;
  check::StructuralDesign design;
  fs::path verilog;
  std::optional<std::vector<measure::DriverCorner>> drivers;
  std::string driverProblem;  // why the driver table could not be read
};

// One library at one corner that OpenSTA timed, with what its deck needs and what ngspice measured
struct ChainCase {
  std::string library;
  std::string corner;
  std::string inverter;
  std::vector<std::string> ports;
  double voltage = 0;
  double slewDerate = 0;
  deck::CircuitSetting setting;
  deck::Thresholds thresholds;
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();
  double riseSlew = 0;  // s, Liberty slews of the FO4 edges
  double fallSlew = 0;
  double start = 0;     // s
  double stop = 0;      // s
  double maxStep = 0;   // s
  check::StaPathReport sta;
  std::optional<check::ChainEdge> rise;
  std::optional<check::ChainEdge> fall;
  std::string failure;  // why ngspice gave no comparison

  double slew(bool rises) const { return rises ? riseSlew : fallSlew; }
  std::optional<check::ChainEdge>& measured(bool rises) { return rises ? rise : fall; }
};

// One ngspice deck and how long it ran
struct DeckTime {
  std::string name;
  int transients = 0;
  bool fromCache = false;
  double seconds = 0;
};

// The inverter, its netlist as the run prepared it, the chain's Verilog and the driver table
LibraryChain prepareLibrary(const check::WrittenLibrary& library, const fs::path& runFolder,
                            const fs::path& workFolder, int stages) {
  LibraryChain chain;
  chain.label = library.label;
  chain.inverter = kit::KitLocation::find(library.kitLibrary).cellName(kInverter);
  auto file = library.netlists.find(chain.inverter);
  if (file == library.netlists.end())
    throw Error("the run did not characterise " + chain.inverter);
  chain.ports = netlist::SpiceLibrary(file->second).subcircuit(chain.inverter).ports;
  chain.netlist = run::SpiceRunner::includePath(file->second, workFolder);
  if (!fs::is_regular_file(library.models))
    throw Error(library.models.string() + " does not exist: the run's model library is written by tavlo run");
  chain.models = run::SpiceRunner::includePath(library.models, workFolder);
  chain.design = check::ChainCheck::design(chain.inverter, stages);
  chain.verilog = runFolder / "checks" / "chain" / (library.label + ".v");
  writeTextFile(chain.verilog, chain.design.text());
  try {
    chain.drivers = measure::DriverShapeTable::read(runFolder / "tables" / ("driver_" + library.label + ".csv"));
  } catch (const std::exception& error) {
    chain.driverProblem = error.what();
  }
  return chain;
}

// The written Liberty file, the corner's FO4 edges and OpenSTA on the chain
ChainCase timeCorner(const fs::path& root, const fs::path& runFolder, const LibraryChain& chain,
                     const check::WrittenCorner& corner, int stages) {
  // Liberty header and the inverter's arc
  auto named = measure::Corner::parse(corner.name);
  auto liberty = check::PathLiberty::read(corner.liberty, {chain.inverter}, chain.inverter);
  if (!nearlyEqual(liberty.voltage(), named.voltage) || !nearlyEqual(liberty.temperature(), named.temperature))
    throw Error(corner.liberty.filename().string() + " gives " + formatNumber(liberty.voltage()) + " V and " +
                formatNumber(liberty.temperature()) + " C, not the corner's");
  check::ChainCheck::requireThresholds(liberty.thresholds(), corner.liberty.string());
  const auto& inverting = liberty.cells().at(chain.inverter).inverting;
  auto arc = inverting.find("A");
  if (arc == inverting.end() || !arc->second)
    throw Error(corner.liberty.filename().string() + ": " + chain.inverter + " has no inverting arc from A");

  // FO4 edges of the driver table
  if (!chain.drivers)
    throw Error("the driver table could not be read: " + chain.driverProblem);
  const auto& driver = measure::DriverShapeTable::findCorner(*chain.drivers, corner.name);
  ChainCase timed;
  timed.library = chain.label;
  timed.corner = corner.name;
  timed.inverter = chain.inverter;
  timed.ports = chain.ports;
  timed.voltage = named.voltage;
  timed.slewDerate = liberty.thresholds().slewDerate;
  timed.setting = {chain.models, named.modelSection(), chain.netlist, named.temperature};
  timed.thresholds = liberty.thresholds();
  timed.waveform = driver.waveform();
  timed.riseSlew = driver.fo4Slew(true, timed.slewDerate);
  timed.fallSlew = driver.fo4Slew(false, timed.slewDerate);

  // Window and step from the FO4 20% to 80% times
  double riseTime = timed.riseSlew * timed.slewDerate;
  double fallTime = timed.fallSlew * timed.slewDerate;
  double edgeDuration = std::max(timed.waveform.edge(timed.riseSlew, timed.thresholds, true).duration,
                                 timed.waveform.edge(timed.fallSlew, timed.thresholds, false).duration);
  timed.maxStep = std::min(riseTime, fallTime) / kStepsPerTransition;
  timed.start = std::min(riseTime, fallTime);
  timed.stop = timed.start + edgeDuration + kWindowTransitionsPerStage * stages * 0.5 * (riseTime + fallTime);

  // OpenSTA with each edge's own slew; every load is an instance, so the output port's own load is 0
  check::StaPathRequest request;
  request.script = root / kScript;
  request.liberty = corner.liberty;
  request.verilog = chain.verilog;
  request.top = chain.design.name();
  request.input = chain.design.inputs().at(0);
  request.output = chain.design.outputs().at(0);
  request.inputSlewRise = timed.riseSlew / liberty.timeScale();
  request.inputSlewFall = timed.fallSlew / liberty.timeScale();
  request.outputLoad = 0;
  request.log = runFolder / "checks" / "chain" / (chain.label + "_" + corner.name + ".sta.txt");
  timed.sta = check::StaPathReport::run(request);
  return timed;
}

std::string deckName(const ChainCase& timed, bool retry) {
  return "chain_" + timed.library + "_" + timed.corner + (retry ? "_window4" : "");
}

// One deck per case with the edges that have no result yet; a failed deck fails its case, and a missed
// crossing is left for the retry or, in the retry, fails its case
void simulate(std::vector<ChainCase>& cases, const deck::DeckTemplate& deckTemplate, run::SpiceRunner& runner,
              int stages, bool retry, std::vector<DeckTime>& times) {
  std::vector<run::DeckJob> jobs;
  std::vector<size_t> origins;
  std::vector<std::vector<bool>> edges;
  for (size_t index = 0; index < cases.size(); ++index) {
    auto& timed = cases[index];
    if (!timed.failure.empty())
      continue;
    std::vector<check::ChainTransient> transients;
    std::vector<bool> inputEdges;
    for (bool rises : {true, false}) {
      if (timed.measured(rises))
        continue;
      double stop = retry ? timed.start + kRetryWindowFactor * (timed.stop - timed.start) : timed.stop;
      transients.push_back({rises, timed.slew(rises), timed.start, stop, timed.maxStep});
      inputEdges.push_back(rises);
    }
    if (transients.empty())
      continue;
    try {
      check::LoadedChainDeck deck(deckName(timed, retry), timed.inverter, timed.ports, stages);
      jobs.push_back({deckName(timed, retry),
                      deck.text(deckTemplate, timed.setting, timed.thresholds, timed.voltage, timed.waveform,
                                transients),
                      int(transients.size())});
      origins.push_back(index);
      edges.push_back(inputEdges);
    } catch (const std::exception& error) {
      timed.failure = error.what();
    }
  }
  if (jobs.empty())
    return;
  auto outcomes = runner.run(jobs, "chain");

  for (size_t job = 0; job < jobs.size(); ++job) {
    const auto& outcome = outcomes[job];
    auto& timed = cases[origins[job]];
    times.push_back({outcome.name, jobs[job].expectedPoints, outcome.fromCache, outcome.seconds});
    if (outcome.result.failed) {
      timed.failure = run::describeFailure(outcome);
      continue;
    }
    for (size_t point = 0; point < edges[job].size(); ++point) {
      bool rises = edges[job][point];
      const auto& result = outcome.result.points.at(int(point));
      if (result.failed) {
        if (retry)
          timed.failure = "deck " + outcome.name + ": the " + edgeName(rises) +
                          " input missed a crossing in a window four times longer (" + result.reason + ")";
        continue;
      }
      try {
        if (result.fields.count("edge") == 0 || result.fields.at("edge") != edgeName(rises))
          throw Error("point " + std::to_string(point) + " is not the " + edgeName(rises) + " input");
        double delay = result.value("delay");
        if (!(delay > 0))
          throw Error("the " + edgeName(rises) + " input gave a delay that is not positive");
        double endSlew = check::ChainCheck::endSlew(result.value("transition"), timed.slewDerate);
        timed.measured(rises) = check::ChainEdge{timed.slew(rises), delay, endSlew};
      } catch (const std::exception& error) {
        timed.failure = "deck " + outcome.name + ": " + error.what();
      }
    }
  }
}

}  // namespace

int runChainCheck(const fs::path& root, const RunConfig& config) {
  return runChainCheck(root, config, check::ChainCheck::kStages);
}

int runChainCheck(const fs::path& root, const RunConfig& config, int stages) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "chain.csv";
  fs::path workFolder = runFolder / "checks" / "chain" / "work";
  std::vector<std::string> problems;
  std::vector<check::ChainComparison> comparisons;
  std::vector<DeckTime> times;

  // Every library with inv_1 at each corner that the kit does not ship; a library or corner that fails is a
  // problem, and the rest go on
  try {
    fs::remove(csvFile);
    auto deckTemplate = deck::DeckTemplate::load(root / kTemplate);
    std::vector<ChainCase> cases;
    for (const auto& library : writtenLibraries(root, config)) {
      auto location = kit::KitLocation::find(library.kitLibrary);
      if (std::find(library.cells.begin(), library.cells.end(), location.cellName(kInverter)) == library.cells.end()) {
        std::cout << library.label << ": no inv_1, not compared\n";
        continue;
      }
      std::vector<check::WrittenCorner> corners;
      for (const auto& corner : library.corners) {
        if (location.shipsCorner(corner.name))
          std::cout << library.label << " " << corner.name << ": the kit ships this corner, not compared\n";
        else
          corners.push_back(corner);
      }
      if (corners.empty())
        continue;

      LibraryChain chain;
      try {
        chain = prepareLibrary(library, runFolder, workFolder, stages);
      } catch (const std::exception& error) {
        problems.push_back(library.label + ": " + error.what());
        continue;
      }
      for (const auto& corner : corners) {
        try {
          cases.push_back(timeCorner(root, runFolder, chain, corner, stages));
        } catch (const std::exception& error) {
          problems.push_back(library.label + " " + corner.name + ": " + error.what());
        }
      }
    }

    // ngspice, every deck in one pool, then once more with a longer window for missed crossings
    run::SpiceRunner runner(workFolder, root / "build" / "cache", 0);
    simulate(cases, deckTemplate, runner, stages, false, times);
    simulate(cases, deckTemplate, runner, stages, true, times);
    for (const auto& timed : cases) {
      if (!timed.failure.empty()) {
        problems.push_back(timed.library + " " + timed.corner + ": " + timed.failure);
        continue;
      }
      if (!timed.rise || !timed.fall) {
        problems.push_back(timed.library + " " + timed.corner + ": ngspice gave no result for an edge");
        continue;
      }
      try {
        auto compared = check::ChainCheck::compare(timed.library, timed.corner, *timed.rise, *timed.fall, timed.sta,
                                                   stages);
        comparisons.insert(comparisons.end(), compared.begin(), compared.end());
      } catch (const std::exception& error) {
        problems.push_back(timed.library + " " + timed.corner + ": " + error.what());
      }
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  if (comparisons.empty() && problems.empty())
    problems.push_back("no chain was timed by OpenSTA and ngspice and compared");

  // Deck times
  for (const auto& time : times)
    std::cout << "deck " << time.name << ": " << time.transients << " transients, "
              << (time.fromCache ? "from the cache" : wallTime(time.seconds)) << "\n";

  // Lines, table and verdict
  check::ChainVerdict verdict;
  try {
    verdict = check::ChainCheck::judge(comparisons);
    CheckCsv csv({"library", "corner", "edge", "input_slew_s", "sta_delay_s", "spice_delay_s",
                         "delay_error_pct", "sta_slew_s", "spice_slew_s", "slew_error_pct", "bound_pct", "verdict"});
    for (const auto& comparison : comparisons) {
      std::cout << (comparison.passed() ? "PASS " : "FAIL ") << comparison.library << " " << comparison.corner
                << " " << comparison.edge << ": delay STA " << shortNumber(comparison.staDelay, "s") << ", ngspice "
                << shortNumber(comparison.spiceDelay, "s") << ", error " << percent(comparison.delayError()) << "; end slew STA "
                << shortNumber(comparison.staSlew, "s") << ", ngspice " << shortNumber(comparison.spiceSlew, "s") << ", error "
                << percent(comparison.slewError()) << " (input slew " << shortNumber(comparison.inputSlew, "s") << ")\n";
      csv.addRow({comparison.library, comparison.corner, comparison.edge, CheckCsv::number(comparison.inputSlew),
                  CheckCsv::number(comparison.staDelay), CheckCsv::number(comparison.spiceDelay),
                  CheckCsv::number(100 * comparison.delayError()), CheckCsv::number(comparison.staSlew),
                  CheckCsv::number(comparison.spiceSlew), CheckCsv::number(100 * comparison.slewError()),
                  CheckCsv::number(100 * check::ChainCheck::kBound), comparison.passed() ? "pass" : "fail"});
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";

  // Summary, last
  std::string summary = "no chain was timed by OpenSTA and ngspice and compared";
  if (verdict.worstDelay && verdict.worstSlew) {
    const auto& delay = comparisons[*verdict.worstDelay];
    const auto& slew = comparisons[*verdict.worstSlew];
    summary = "worst delay error " + percent(verdict.worstDelayError) + " at " + delay.library + " " + delay.corner +
              " " + delay.edge + ", worst end slew error " + percent(verdict.worstSlewError) + " at " + slew.library +
              " " + slew.corner + " " + slew.edge + ", bound " + percent(check::ChainCheck::kBound) + ", " +
              std::to_string(comparisons.size()) + " rows" +
              (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run");
  }
  std::cout << summary << "\n";
  return finishCheck("chain", verdict.passed, !problems.empty());
}

}  // namespace tavlo
