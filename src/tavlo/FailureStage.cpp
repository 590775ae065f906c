// ----------------------------------------------------------------------------
// FailureStage.cpp
// tavlo failures: nominal chain and failure benches
// ----------------------------------------------------------------------------
#include "tavlo/FailureStage.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <memory>

#include "check/CheckCsv.h"
#include "common/Error.h"
#include "common/TextTools.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "deck/DeckText.h"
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
#include "tavlo/MarginStage.h"
#include "variation/ChainDeck.h"
#include "variation/FailureBench.h"
#include "variation/FailureJudge.h"
#include "variation/PhaseSequence.h"

namespace tavlo {

const char* const kPhaseTimeSource = "nominal delay of the library's 50-stage FO4 chain (no Monte Carlo yet)";

namespace {

namespace fs = std::filesystem;

constexpr const char* kInverter = "inv_1";

// Chain window: each edge gets this many times 50 pilot transitions, and a window that misses a
// crossing is extended four times over, at most twice
constexpr double kEdgeWindowTransitions = 3;
constexpr double kWindowExtension = 4;
constexpr int kMostExtensions = 2;

// Largest step: a fifth of the fastest transition at the supply (method section 5.1)
constexpr double kStepsPerTransition = 5;

// An input edge's full swing lasts the chain's mean 20-80% transition over 0.6, as a straight ramp
constexpr double kRampShare = 0.6;

// The least input transition of the kit's inverter tables
double kitLeastSlew(const kit::KitCell& inverter) {
  double least = std::numeric_limits<double>::infinity();
  for (const auto& timing : inverter.requirePin("Y").timings)
    for (const auto& table : timing.tables)
      for (size_t axis = 0; axis < table.variables.size(); ++axis)
        if (table.variables[axis] == "input_net_transition") {
          const auto& index = axis == 0 ? table.index1 : table.index2;
          if (!index.empty())
            least = std::min(least, *std::min_element(index.begin(), index.end()));
        }
  if (!std::isfinite(least))
    throw Error(inverter.name() + ": the kit gives no input transition index");
  return least;
}

// The cell's bench sequence and output pin, from its kit Liberty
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

}  // namespace

double ChainResult::delay() const { return std::max(riseDelay, fallDelay); }
double ChainResult::fastestTransition() const { return std::min(riseTransition, fallTransition); }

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

// One library's kit data and prepared netlists
struct LibraryContext {
  const LibraryRequest* request = nullptr;
  kit::KitLocation location;
  std::shared_ptr<const kit::LibertyGroup> kitLibrary;
  kit::LibertyHeader header;
  deck::Thresholds thresholds;
  std::unique_ptr<netlist::SpiceLibrary> spice;
  std::unique_ptr<netlist::NetlistPreparer> preparer;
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
  std::vector<std::unique_ptr<LibraryContext>> libraries;
  std::vector<ConditionRun> runs;
  for (const auto& request : config.libraries) {
    if (request.failureCells.empty())
      continue;
    if (!request.netlists.empty())
      throw Error(request.label + ": failure benches use the kit's netlists, not given ones");
    auto context = std::make_unique<LibraryContext>(LibraryContext{&request, kit::KitLocation::find(request.name),
                                                                   nullptr, {}, {}, nullptr, nullptr});
    context->kitLibrary = kit::LibertyReader::readFile(context->location.libertyFile(kit::KitLocation::kReferenceCorner));
    context->header = kit::LibertyHeader::read(*context->kitLibrary);
    context->thresholds = deck::kitThresholds(context->header);
    context->spice = std::make_unique<netlist::SpiceLibrary>(context->location.netlistFile(),
                                                              context->location.netlistForm());
    context->preparer = std::make_unique<netlist::NetlistPreparer>(*context->spice, runFolder / "netlists");
    std::string inverter = context->location.cellName(kInverter);
    auto inverterPorts = context->spice->subcircuit(inverter).ports;
    auto inverterNetlist = run::SpiceRunner::includePath(context->preparer->prepare(inverter), runFolder / "work");
    auto inverterCell = kit::KitCell::readCell(*context->kitLibrary, inverter, context->header);

    for (const auto& [condition, members] : conditions) {
      ConditionRun conditionRun;
      conditionRun.request = &request;
      conditionRun.conditionName = members[0].name.substr(0, members[0].name.rfind('_'));
      conditionRun.members = members;
      conditionRun.circuit = {context->location.modelLibrary(), condition.first, inverterNetlist, condition.second};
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
        double transition = slew.mean() * context->thresholds.slewDerate;
        double fastest = std::min(slew.rise, slew.fall) * context->thresholds.slewDerate;
        double edgeWindow = kEdgeWindowTransitions * variation::ChainDeck::kStages * transition;
        variation::ChainPoint point;
        point.id = int(index);
        point.voltage = members[index].voltage;
        point.vol = row.vol;
        point.voh = row.voh;
        point.ramp = transition / kRampShare;
        point.riseStart = point.ramp;
        point.fallStart = point.riseStart + edgeWindow;
        point.stop = point.fallStart + edgeWindow;
        point.maxStep = fastest / kStepsPerTransition;
        conditionRun.chainPoints.push_back(point);
      }
      runs.push_back(conditionRun);
    }
    libraries.push_back(std::move(context));
  }
  if (libraries.empty())
    throw Error(config.name + ": no library lists failure_cells");

  // Chains, one deck per library and supply, with longer windows for points that miss a crossing
  struct ChainJob {
    ConditionRun* run;
    variation::ChainPoint point;
  };
  std::vector<ChainJob> pending;
  for (auto& conditionRun : runs)
    for (const auto& point : conditionRun.chainPoints)
      pending.push_back({&conditionRun, point});
  for (int extension = 0; extension <= kMostExtensions && !pending.empty(); ++extension) {
    std::vector<run::DeckJob> jobs;
    for (const auto& job : pending) {
      std::string name = "chain_" + job.run->request->label + "_" +
                         job.run->members[job.point.id].name + (extension ? "_extended" + std::to_string(extension) : "");
      variation::ChainDeck chain(name, job.run->inverter, job.run->inverterPorts);
      auto numbered = job.point;
      numbered.id = 0;
      jobs.push_back({name, chain.text(chainTemplate, job.run->circuit, {numbered}), 1});
    }
    auto results = runner.run(jobs, "chain");
    outcome.decks += int(jobs.size());
    std::vector<ChainJob> missed;
    for (size_t index = 0; index < jobs.size(); ++index) {
      if (results[index].result.failed)
        throw Error(run::describeFailure(results[index]));
      const auto& point = results[index].result.points.at(0);
      const auto& job = pending[index];
      if (point.failed) {
        auto longer = job;
        double edgeWindow = (longer.point.stop - longer.point.fallStart) * kWindowExtension;
        longer.point.fallStart = longer.point.riseStart + edgeWindow;
        longer.point.stop = longer.point.fallStart + edgeWindow;
        missed.push_back(longer);
        continue;
      }
      ChainResult chainResult;
      chainResult.corner = job.run->members[job.point.id].name;
      chainResult.voltage = job.point.voltage;
      chainResult.riseDelay = point.value("rise_delay");
      chainResult.fallDelay = point.value("fall_delay");
      chainResult.riseTransition = point.value("rise_transition");
      chainResult.fallTransition = point.value("fall_transition");
      chainResult.extensions = extension;
      job.run->chains[job.point.id] = chainResult;
    }
    pending = missed;
  }
  if (!pending.empty())
    throw Error("chain of " + pending[0].run->request->label + ": no crossing at " +
                formatNumber(pending[0].point.voltage) + " V after " + std::to_string(kMostExtensions) +
                " window extensions");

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
      auto kitCell = kit::KitCell::readCell(*context->kitLibrary, cellName, context->header);
      auto [sequence, outputPin] = benchSequence(kitCell);
      std::string name = "bench_" + conditionRun.request->label + "_" + shortName + "_" + conditionRun.conditionName;
      variation::FailureBench bench(name, cellName, context->spice->subcircuit(cellName).ports, outputPin,
                                    conditionRun.inverter, conditionRun.inverterPorts, sequence);
      variation::BenchCircuit benchCircuit{conditionRun.circuit.models, conditionRun.circuit.section,
                                           conditionRun.circuit.temperature,
                                           run::SpiceRunner::includePath(context->preparer->prepare(cellName), runFolder / "work"),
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
        point.ramp = 0.5 * (chainResult.riseTransition + chainResult.fallTransition) / kRampShare;
        point.maxStep = chainResult.fastestTransition() / kStepsPerTransition;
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
    check::CheckCsv chainCsv({"corner", "supply_v", "temperature_c", "rise_delay_s", "fall_delay_s", "delay_s",
                              "rise_transition_s", "fall_transition_s", "window_extensions"});
    check::CheckCsv failureCsv({"cell", "check", "corner", "supply_v", "temperature_c", "variation", "verdict",
                                "first_failing_phase", "worst_margin_v", "worst_phase", "phase_time_s",
                                "phase_time_from"});
    check::CheckCsv levelCsv(levelColumns());

    for (const auto& conditionRun : runs) {
      if (conditionRun.request != &request)
        continue;
      for (const auto& [index, chainResult] : conditionRun.chains) {
        failures.chains.push_back(chainResult);
        chainCsv.addRow({chainResult.corner, check::CheckCsv::number(chainResult.voltage),
                         check::CheckCsv::number(conditionRun.circuit.temperature),
                         check::CheckCsv::number(chainResult.riseDelay), check::CheckCsv::number(chainResult.fallDelay),
                         check::CheckCsv::number(chainResult.delay()),
                         check::CheckCsv::number(chainResult.riseTransition),
                         check::CheckCsv::number(chainResult.fallTransition), std::to_string(chainResult.extensions)});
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
            levelCsv.addRow({request.label, benchJob.cell, corner.name, check::CheckCsv::number(corner.voltage),
                             check::CheckCsv::number(corner.temperature), std::to_string(phase), phaseSpec.name, pin,
                             logic ? "1" : "0", check::CheckCsv::number(point.value("in_" + deck::lowerName(pin)))});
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
                             check::CheckCsv::number(failureRow.voltage),
                             check::CheckCsv::number(failureRow.temperature), "none", failureRow.passed ? "pass" : "fail",
                             failureRow.firstFailingPhase, check::CheckCsv::number(failureRow.worstMargin),
                             failureRow.worstPhase, check::CheckCsv::number(failureRow.phaseTime), kPhaseTimeSource});
        }
      }
    }

    chainCsv.write(runFolder / "tables" / ("chain_" + request.label + ".csv"));
    failures.table = runFolder / "tables" / ("failures_" + request.label + ".csv");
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
  // One row per library, cell and check over its supplies; tables/failures_LIBRARY.csv holds every supply
  text += "\nThe verdicts are given below, one row per cell and check over the supplies run, with the least margin "
          "over every phase and supply. tables/failures_LIBRARY.csv holds each supply's row.\n\n";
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
