// ----------------------------------------------------------------------------
// ModelsCheckRun.cpp
// tavlo check models on one run
// ----------------------------------------------------------------------------
#include "tavlo/ModelsCheckRun.h"

#include <cmath>
#include <iostream>
#include <map>

#include "check/ModelsCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "flow/CycleStage.h"
#include "flow/LibraryKit.h"
#include "flow/RunModelLibrary.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/ArcFinder.h"
#include "measure/Corner.h"
#include "measure/LogicFunction.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "tavlo/CheckText.h"
#include "variation/VariationModels.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr double kStepsPerTransition = 50;
constexpr double kWindowFactor = 4;

// The supplies whose corners the check runs at
bool checkedSupply(double voltage) { return std::fabs(voltage - 0.4) < 1e-9 || std::fabs(voltage - 1.8) < 1e-9; }

// One deck in both forms
struct PairedDeck {
  std::string what;
  int points = 0;
  std::string kitText;
  std::string runText;
};

// One NLDM point of a cell's first arc at the middle of its written cell_rise table, the output rising
PairedDeck nldmPair(const fs::path& root, const fs::path& runFolder, const RunConfig& config,
                    const LibraryRequest& request, const LibraryKit& kit, const std::string& shortName,
                    const std::string& cornerName) {
  auto corner = measure::Corner::parse(cornerName);
  std::string cell = kit.location.cellName(shortName);

  // Function and arcs from the kit, the point from the written table
  auto kitCell = kit.readCell(shortName);
  std::vector<std::string> inputs;
  std::string output, function;
  for (const auto& pin : kitCell.pins()) {
    if (pin.direction == "input")
      inputs.push_back(pin.name);
    else if (pin.direction == "output")
      output = pin.name, function = pin.function;
  }
  auto arcs = measure::findArcs(measure::LogicFunction(function), inputs, output);
  if (arcs.empty() || arcs.front().sideStates.empty())
    throw Error(cell + " has no arc to time");
  const auto& arc = arcs.front();
  auto written = kit::LibertyReader::readFile(request.libertyFile(runFolder, cornerName));
  auto header = kit::LibertyHeader::read(*written);
  auto writtenCell = kit::KitCell::readCell(*written, cell, header);
  const kit::KitTable* delay = nullptr;
  const kit::KitTable* transition = nullptr;
  for (const auto& timing : writtenCell.requirePin(output).timings)
    if (timing.relatedPin == arc.relatedPin && !delay) {
      delay = timing.findTable("cell_rise");
      transition = timing.findTable("rise_transition");
    }
  if (!delay || !transition || delay->index1.empty() || delay->index2.empty())
    throw Error(request.libertyFile(runFolder, cornerName).string() + ": " + cell + " has no cell_rise table from " +
                arc.relatedPin);
  size_t row = delay->index1.size() / 2, column = delay->index2.size() / 2;
  double delayValue = delay->values.at(row * delay->index2.size() + column);
  double transitionValue = transition->values.at(row * transition->index2.size() + column);

  deck::StimulusPoint point;
  point.voltage = corner.voltage;
  point.slew = delay->index1[row];
  point.load = delay->index2[column];
  point.outputRises = true;
  point.inputRises = arc.timingSense == "positive_unate";
  point.sideLevels = arc.sideStates.front().levels;
  double ramp = deck::rampDuration(point.slew, kit.thresholds, point.inputRises);
  point.start = 0.05 * ramp + 0.5 * transitionValue;
  point.stop = point.start + kWindowFactor * (ramp + 3 * (delayValue + transitionValue));
  point.maxStep = transitionValue / kStepsPerTransition;

  // The same deck on both libraries
  auto deckTemplate = deck::DeckTemplate::load(root / "templates" / "nldm_arc.sp");
  auto netlist = kit.netlistInclude(shortName, runFolder);
  auto ports = kit.ports(shortName);
  if (!request.netlists.empty()) {
    fs::path file = root / request.netlists / (cell + ".spice");
    netlist = run::SpiceRunner::includePath(file, runFolder / "work");
    ports = netlist::SpiceLibrary(file).subcircuit(cell).ports;
  }
  std::string name = "models_" + request.label + "_" + shortName + "_" + cornerName;
  deck::NldmDeck nldm(name, cell, ports, inputs, arc.relatedPin, output);
  deck::CircuitSetting kitCircuit{kit.location.modelLibrary(), corner.process, netlist, corner.temperature};
  deck::CircuitSetting runCircuit{runModelInclude(root, config.name, runFolder / "work"), corner.process, netlist,
                                  corner.temperature};
  return {cell + " at " + cornerName, 1, nldm.arcText(deckTemplate, kitCircuit, kit.thresholds, {point}),
          nldm.arcText(deckTemplate, runCircuit, kit.thresholds, {point})};
}

}  // namespace

int runModelsCheck(const fs::path& root, const RunConfig& config) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "models.csv";
  std::vector<std::string> problems;
  std::vector<check::ModelsComparison> comparisons;

  try {
    fs::remove(csvFile);
    run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", 0);
    std::vector<PairedDeck> pairs;

    // One NLDM point per cell at 0.40 and 1.80 V
    for (const auto& request : config.libraries) {
      if (request.cells.empty())
        continue;
      LibraryRequest kitRequest = request;
      kitRequest.netlists.clear();
      auto kit = LibraryKit::open(kitRequest, runFolder);
      for (const auto& corner : request.corners) {
        if (!checkedSupply(measure::Corner::parse(corner).voltage))
          continue;
        for (const auto& cell : request.cells) {
          try {
            pairs.push_back(nldmPair(root, runFolder, config, request, *kit, cell, corner));
          } catch (const std::exception& error) {
            problems.push_back(request.label + " " + cell + " " + corner + ": " + error.what());
          }
        }
      }
    }

    // The chain with one Monte Carlo sample, on the kit's files whole and on the run's
    if (config.monteCarlo) {
      auto plans = planChains(root, config, runner);
      auto kitLibrary = kit::KitLocation::find(config.findLibrary(config.monteCarlo->libraries.front()).name).modelLibrary();
      variation::VariationModels kitModels(kitLibrary, "tt", variation::VariationModels::cellLegacyDevices());
      fs::path kitModelsFile = runFolder / "checks" / "models" / "kit_models.lib";
      writeTextFile(kitModelsFile, kitModels.text());
      auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");
      std::vector<variation::ChainSample> samples{{0, config.monteCarlo->seed}};
      for (const auto& plan : plans) {
        std::string name = "models_chain_" + plan.library + "_" + plan.corners.front();
        auto kitCircuit = plan.circuit;
        kitCircuit.models = run::SpiceRunner::includePath(kitModelsFile, runFolder / "work");
        pairs.push_back({plan.library + " chain sample 0 at " + plan.corners.front(), 1,
                         plan.deck(name).monteCarloText(chainTemplate, kitCircuit, {plan.points.front()}, samples),
                         plan.deck(name).monteCarloText(chainTemplate, plan.circuit, {plan.points.front()}, samples)});
      }
    }

    // Both forms of every deck, in one pool
    std::vector<run::DeckJob> jobs;
    for (size_t index = 0; index < pairs.size(); ++index) {
      jobs.push_back({"models_kit_" + std::to_string(index), pairs[index].kitText, pairs[index].points});
      jobs.push_back({"models_run_" + std::to_string(index), pairs[index].runText, pairs[index].points});
    }
    auto outcomes = runner.run(jobs, "models");
    for (size_t index = 0; index < pairs.size(); ++index) {
      try {
        auto compared = check::ModelsCheck::compare(pairs[index].what, outcomes[2 * index].result,
                                                    outcomes[2 * index + 1].result, pairs[index].points);
        comparisons.insert(comparisons.end(), compared.begin(), compared.end());
      } catch (const std::exception& error) {
        problems.push_back(error.what());
      }
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  // Lines, table and verdict
  int differing = 0;
  CheckCsv csv({"deck", "point", "field", "kit", "run", "verdict"});
  for (const auto& comparison : comparisons) {
    differing += comparison.identical() ? 0 : 1;
    std::cout << (comparison.identical() ? "SAME " : "DIFF ") << comparison.deck << " point " << comparison.point
              << " " << comparison.field << ": kit " << comparison.kitText << ", run " << comparison.runText << "\n";
    csv.addRow({comparison.deck, std::to_string(comparison.point), comparison.field, comparison.kitText,
                comparison.runText, comparison.identical() ? "same" : "differs"});
  }
  try {
    csv.write(csvFile);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";
  std::cout << comparisons.size() << " echoed values compared, " << differing << " differ"
            << (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run") << "\n";
  return finishCheck("models", check::ModelsCheck::judge(comparisons), !problems.empty() || comparisons.empty());
}

}  // namespace tavlo
