// ----------------------------------------------------------------------------
// PowerCheckRun.cpp
// tavlo check power on one run's written figures
// ----------------------------------------------------------------------------
#include "tavlo/PowerCheckRun.h"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "check/BenchStaticDeck.h"
#include "check/OffCurrentDeck.h"
#include "check/PowerChainDeck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "flow/CycleStage.h"
#include "flow/FailurePass.h"
#include "flow/RunModelLibrary.h"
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
constexpr double kLeakageSupply = 0.40;  // V
constexpr double kChainSupply = 0.60;    // V
constexpr double kEnergySupply = 0.40;   // V

// The gmin that every deck's text sets
constexpr double kGmin = 1e-15;

// A chain window runs this many of its slowest transitions past the chain's estimated delay, and its step is
// the fastest transition over kStepsPerTransition, as in the NLDM decks
constexpr double kSettleTransitions = 20;
constexpr double kStepsPerTransition = 50;
constexpr double kRetryWindowFactor = 4;

constexpr const char* kDeviceTemplate = "templates/off_current.sp";
constexpr const char* kChainTemplate = "templates/power_chain.sp";
constexpr const char* kPassTemplate = "templates/failure_pass.sp";

bool atSupply(double voltage, double supply) { return std::fabs(voltage - supply) < 1e-9; }

std::string edgeName(bool rises) { return rises ? "rise" : "fall"; }

fs::path netlistFile(const fs::path& root, const fs::path& runFolder, const LibraryRequest& request,
                     const std::string& cell) {
  return request.netlists.empty() ? runFolder / "netlists" / (cell + ".spice")
                                  : root / request.netlists / (cell + ".spice");
}

fs::path tableFile(const fs::path& runFolder, const std::string& kind, const std::string& label) {
  return runFolder / "tables" / (kind + "_" + label + ".csv");
}

bool listsInverter(const std::vector<std::string>& cells) {
  return std::find(cells.begin(), cells.end(), kInverter) != cells.end();
}

// inv_1 of the written Liberty file of a corner, which must state the corner's supply and temperature
check::InverterPower readWritten(const fs::path& runFolder, const LibraryRequest& request, const std::string& corner) {
  if (std::find(request.corners.begin(), request.corners.end(), corner) == request.corners.end())
    throw Error(request.label + " writes no Liberty file at " + corner);
  fs::path file = request.libertyFile(runFolder, corner);
  auto power = check::PowerCheck::readInverter(file, kit::KitLocation::find(request.name).cellName(kInverter));
  auto named = measure::Corner::parse(corner);
  if (!nearlyEqual(power.voltage, named.voltage) || !nearlyEqual(power.temperature, named.temperature))
    throw Error(file.filename().string() + " gives " + formatNumber(power.voltage) + " V and " +
                formatNumber(power.temperature) + " C, not the corner's");
  return power;
}

// The leakage part for one library at one corner
struct LeakageCase {
  std::string library;
  std::string corner;
  double voltage = 0;
  check::InverterPower power;
  netlist::Subcircuit inverter;
  deck::CircuitSetting setting;
};

// The energy part for one library at one supply of the failure pass
struct EnergyCase {
  std::string library;
  std::string corner;
  double voltage = 0;
  check::EnergyRow row;
  double fullSwingRise = 0;  // F
  check::InverterPower power;
  double cycleTime = 0;      // s
};

LeakageCase prepareLeakageCase(const fs::path& root, const std::string& runName, const LibraryRequest& request,
                               const std::string& corner, const fs::path& workFolder) {
  fs::path runFolder = root / "build" / runName;
  LeakageCase leakage;
  leakage.library = request.label;
  leakage.corner = corner;
  auto named = measure::Corner::parse(corner);
  leakage.voltage = named.voltage;
  leakage.power = readWritten(runFolder, request, corner);
  fs::path file = netlistFile(root, runFolder, request, leakage.power.cell);
  leakage.inverter = netlist::SpiceLibrary(file).subcircuit(leakage.power.cell);
  check::OffCurrentDeck("power_leakage", leakage.inverter, leakage.power.input, leakage.power.output);
  leakage.setting = {runModelInclude(root, runName, workFolder), named.modelSection(),
                     run::SpiceRunner::includePath(file, workFolder), named.temperature};
  return leakage;
}

EnergyCase prepareEnergyCase(const fs::path& root, const RunConfig& config, const LibraryRequest& request,
                             const std::string& corner) {
  fs::path runFolder = root / "build" / config.name;
  EnergyCase energy;
  energy.library = request.label;
  energy.corner = corner;
  energy.voltage = measure::Corner::parse(corner).voltage;
  energy.power = readWritten(runFolder, request, corner);
  energy.row = check::PowerCheck::readEnergyRow(tableFile(runFolder, "energy", request.label), kInverter, corner);
  if (!nearlyEqual(energy.row.voltage, energy.voltage))
    throw Error(tableFile(runFolder, "energy", request.label).string() + " gives " + kInverter + " at " + corner +
                " a supply of " + formatNumber(energy.row.voltage) + " V");
  if (energy.row.operations != 1)
    throw Error(tableFile(runFolder, "energy", request.label).string() + " counts " +
                std::to_string(energy.row.operations) + " operations of " + kInverter +
                ", where one is an output rise and fall");
  energy.fullSwingRise = check::PowerCheck::readFullSwing(tableFile(runFolder, "capacitance", request.label), corner,
                                                          energy.power.cell, energy.power.input, "rise");
  energy.cycleTime = cycleTimeOf(cycleTablePath(root, config, request.label), corner);
  return energy;
}

// Per-line text of one comparison
std::string comparisonLine(const check::PowerComparison& comparison) {
  std::string bound = nearlyEqual(-comparison.lowerBound, comparison.upperBound)
                          ? "bound " + percent(comparison.upperBound)
                          : "bounds " + percent(comparison.lowerBound) + " to +" + percent(comparison.upperBound);
  return std::string(comparison.passed() ? "PASS " : "FAIL ") + check::partName(comparison.part) + " " +
         comparison.library + " " + comparison.corner + " " + comparison.item + ": " +
         shortNumber(comparison.value, comparison.unit.c_str()) + " against " +
         shortNumber(comparison.second, comparison.unit.c_str()) + ", error " + percent(comparison.error()) + ", " +
         bound + " (" + comparison.detail + ")";
}

// Leakage: one deck of the two devices per case
PowerPartOutcome runLeakageCases(const std::vector<LeakageCase>& cases, const deck::DeckTemplate& deviceTemplate,
                                 run::SpiceRunner& runner) {
  PowerPartOutcome outcome;
  std::vector<run::DeckJob> jobs;
  for (const auto& leakage : cases) {
    std::string name = "power_leakage_" + leakage.library + "_" + leakage.corner;
    check::OffCurrentDeck deck(name, leakage.inverter, leakage.power.input, leakage.power.output);
    jobs.push_back({name, deck.text(deviceTemplate, leakage.setting, leakage.voltage, kGmin),
                    check::OffCurrentDeck::kPoints});
  }
  auto outcomes = runner.run(jobs, "power");

  for (size_t index = 0; index < cases.size(); ++index) {
    const auto& leakage = cases[index];
    try {
      if (outcomes[index].result.failed)
        throw Error(run::describeFailure(outcomes[index]));
      auto currents = check::OffCurrentDeck::read(outcomes[index].result.points.at(0));
      const std::string& input = leakage.power.input;
      std::string shortName = kInverter;
      for (bool high : {false, true}) {
        check::PowerComparison comparison;
        comparison.part = check::PowerPart::Leakage;
        comparison.library = leakage.library;
        comparison.corner = leakage.corner;
        comparison.item = shortName + " leakage_power when " + (high ? input : "!" + input) + " against the " +
                          (high ? "pfet" : "nfet") + " alone";
        comparison.unit = "W";
        comparison.value = high ? leakage.power.leakageHigh : leakage.power.leakageLow;
        double current = high ? currents.pfet : currents.nfet;
        comparison.second = leakage.voltage * current;
        comparison.lowerBound = -check::PowerCheck::kLeakageBound;
        comparison.upperBound = check::PowerCheck::kLeakageBound;
        comparison.detail = std::string(high ? "pfet" : "nfet") + " off-current " + shortNumber(current, "A") +
                            " at " + formatNumber(leakage.voltage) + " V";
        outcome.comparisons.push_back(comparison);
      }
    } catch (const std::exception& error) {
      outcome.problems.push_back(leakage.library + " " + leakage.corner + " leakage: " + error.what());
    }
  }
  return outcome;
}

// Both input edges of one case, at windows factor times the first
std::vector<check::PowerChainEdge> planEdges(const ChainCase& chain, double factor) {
  const auto& power = chain.power;
  std::vector<check::PowerChainEdge> edges;
  for (bool inputRises : {true, false}) {
    double slew = inputRises ? chain.riseSlew : chain.fallSlew;

    // Delay and transitions of the chain from the written tables
    double delay = 0;
    double slowest = slew;
    double fastest = slew;
    double stageSlew = slew;
    for (int stage = 1; stage <= check::PowerChainDeck::kStages; ++stage) {
      bool rises = check::PowerChainDeck::outputRises(stage, inputRises);
      double load = kChainCapacitor + (rises ? power.riseCapacitance : power.fallCapacitance);
      delay += (rises ? power.cellRise : power.cellFall).findClampedValue(stageSlew, load);
      stageSlew = (rises ? power.riseTransition : power.fallTransition).findClampedValue(stageSlew, load);
      slowest = std::max(slowest, stageSlew);
      fastest = std::min(fastest, stageSlew);
    }

    // A static stretch as long as the edge before it, then the chain and its settling
    double duration = chain.waveform.edge(slew, power.thresholds, inputRises).duration;
    check::PowerChainEdge edge;
    edge.inputRises = inputRises;
    edge.slew = slew;
    edge.start = duration;
    edge.stop = edge.start + factor * (duration + delay + kSettleTransitions * slowest);
    edge.maxStep = fastest * power.thresholds.slewDerate / kStepsPerTransition;
    edges.push_back(edge);
  }
  return edges;
}

// The stages of one source on one edge, as measured
std::vector<check::ChainStage> sourceStages(const ChainCase& chain, const check::PowerChainReadings& readings,
                                            bool odd) {
  std::vector<check::ChainStage> stages;
  for (int stage = 1; stage <= check::PowerChainDeck::kStages; ++stage) {
    if (check::PowerChainDeck::onOddSource(stage) != odd)
      continue;
    check::ChainStage entry;
    entry.number = stage;
    entry.outputRises = check::PowerChainDeck::outputRises(stage, readings.inputRises);
    entry.inputSlew = readings.inputTransitions.at(size_t(stage - 1)) / chain.power.thresholds.slewDerate;
    entry.load = kChainCapacitor + (entry.outputRises ? chain.power.riseCapacitance : chain.power.fallCapacitance);
    entry.chargedCapacitance = kChainCapacitor + chain.fullSwingRise;
    stages.push_back(entry);
  }
  return stages;
}

// Comparisons and notes of one case's deck, or why it needs a longer window
struct ChainResult {
  std::vector<check::PowerComparison> comparisons;
  std::vector<std::string> notes;
  std::string unsettled;  // why a longer window is needed; empty when none is
};

ChainResult judgeChain(const ChainCase& chain, const run::DeckOutcome& outcome,
                       const std::vector<check::PowerChainEdge>& edges, double factor) {
  ChainResult result;
  if (outcome.result.failed) {
    result.unsettled = run::describeFailure(outcome);
    return result;
  }
  for (size_t point = 0; point < edges.size(); ++point) {
    const auto& edge = edges[point];
    const auto& found = outcome.result.points.at(int(point));
    if (found.failed) {
      result.unsettled = "deck " + outcome.name + " point " + std::to_string(point) + " failed (" + found.reason + ")";
      return result;
    }
    auto readings = check::PowerChainDeck::read(found, edge.inputRises);
    for (bool odd : {true, false}) {
      auto stages = sourceStages(chain, readings, odd);
      double switchTime = 0;
      for (const auto& stage : stages)
        switchTime += readings.switchTimes.at(size_t(stage.number - 1)) / double(stages.size());
      auto energy = check::PowerCheck::sourceEnergy(odd ? readings.odd : readings.even, chain.voltage, edge.stop,
                                                    switchTime);
      std::string source = std::string(odd ? "odd" : "even") + " stages' source";
      std::string outputs = std::to_string(stages.size()) + (stages.front().outputRises ? " rising" : " falling") +
                            " outputs";
      std::string item = "input " + edgeName(edge.inputRises) + ", " + source + ", " + outputs;
      if (!energy.settled) {
        result.unsettled = item + ": the supply current is not static at the window's end (tail " +
                           shortNumber(energy.tailExcess, "J") + " against " + shortNumber(energy.tailBound, "J") + ")";
        return result;
      }
      auto sum = check::PowerCheck::sourceSum(stages, chain.power, chain.voltage, false);
      auto exchanged = check::PowerCheck::sourceSum(stages, chain.power, chain.voltage, true);

      double leastSlew = INFINITY;
      double mostSlew = 0;
      for (const auto& stage : stages) {
        leastSlew = std::min(leastSlew, stage.inputSlew);
        mostSlew = std::max(mostSlew, stage.inputSlew);
      }
      check::PowerComparison comparison;
      comparison.part = check::PowerPart::InternalPower;
      comparison.library = chain.library;
      comparison.corner = chain.corner;
      comparison.item = item;
      comparison.unit = "J";
      comparison.value = sum.total();
      comparison.second = energy.net;
      comparison.lowerBound = -check::PowerCheck::kInternalPowerBound;
      comparison.upperBound = check::PowerCheck::kInternalPowerBound;
      comparison.detail = "each node carries " + shortNumber(kChainCapacitor, "F") + " and the next " + kInverter +
                          ", C = " + shortNumber(kChainCapacitor, "F") + " + its full swing " +
                          shortNumber(chain.fullSwingRise, "F") + "; written " + shortNumber(sum.internal, "J") +
                          " of " +
                          (stages.front().outputRises ? "rise_power" : "fall_power") + " and " +
                          shortNumber(sum.loadEnergy, "J") + " of C VDD^2; simulated " +
                          shortNumber(energy.supply, "J") + " from the source less " +
                          shortNumber(energy.leakage, "J") + " of leakage over " + shortNumber(edge.stop, "s") +
                          (factor > 1 ? " (window x4)" : "") + "; input slews " + shortNumber(leastSlew, "s") +
                          " to " + shortNumber(mostSlew, "s");
      result.comparisons.push_back(comparison);

      check::PowerComparison swapped = comparison;
      swapped.value = exchanged.total();
      result.notes.push_back("exchanged rise_power and fall_power would give " + chain.library + " " + chain.corner +
                             " " + item + " " + shortNumber(swapped.value, "J") + " against " +
                             shortNumber(swapped.second, "J") + ", error " + percent(swapped.error()) + ", " +
                             (swapped.passed() ? "inside" : "past") + " the bound");
    }
  }
  return result;
}

// Energy: one bench deck per case, after the failure pass's plan
PowerPartOutcome runEnergyCases(const std::vector<EnergyCase>& cases, const fs::path& root, const RunConfig& config,
                                run::SpiceRunner& runner) {
  PowerPartOutcome outcome;
  auto passTemplate = deck::DeckTemplate::load(root / kPassTemplate);
  auto plans = planFailurePass(root, config, runner);

  // The bench and supply of each case, as the failure pass ran them
  std::vector<run::DeckJob> jobs;
  std::vector<std::pair<const variation::FailureBench*, const variation::BenchPoint*>> benches;
  for (const auto& energy : cases) {
    auto plan = std::find_if(plans.begin(), plans.end(),
                             [&](const FailurePassPlan& entry) { return entry.library == energy.library; });
    if (plan == plans.end())
      throw Error("the failure pass plans no bench for " + energy.library);
    auto cell = std::find(plan->cells.begin(), plan->cells.end(), kInverter);
    auto supply = std::find(plan->corners.begin(), plan->corners.end(), energy.corner);
    if (cell == plan->cells.end() || supply == plan->corners.end())
      throw Error("the failure pass of " + energy.library + " has no " + kInverter + " bench at " + energy.corner);
    const auto& bench = plan->benches.at(size_t(cell - plan->cells.begin()));
    const auto& point = plan->points.at(size_t(supply - plan->corners.begin()));
    if (!nearlyEqual(point.phaseTime, energy.cycleTime))
      throw Error("the failure pass of " + energy.library + " at " + energy.corner + " runs phases of " +
                  formatNumber(point.phaseTime) + " s, not the cycle time");
    variation::PassCircuit circuit = plan->circuit;
    circuit.section = measure::Corner::parse(energy.corner).modelSection();
    std::string name = "power_bench_" + energy.library + "_" + energy.corner;
    check::BenchStaticDeck deck(name, energy.library, bench);
    jobs.push_back({name, deck.text(passTemplate, circuit, point), check::BenchStaticDeck::kPoints});
    benches.emplace_back(&bench, &point);
  }
  auto outcomes = runner.run(jobs, "power");

  for (size_t index = 0; index < cases.size(); ++index) {
    const auto& energy = cases[index];
    try {
      if (outcomes[index].result.failed)
        throw Error(run::describeFailure(outcomes[index]));
      const auto& points = outcomes[index].result.points;
      auto currents = check::BenchStaticDeck::read(points.at(0), points.at(1));
      const auto& point = *benches[index].second;
      int loads = variation::FailureBench::kLoads;
      auto hand = check::PowerCheck::handEnergy(energy.power, energy.fullSwingRise, loads, point.ramp, energy.voltage,
                                                currents.low, currents.high, energy.cycleTime);

      check::PowerComparison total;
      total.part = check::PowerPart::Energy;
      total.library = energy.library;
      total.corner = energy.corner;
      total.item = std::string(kInverter) + " energy per operation against the hand calculation";
      total.unit = "J";
      total.value = energy.row.energy;
      total.second = hand.total();
      total.lowerBound = -check::PowerCheck::kEnergyBound;
      total.upperBound = check::PowerCheck::kEnergyBound;
      total.detail = "(" + std::to_string(loads) + " loads x " + shortNumber(energy.fullSwingRise, "F") +
                     " rising full swing + own " + shortNumber(hand.ownCapacitance, "F") + ") x VDD^2 = " +
                     shortNumber(hand.dynamic(), "J") + ", plus leakage " + shortNumber(hand.leakage, "J") +
                     "; own is (rise_power + fall_power) / VDD^2 at the bench's ramp of " +
                     shortNumber(point.ramp, "s") + " and " + std::to_string(loads) + " Liberty pin loads";
      outcome.comparisons.push_back(total);

      check::PowerComparison leakage = total;
      leakage.item = std::string(kInverter) + " leakage per operation against the bench's static current";
      leakage.value = energy.row.leakage;
      leakage.second = hand.leakage;
      leakage.lowerBound = check::PowerCheck::kLeakagePartLower;
      leakage.upperBound = check::PowerCheck::kLeakagePartUpper;
      leakage.detail = "VDD x (" + shortNumber(currents.low, "A") + " at input low + " +
                       shortNumber(currents.high, "A") + " at input high) x the cycle time of " +
                       shortNumber(energy.cycleTime, "s") + ", nominal tt, against a mean of " +
                       std::to_string(energy.row.samples) + " Monte Carlo samples, which sits above the nominal: "
                       "50-sample means of the bench lay from 1.04 to 1.71 times it";
      outcome.comparisons.push_back(leakage);
    } catch (const std::exception& error) {
      outcome.problems.push_back(energy.library + " " + energy.corner + " energy: " + error.what());
    }
  }
  return outcome;
}

void append(PowerPartOutcome& into, const PowerPartOutcome& part) {
  into.comparisons.insert(into.comparisons.end(), part.comparisons.begin(), part.comparisons.end());
  into.notes.insert(into.notes.end(), part.notes.begin(), part.notes.end());
  into.problems.insert(into.problems.end(), part.problems.begin(), part.problems.end());
}

}  // namespace

ChainCase prepareChainCase(const fs::path& root, const std::string& runName, const LibraryRequest& request,
                           const std::string& corner, const fs::path& workFolder) {
  fs::path runFolder = root / "build" / runName;
  ChainCase chain;
  chain.library = request.label;
  chain.corner = corner;
  auto named = measure::Corner::parse(corner);
  chain.voltage = named.voltage;
  chain.power = readWritten(runFolder, request, corner);
  chain.inverter = chain.power.cell;
  chain.fullSwingRise = check::PowerCheck::readFullSwing(tableFile(runFolder, "capacitance", request.label), corner,
                                                         chain.inverter, chain.power.input, "rise");

  // The corner's driver waveform at its FO4 slews, which must lie on the written grid
  auto drivers = measure::DriverShapeTable::read(tableFile(runFolder, "driver", request.label));
  const auto& driver = measure::DriverShapeTable::findCorner(drivers, corner);
  chain.waveform = driver.waveform();
  chain.riseSlew = driver.fo4Slew(true, chain.power.thresholds.slewDerate);
  chain.fallSlew = driver.fo4Slew(false, chain.power.thresholds.slewDerate);
  for (const auto* table : {&chain.power.risePower, &chain.power.fallPower})
    for (double slew : {chain.riseSlew, chain.fallSlew})
      if (slew < table->slews().front() || slew > table->slews().back())
        throw Error("the driver's FO4 slew of " + formatNumber(slew) + " s lies off the grid of " + table->name());

  // The cut netlist as the run's decks included it
  fs::path file = netlistFile(root, runFolder, request, chain.inverter);
  chain.ports = netlist::SpiceLibrary(file).subcircuit(chain.inverter).ports;
  check::PowerChainDeck("power_chain", chain.inverter, chain.ports, chain.power.input, chain.power.output);
  chain.setting = {runModelInclude(root, runName, workFolder), named.modelSection(),
                   run::SpiceRunner::includePath(file, workFolder), named.temperature};
  return chain;
}

PowerPartOutcome runChainCases(const std::vector<ChainCase>& cases, const fs::path& root, run::SpiceRunner& runner) {
  PowerPartOutcome outcome;
  auto chainTemplate = deck::DeckTemplate::load(root / kChainTemplate);

  // A first window, then one four times longer for the cases that need it
  std::vector<size_t> open(cases.size());
  for (size_t index = 0; index < cases.size(); ++index)
    open[index] = index;
  for (double factor : {1.0, kRetryWindowFactor}) {
    std::vector<run::DeckJob> jobs;
    std::vector<std::vector<check::PowerChainEdge>> plans;
    for (size_t index : open) {
      const auto& chain = cases[index];
      std::string name = "power_chain_" + chain.library + "_" + chain.corner + (factor > 1 ? "_window4" : "");
      plans.push_back(planEdges(chain, factor));
      check::PowerChainDeck deck(name, chain.inverter, chain.ports, chain.power.input, chain.power.output);
      jobs.push_back({name,
                      deck.text(chainTemplate, chain.setting, chain.power.thresholds, chain.voltage, kChainCapacitor,
                                chain.waveform, plans.back()),
                      int(plans.back().size())});
    }
    auto outcomes = runner.run(jobs, "power");

    std::vector<size_t> retry;
    for (size_t job = 0; job < jobs.size(); ++job) {
      const auto& chain = cases[open[job]];
      try {
        auto result = judgeChain(chain, outcomes[job], plans[job], factor);
        if (result.unsettled.empty()) {
          outcome.comparisons.insert(outcome.comparisons.end(), result.comparisons.begin(), result.comparisons.end());
          outcome.notes.insert(outcome.notes.end(), result.notes.begin(), result.notes.end());
        } else if (factor < kRetryWindowFactor) {
          retry.push_back(open[job]);
        } else {
          outcome.problems.push_back(chain.library + " " + chain.corner + " internal power: " + result.unsettled);
        }
      } catch (const std::exception& error) {
        outcome.problems.push_back(chain.library + " " + chain.corner + " internal power: " + error.what());
      }
    }
    open = retry;
    if (open.empty())
      break;
  }
  return outcome;
}

int runPowerCheck(const fs::path& root, const RunConfig& config, int workers) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "power.csv";
  fs::path workFolder = runFolder / "work";
  PowerPartOutcome all;

  try {
    fs::remove(csvFile);
    auto deviceTemplate = deck::DeckTemplate::load(root / kDeviceTemplate);
    deck::DeckTemplate::load(root / kChainTemplate);
    deck::DeckTemplate::load(root / kPassTemplate);

    // Every input of every part, before any deck
    std::vector<LeakageCase> leakageCases;
    std::vector<ChainCase> chainCases;
    std::vector<EnergyCase> energyCases;
    int leakageCorners = 0;
    int chainCorners = 0;
    int energyCorners = 0;
    for (const auto& request : config.libraries) {
      if (!listsInverter(request.cells))
        continue;
      for (const auto& corner : request.corners) {
        try {
          double voltage = measure::Corner::parse(corner).voltage;
          if (atSupply(voltage, kLeakageSupply)) {
            ++leakageCorners;
            leakageCases.push_back(prepareLeakageCase(root, config.name, request, corner, workFolder));
          }
          if (atSupply(voltage, kChainSupply)) {
            ++chainCorners;
            chainCases.push_back(prepareChainCase(root, config.name, request, corner, workFolder));
          }
        } catch (const std::exception& error) {
          all.problems.push_back(request.label + " " + corner + ": " + error.what());
        }
      }
    }
    if (config.monteCarlo)
      for (const auto& label : config.monteCarlo->libraries) {
        try {
          const auto& request = config.findLibrary(label);
          if (!listsInverter(request.failureCells))
            continue;
          for (const auto& corner : config.monteCarlo->cornerNames())
            if (atSupply(measure::Corner::parse(corner).voltage, kEnergySupply)) {
              ++energyCorners;
              energyCases.push_back(prepareEnergyCase(root, config, request, corner));
            }
        } catch (const std::exception& error) {
          all.problems.push_back(label + " energy per operation: " + error.what());
        }
      }

    // A part with nothing to compare cannot run
    if (leakageCorners == 0)
      all.problems.push_back("no library of the run writes inv_1 at 0.40 V, so leakage_power has no comparison");
    if (chainCorners == 0)
      all.problems.push_back("no library of the run writes inv_1 at 0.60 V, so internal power has no comparison");
    if (energyCorners == 0)
      all.problems.push_back("no [montecarlo] library benches inv_1 at 0.40 V, so the energy table has no comparison");

    // A check with an unreadable input fails whatever the rest gives, so nothing is simulated then
    if (all.problems.empty()) {
      run::SpiceRunner runner(workFolder, root / "build" / "cache", workers);
      append(all, runLeakageCases(leakageCases, deviceTemplate, runner));
      append(all, runChainCases(chainCases, root, runner));
      try {
        append(all, runEnergyCases(energyCases, root, config, runner));
      } catch (const std::exception& error) {
        all.problems.push_back("energy per operation: " + std::string(error.what()));
      }
    }
  } catch (const std::exception& error) {
    all.problems.push_back(error.what());
  }

  // Lines, table and verdict
  check::PowerVerdict verdict;
  try {
    verdict = check::PowerCheck::judge(all.comparisons);
    CheckCsv csv({"part", "library", "corner", "item", "unit", "value", "second_value", "error_pct", "lower_bound_pct",
                  "upper_bound_pct", "verdict"});
    for (const auto& comparison : all.comparisons) {
      std::cout << comparisonLine(comparison) << "\n";
      csv.addRow({check::partName(comparison.part), comparison.library, comparison.corner, comparison.item,
                  comparison.unit, CheckCsv::number(comparison.value), CheckCsv::number(comparison.second),
                  CheckCsv::number(100 * comparison.error()), CheckCsv::number(100 * comparison.lowerBound),
                  CheckCsv::number(100 * comparison.upperBound), comparison.passed() ? "pass" : "fail"});
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    all.problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& note : all.notes)
    std::cout << "note: " << note << "\n";
  for (const auto& problem : all.problems)
    std::cout << "could not run: " << problem << "\n";

  // Summary, last
  std::string summary = "no power figure was compared";
  if (verdict.worst) {
    const auto& worst = all.comparisons[*verdict.worst];
    summary = "worst error " + percent(worst.error()) + " at " + check::partName(worst.part) + " " + worst.library +
              " " + worst.corner + " " + worst.item + ", " + percent(verdict.worstShare) + " of its bound, " +
              std::to_string(all.comparisons.size()) + " rows" +
              (all.problems.empty() ? "" : ", " + std::to_string(all.problems.size()) + " could not run");
  }
  std::cout << summary << "\n";
  return finishCheck("power", verdict.passed, !all.problems.empty());
}

}  // namespace tavlo
