// ----------------------------------------------------------------------------
// FailureStage.cpp
// tavlo failures: nominal chain and failure benches
// ----------------------------------------------------------------------------
#include "flow/FailureStage.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <memory>

#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "deck/DeckText.h"
#include "flow/LibraryKit.h"
#include "flow/MarginStage.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "margins/MarginTable.h"
#include "measure/Corner.h"
#include "measure/LogicFunction.h"
#include "measure/SlewPilot.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "variation/ChainDeck.h"
#include "variation/FailureBench.h"
#include "variation/FailureJudge.h"
#include "variation/PhaseSequence.h"

#include "flow/RunModelLibrary.h"

namespace tavlo {

const char* const kPhaseTimeSource =
    "nominal delay of the library's 50-stage FO4 chain without variation";

namespace {

namespace fs = std::filesystem;

constexpr const char* kInverter = "inv_1";

}  // namespace

std::pair<variation::PhaseSequence, std::string> benchSequence(const kit::KitCell& cell) {
  if (cell.latch()) {
    const auto& latch = *cell.latch();
    bool activeHigh = latch.enable.rfind('!', 0) != 0;
    std::string enable = activeHigh ? latch.enable : latch.enable.substr(1);
    const kit::KitPin* output = nullptr;
    for (const auto& pin : cell.pins())
      if (pin.direction == "output" && !latch.names.empty() && pin.function == latch.names[0])
        output = &pin;
    if (!output)
      throw Error(cell.name() + ": no output pin holds the latch's state " +
                  (latch.names.empty() ? std::string("(unnamed)") : latch.names[0]));
    return {variation::PhaseSequence::latch(latch.dataIn, enable, activeHigh), output->name};
  }
  std::vector<std::string> inputs;
  const kit::KitPin* output = nullptr;
  for (const auto& pin : cell.pins()) {
    if (pin.direction == "input")
      inputs.push_back(pin.name);
    else if (pin.direction == "output") {
      if (output)
        throw Error(cell.name() + " has more than one output, which the bench does not cover");
      output = &pin;
    }
  }
  if (!output || output->function.empty())
    throw Error(cell.name() + " has no output with a function");
  return {variation::PhaseSequence::combinational(inputs, measure::LogicFunction(output->function)), output->name};
}


const std::vector<std::string>& levelColumns() {
  static const std::vector<std::string> names{"library", "cell",  "corner", "supply_v", "temperature_c",
                                              "phase",   "phase_name", "pin", "logic", "level_v"};
  return names;
}

namespace {

// One library at one process and temperature, through pilot, chain and benches
struct ConditionRun {
  const LibraryRequest* request = nullptr;
  std::string conditionName;  // tt_025C
  std::vector<measure::Corner> members;
  deck::CircuitSetting circuit;
  std::string inverter;
  std::vector<std::string> inverterPorts;
  std::vector<variation::ChainPoint> chainPoints;
  std::map<int, ChainResult> chains;
};

}  // namespace

FailureOutcome runFailureStage(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  if (!config.failures)
    throw Error(config.name + ": the run configuration has no [failures]");
  fs::path runFolder = root / "build" / config.name;
  auto margins = margins::MarginTable::read(marginTablePath(root, config));
  auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");
  auto benchTemplate = deck::DeckTemplate::load(root / "templates" / "failure_bench.sp");
  FailureOutcome outcome;

  std::vector<measure::Corner> corners;
  for (const auto& name : config.failures->corners) {
    corners.push_back(measure::Corner::parse(name));
    margins.find(corners.back().voltage, corners.back().temperature);
  }
  std::map<std::pair<std::string, double>, std::vector<measure::Corner>> conditions;
  for (const auto& corner : corners)
    conditions[{corner.process, corner.temperature}].push_back(corner);

  // Kit data, netlists and the pilot of each library and condition
  std::vector<std::unique_ptr<LibraryKit>> libraries;
  std::vector<ConditionRun> runs;
  for (const auto& request : config.libraries) {
    if (request.failureCells.empty())
      continue;
    auto context = LibraryKit::open(request, runFolder);
    std::string inverter = context->location.cellName(kInverter);
    auto inverterPorts = context->ports(kInverter);
    auto inverterNetlist = context->netlistInclude(kInverter, runFolder);
    auto inverterCell = context->readCell(kInverter);

    for (const auto& [condition, members] : conditions) {
      ConditionRun conditionRun;
      conditionRun.request = &request;
      conditionRun.conditionName = members[0].name.substr(0, members[0].name.rfind('_'));
      conditionRun.members = members;
      conditionRun.circuit = {runModelInclude(root, config.name, runFolder / "work"), condition.first, inverterNetlist,
                              condition.second};
      conditionRun.inverter = inverter;
      conditionRun.inverterPorts = inverterPorts;
      std::vector<double> voltages;
      for (const auto& corner : members)
        voltages.push_back(corner.voltage);

      // Time scale from the fanout-of-four pilot
      measure::SlewPilot pilot(runner, root / "templates", conditionRun.circuit, context->thresholds);
      auto slews = pilot.measure("chain_pilot_" + request.label + "_" + conditionRun.conditionName, inverter,
                                 inverterPorts, voltages, kitLeastSlew(inverterCell));
      outcome.decks += 1;
      for (size_t index = 0; index < members.size(); ++index) {
        const auto& row = margins.find(members[index].voltage, members[index].temperature);
        const auto& slew = slews.at(members[index].voltage);
        conditionRun.chainPoints.push_back(variation::ChainDeck::planPoint(
            int(index), members[index].voltage, row.vol, row.voh, slew.mean() * context->thresholds.slewDerate,
            std::min(slew.rise, slew.fall) * context->thresholds.slewDerate));
      }
      runs.push_back(conditionRun);
    }
    libraries.push_back(std::move(context));
  }
  if (libraries.empty())
    throw Error(config.name + ": no library lists failure_cells");

  // Chains, one deck per library and supply
  std::vector<NominalChainJob> chainJobs;
  std::vector<std::pair<ConditionRun*, int>> chainPlaces;
  for (auto& conditionRun : runs)
    for (const auto& point : conditionRun.chainPoints) {
      chainJobs.push_back({conditionRun.request->label, conditionRun.members[point.id].name, conditionRun.inverter,
                           conditionRun.inverterPorts, conditionRun.circuit, point});
      chainPlaces.push_back({&conditionRun, point.id});
    }
  auto chainResults = runNominalChains(runner, chainTemplate, chainJobs, outcome.decks);
  for (size_t index = 0; index < chainResults.size(); ++index)
    chainPlaces[index].first->chains[chainPlaces[index].second] = chainResults[index];

  // Benches, one deck per library, cell and condition over its supplies
  struct BenchJob {
    ConditionRun* run;
    std::string cell;
    variation::PhaseSequence sequence;
    std::vector<variation::BenchPoint> points;
  };
  std::vector<BenchJob> benches;
  std::vector<run::DeckJob> jobs;
  for (auto& conditionRun : runs) {
    const auto& context = *std::find_if(libraries.begin(), libraries.end(), [&](const auto& library) {
      return library->request == conditionRun.request;
    });
    for (const auto& shortName : conditionRun.request->failureCells) {
      std::string cellName = context->location.cellName(shortName);
      auto kitCell = context->readCell(shortName);
      auto [sequence, outputPin] = benchSequence(kitCell);
      std::string name = "bench_" + conditionRun.request->label + "_" + shortName + "_" + conditionRun.conditionName;
      variation::FailureBench bench(name, cellName, context->spice->subcircuit(cellName).ports, outputPin,
                                    conditionRun.inverter, conditionRun.inverterPorts, sequence);
      variation::BenchCircuit benchCircuit{conditionRun.circuit.models, conditionRun.circuit.section,
                                           conditionRun.circuit.temperature,
                                           context->netlistInclude(shortName, runFolder),
                                           conditionRun.circuit.netlist};
      BenchJob benchJob{&conditionRun, shortName, sequence, {}};
      for (size_t index = 0; index < conditionRun.members.size(); ++index) {
        const auto& row = margins.find(conditionRun.members[index].voltage, conditionRun.members[index].temperature);
        const auto& chainResult = conditionRun.chains.at(int(index));
        variation::BenchPoint point;
        point.id = int(index);
        point.voltage = conditionRun.members[index].voltage;
        point.vol = row.vol;
        point.voh = row.voh;
        point.phaseTime = chainResult.delay();
        point.ramp = chainResult.meanTransition() / variation::ChainDeck::kRampShare;
        point.maxStep = chainResult.fastestTransition() / variation::ChainDeck::kStepsPerTransition;
        benchJob.points.push_back(point);
      }
      int phaseCount = int(sequence.phases().size());
      jobs.push_back({name, bench.text(benchTemplate, benchCircuit, benchJob.points),
                      int(benchJob.points.size()) * phaseCount});
      benches.push_back(std::move(benchJob));
    }
  }
  auto benchResults = runner.run(jobs, "failures");
  outcome.decks += int(jobs.size());

  // Tables per library
  for (const auto& context : libraries) {
    const auto& request = *context->request;
    LibraryFailures failures;
    failures.library = request.label;
    CheckCsv chainCsv({"corner", "supply_v", "temperature_c", "rise_delay_s", "fall_delay_s", "delay_s",
                              "rise_transition_s", "fall_transition_s", "window_extensions"});
    CheckCsv failureCsv({"cell", "check", "corner", "supply_v", "temperature_c", "variation", "verdict",
                                "first_failing_phase", "worst_margin_v", "worst_phase", "phase_time_s",
                                "phase_time_from"});
    CheckCsv levelCsv(levelColumns());

    for (const auto& conditionRun : runs) {
      if (conditionRun.request != &request)
        continue;
      for (const auto& [index, chainResult] : conditionRun.chains) {
        failures.chains.push_back(chainResult);
        chainCsv.addRow({chainResult.corner, CheckCsv::number(chainResult.voltage),
                         CheckCsv::number(conditionRun.circuit.temperature),
                         CheckCsv::number(chainResult.riseDelay), CheckCsv::number(chainResult.fallDelay),
                         CheckCsv::number(chainResult.delay()),
                         CheckCsv::number(chainResult.riseTransition),
                         CheckCsv::number(chainResult.fallTransition), std::to_string(chainResult.extensions)});
      }
    }

    for (size_t job = 0; job < benches.size(); ++job) {
      const auto& benchJob = benches[job];
      if (benchJob.run->request != &request)
        continue;
      const auto& result = benchResults[job];
      if (result.result.failed)
        throw Error(run::describeFailure(result));
      const auto& sequence = benchJob.sequence;
      int phaseCount = int(sequence.phases().size());

      // Verdicts and the levels at the pins
      for (size_t index = 0; index < benchJob.points.size(); ++index) {
        const auto& corner = benchJob.run->members[index];
        const auto& row = margins.find(corner.voltage, corner.temperature);
        variation::FailureJudge judge(row.vol, row.voh);
        std::vector<variation::PhaseLevel> levels;
        for (int phase = 0; phase < phaseCount; ++phase) {
          const auto& point = result.result.points.at(int(index) * phaseCount + phase);
          const auto& phaseSpec = sequence.phases()[phase];
          if (phaseSpec.scored)
            levels.push_back({phase, point.value("output")});
          for (const auto& pin : sequence.inputs()) {
            auto half = phaseSpec.halfLevels.find(pin);
            bool logic = half != phaseSpec.halfLevels.end() ? half->second : phaseSpec.levels.at(pin);
            levelCsv.addRow({request.label, benchJob.cell, corner.name, CheckCsv::number(corner.voltage),
                             CheckCsv::number(corner.temperature), std::to_string(phase), phaseSpec.name, pin,
                             logic ? "1" : "0", CheckCsv::number(point.value("in_" + deck::lowerName(pin)))});
          }
        }
        for (const auto& verdict : judge.judge(sequence, levels)) {
          FailureRow failureRow;
          failureRow.cell = benchJob.cell;
          failureRow.check = verdict.check;
          failureRow.corner = corner.name;
          failureRow.voltage = corner.voltage;
          failureRow.temperature = corner.temperature;
          failureRow.passed = verdict.passed;
          failureRow.firstFailingPhase = verdict.passed ? "" : sequence.phases()[verdict.firstFailingPhase].name;
          failureRow.worstMargin = verdict.worstMargin;
          failureRow.worstPhase = sequence.phases()[verdict.worstPhase].name;
          failureRow.phaseTime = benchJob.points[index].phaseTime;
          failures.rows.push_back(failureRow);
          failureCsv.addRow({failureRow.cell, failureRow.check, failureRow.corner,
                             CheckCsv::number(failureRow.voltage),
                             CheckCsv::number(failureRow.temperature), "none", failureRow.passed ? "pass" : "fail",
                             failureRow.firstFailingPhase, CheckCsv::number(failureRow.worstMargin),
                             failureRow.worstPhase, CheckCsv::number(failureRow.phaseTime), kPhaseTimeSource});
        }
      }
    }

    chainCsv.write(runFolder / "tables" / ("chain_" + request.label + ".csv"));
    failures.table = runFolder / "tables" / ("failures_nominal_" + request.label + ".csv");
    failureCsv.write(failures.table);
    failures.levels = runFolder / "failures" / ("levels_" + request.label + ".csv");
    levelCsv.write(failures.levels);
    outcome.libraries.push_back(failures);
  }
  return outcome;
}

std::string failureReportSection(const FailureOutcome& outcome, int number) {
  std::string text = "\n## " + std::to_string(number) + ". Failures at tt without variation\n\n";
  text += "Every phase lasts the " + std::string(kPhaseTimeSource) + ". Inputs are driven at the ideal inverter's "
          "VOL and VOH, a high output passes at or above VOH and a low one below VOL. The stage used " +
          std::to_string(outcome.decks) + " decks.\n\n";
  text += "The nominal chain delay per library and supply is given below.\n\n";
  text += "| Library | Corner | Rise delay (us) | Fall delay (us) | Phase time (us) | Fastest transition (ns) |\n";
  text += "|---|---|---|---|---|---|\n";
  for (const auto& library : outcome.libraries)
    for (const auto& chain : library.chains)
      text += "| " + library.library + " | " + chain.corner + " | " + formatted(1e6 * chain.riseDelay, "%.4f") + " | " +
              formatted(1e6 * chain.fallDelay, "%.4f") + " | " + formatted(1e6 * chain.delay(), "%.4f") + " | " +
              formatted(1e9 * chain.fastestTransition(), "%.2f") + " |\n";
  // One row per library, cell and check over its supplies; tables/failures_nominal_LIBRARY.csv holds every supply
  text += "\nThe verdicts are given below, one row per cell and check over the supplies run, with the least margin "
          "over every phase and supply. tables/failures_nominal_LIBRARY.csv holds each supply's row.\n\n";
  text += "| Library | Cell | Check | Supplies passed | Failing supplies | Least margin (mV) | At |\n";
  text += "|---|---|---|---|---|---|---|\n";
  for (const auto& library : outcome.libraries) {
    std::vector<std::pair<std::string, std::string>> order;
    for (const auto& row : library.rows)
      if (std::find(order.begin(), order.end(), std::make_pair(row.cell, row.check)) == order.end())
        order.push_back({row.cell, row.check});
    for (const auto& [cell, check] : order) {
      int passed = 0;
      int total = 0;
      std::string failing;
      const FailureRow* least = nullptr;
      for (const auto& row : library.rows) {
        if (row.cell != cell || row.check != check)
          continue;
        ++total;
        if (row.passed)
          ++passed;
        else
          failing += (failing.empty() ? "" : ", ") + row.corner + " (" + row.firstFailingPhase + ")";
        if (!least || row.worstMargin < least->worstMargin)
          least = &row;
      }
      text += "| " + library.library + " | " + cell + " | " + check + " | " + std::to_string(passed) + " of " +
              std::to_string(total) + " | " + (failing.empty() ? "none" : failing) + " | " +
              formatted(1000 * least->worstMargin, "%.2f") + " | " + least->corner + ", " + least->worstPhase + " |\n";
    }
  }
  return text;
}

}  // namespace tavlo
