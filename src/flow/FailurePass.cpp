// ----------------------------------------------------------------------------
// FailurePass.cpp
// Monte Carlo failure pass at the cycle time
// ----------------------------------------------------------------------------
#include "flow/FailurePass.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>

#include "common/CheckCsv.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "flow/CycleStage.h"
#include "flow/FailureStage.h"
#include "flow/LibraryKit.h"
#include "flow/MarginStage.h"
#include "flow/RunModelLibrary.h"
#include "margins/MarginTable.h"
#include "measure/Corner.h"
#include "run/SpiceRunner.h"
#include "variation/ChainDeck.h"
#include "variation/DeviceProbe.h"
#include "variation/FailureJudge.h"
#include "variation/MinimumEnergySupply.h"
#include "variation/VariationModels.h"

namespace tavlo {

namespace fs = std::filesystem;

namespace {

constexpr const char* kInverter = "inv_1";

std::string number(double value) { return CheckCsv::number(value); }

// Probe currents of one sample's points agree within this share of their size
constexpr double kSameCurrent = 1e-6;

}  // namespace

bool ProbeMatch::same() const {
  return std::fabs(chainCurrent - failureCurrent) <= kSameCurrent * std::fabs(failureCurrent);
}

std::string FailurePassPlan::deckName(int first, int last) const {
  return "failures_" + library + "_" + std::to_string(first) + "_" + std::to_string(last);
}

variation::FailurePassDeck FailurePassPlan::deck(const std::string& name) const { return {name, library, benches}; }

double cycleTimeOf(const fs::path& table, const std::string& corner) {
  auto csv = CsvTable::read(table);
  for (size_t row = 0; row < csv.rows().size(); ++row)
    if (csv.text(row, "row") == "cycle" && csv.text(row, "corner") == corner) {
      double cycle = csv.number(row, "cycle_s");
      if (!(cycle > 0))
        throw Error(table.string() + ": the cycle time of " + corner + " is not positive");
      return cycle;
    }
  throw Error(table.string() + " holds no cycle time for " + corner +
              ", so its failure benches have no phase time; run the chain pass there first");
}

OperationEnergy operationEnergy(const std::vector<PhaseCharge>& phases, double voltage, double phaseTime,
                                int operations) {
  if (phases.empty() || operations < 1 || !(phaseTime > 0))
    throw Error("energy per operation needs energy phases, one operation or more and a positive phase time");
  double charge = 0;
  double leakageCharge = 0;
  for (const auto& phase : phases) {
    charge += phase.charge;
    leakageCharge += phase.endCurrent * phaseTime;
  }
  OperationEnergy energy;
  energy.total = -voltage * charge / operations;
  energy.leakage = -voltage * leakageCharge / operations;
  energy.dynamic = energy.total - energy.leakage;
  return energy;
}

std::vector<EnergySummary> summarizeEnergies(const FailurePassPlan& plan, const std::vector<SampleEnergy>& energies) {
  // Sample energies per cell and supply
  std::map<std::pair<size_t, size_t>, std::vector<OperationEnergy>> groups;
  for (const auto& entry : energies) {
    size_t cell = size_t(std::find(plan.cells.begin(), plan.cells.end(), entry.cell) - plan.cells.begin());
    size_t supply = size_t(std::find(plan.corners.begin(), plan.corners.end(), entry.corner) - plan.corners.begin());
    if (cell == plan.cells.size() || supply == plan.corners.size())
      throw Error("energy of " + entry.cell + " at " + entry.corner + " belongs to no bench of " + plan.library);
    groups[{cell, supply}].push_back(entry.energy);
  }

  // Means and the standard error of the total
  std::vector<EnergySummary> summaries;
  for (size_t cell = 0; cell < plan.cells.size(); ++cell)
    for (size_t supply = 0; supply < plan.corners.size(); ++supply) {
      auto found = groups.find({cell, supply});
      size_t count = found == groups.end() ? 0 : found->second.size();
      if (count < 2)
        throw Error(plan.library + " " + plan.cells[cell] + " at " + plan.corners[supply] + " has " +
                    std::to_string(count) + " sample energies, and a standard error needs two or more");
      EnergySummary summary;
      summary.cell = plan.cells[cell];
      summary.corner = plan.corners[supply];
      summary.voltage = plan.points.at(supply).voltage;
      summary.samples = int(count);
      summary.operations = plan.benches.at(cell).sequence().operations();
      for (const auto& energy : found->second) {
        summary.energy += energy.total / double(count);
        summary.dynamic += energy.dynamic / double(count);
        summary.leakage += energy.leakage / double(count);
      }
      double squares = 0;
      for (const auto& energy : found->second)
        squares += (energy.total - summary.energy) * (energy.total - summary.energy);
      summary.standardError = std::sqrt(squares / double(count - 1)) / std::sqrt(double(count));
      summaries.push_back(summary);
    }
  return summaries;
}

std::vector<FailurePassPlan> planFailurePass(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  if (!config.monteCarlo)
    throw Error(config.name + ": the run configuration has no [montecarlo]");
  const auto& request = *config.monteCarlo;
  fs::path runFolder = root / "build" / config.name;
  auto margins = margins::MarginTable::read(marginTablePath(root, config));
  auto corners = request.cornerNames();

  // Levels and cycle times of every bench supply, before any deck
  std::vector<FailurePassPlan> plans;
  for (const auto& label : request.libraries) {
    const auto& library = config.findLibrary(label);
    if (library.failureCells.empty())
      continue;
    FailurePassPlan plan;
    plan.library = label;
    plan.cells = library.failureCells;
    plan.corners = corners;
    for (size_t index = 0; index < request.supplies.size(); ++index) {
      const auto& row = margins.find(request.supplies[index], request.temperature);
      variation::BenchPoint point;
      point.id = int(index);
      point.voltage = request.supplies[index];
      point.vol = row.vol;
      point.voh = row.voh;
      point.phaseTime = cycleTimeOf(cycleTablePath(root, config, label), corners[index]);
      plan.points.push_back(point);
    }
    plans.push_back(std::move(plan));
  }
  if (plans.empty())
    throw Error(config.name + ": no library of [montecarlo] lists failure_cells");

  // Ramp and step from the nominal chain at each supply
  auto chains = planChains(root, config, runner);
  auto modelsInclude = runModelInclude(root, config.name, runFolder / "work");
  for (auto& plan : plans) {
    auto chain = std::find_if(chains.begin(), chains.end(), [&](const ChainPlan& entry) {
      return entry.library == plan.library;
    });
    for (size_t index = 0; index < plan.points.size(); ++index) {
      const auto& nominal = chain->nominal.at(index);
      plan.points[index].ramp = nominal.meanTransition() / variation::ChainDeck::kRampShare;
      plan.points[index].maxStep = nominal.fastestTransition() / variation::ChainDeck::kStepsPerTransition;
    }

    // Benches side by side, each named after its cell
    auto kit = LibraryKit::open(config.findLibrary(plan.library), runFolder);
    std::string inverter = kit->location.cellName(kInverter);
    auto inverterPorts = kit->ports(kInverter);
    plan.circuit.models = modelsInclude;
    plan.circuit.section = variation::VariationModels::sectionName("tt", variation::Variation::Both);
    plan.circuit.temperature = request.temperature;
    for (const auto& shortName : plan.cells) {
      std::string cellName = kit->location.cellName(shortName);
      auto [sequence, outputPin] = benchSequence(kit->readCell(shortName));
      plan.benches.emplace_back(plan.library + "_" + shortName, cellName, kit->spice->subcircuit(cellName).ports, outputPin,
                           inverter, inverterPorts, sequence, shortName);
      plan.circuit.netlists.push_back(kit->netlistInclude(shortName, runFolder));
    }
    auto inverterNetlist = kit->netlistInclude(kInverter, runFolder);
    if (std::find(plan.circuit.netlists.begin(), plan.circuit.netlists.end(), inverterNetlist) ==
        plan.circuit.netlists.end())
      plan.circuit.netlists.push_back(inverterNetlist);
  }
  return plans;
}

SampleResults judgeSamples(const FailurePassPlan& plan, const run::DeckOutcome& deck,
                           const std::vector<variation::ChainSample>& samples) {
  if (deck.result.failed)
    throw Error(run::describeFailure(deck));
  auto places = plan.deck(deck.name).layout(samples, plan.points.size());
  const auto& benches = plan.benches;
  std::map<int, int> seeds;
  for (const auto& sample : samples)
    seeds[sample.sample] = sample.seed;

  // Output levels and energy phase charges of each sample, supply and bench
  std::map<std::tuple<int, size_t, size_t>, std::vector<variation::PhaseLevel>> levels;
  std::map<std::tuple<int, size_t, size_t>, std::vector<PhaseCharge>> charges;
  std::map<std::pair<int, size_t>, double> probes;
  for (size_t index = 0; index < places.size(); ++index) {
    const auto& place = places[index];
    const auto& point = deck.result.points.at(int(index));
    if (int(point.value("sample")) != place.sample || int(point.value("seed")) != seeds.at(place.sample))
      throw Error("deck " + deck.name + " point " + std::to_string(index) + " echoes another sample or seed");
    double probe = std::fabs(point.value(variation::DeviceProbe::kField));
    auto known = probes.find({place.sample, place.supply});
    if (known == probes.end())
      probes[{place.sample, place.supply}] = probe;
    else if (std::fabs(known->second - probe) > kSameCurrent * std::fabs(probe))
      throw Error("deck " + deck.name + " point " + std::to_string(index) + " echoes another probe current");
    const auto& phase = benches[place.bench].sequence().phases()[place.phase];
    if (phase.scored)
      levels[{place.sample, place.supply, place.bench}].push_back({place.phase, point.value("output")});
    if (phase.energy)
      charges[{place.sample, place.supply, place.bench}].push_back(
          {point.value("charge"), point.value("supply_current")});
  }

  // Verdicts and judged phases, sample by sample
  SampleResults results;
  for (const auto& sample : samples) {
    std::vector<double> currents;
    for (size_t supply = 0; supply < plan.points.size(); ++supply) {
      const auto& point = plan.points[supply];
      variation::FailureJudge judge(point.vol, point.voh);
      currents.push_back(probes.at({sample.sample, supply}));
      for (size_t bench = 0; bench < benches.size(); ++bench) {
        const auto& sequence = benches[bench].sequence();
        const auto& benchLevels = levels.at({sample.sample, supply, bench});
        for (const auto& level : benchLevels) {
          const auto& phase = sequence.phases()[level.phase];
          results.phases.push_back({{plan.cells[bench], phase.check, plan.corners[supply], point.voltage,
                                     sample.sample, sample.seed},
                                    level.phase, phase.name, phase.outputHigh,
                                    level.level, judge.margin(phase.outputHigh, level.level),
                                    judge.passes(phase.outputHigh, level.level)});
        }
        for (const auto& verdict : judge.judge(sequence, benchLevels))
          results.verdicts.push_back({{plan.cells[bench], verdict.check, plan.corners[supply], point.voltage,
                                       sample.sample, sample.seed},
                                      verdict.passed,
                                      verdict.passed ? "" : sequence.phases()[verdict.firstFailingPhase].name,
                                      verdict.worstMargin});
        results.energies.push_back({plan.cells[bench], plan.corners[supply], point.voltage, sample.sample,
                                    sample.seed,
                                    operationEnergy(charges.at({sample.sample, supply, bench}), point.voltage,
                                                    point.phaseTime, sequence.operations())});
      }
    }
    results.probes.push_back({sample.sample, currents});
  }
  return results;
}

const std::vector<std::string>& sampleVerdictColumns() {
  static const std::vector<std::string> names{"cell",   "check", "corner",  "supply_v",           "sample",
                                              "seed",   "verdict", "first_failing_phase", "least_margin_v"};
  return names;
}

const std::vector<std::string>& phaseRecordColumns() {
  static const std::vector<std::string> names{"cell",  "check",      "corner",   "supply_v", "temperature_c",
                                              "sample", "seed",      "phase",    "phase_name", "expected",
                                              "level_v", "margin_v", "verdict"};
  return names;
}

void writeSampleVerdicts(const std::vector<SampleVerdict>& verdicts, const fs::path& path) {
  CheckCsv table(sampleVerdictColumns());
  for (const auto& verdict : verdicts)
    table.addRow({verdict.cell, verdict.check, verdict.corner, number(verdict.voltage), std::to_string(verdict.sample),
                  std::to_string(verdict.seed), verdict.passed ? "pass" : "fail", verdict.firstFailingPhase,
                  number(verdict.leastMargin)});
  table.write(path);
}

void writePhaseRecords(const std::vector<PhaseRecord>& phases, double temperature, const fs::path& path) {
  CheckCsv table(phaseRecordColumns());
  for (const auto& phase : phases)
    table.addRow({phase.cell, phase.check, phase.corner, number(phase.voltage), number(temperature),
                  std::to_string(phase.sample), std::to_string(phase.seed), std::to_string(phase.phase),
                  phase.phaseName, phase.outputHigh ? "high" : "low", number(phase.level), number(phase.margin),
                  phase.passed ? "pass" : "fail"});
  table.write(path);
}

FailurePassOutcome runFailurePass(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  auto plans = planFailurePass(root, config, runner);
  const auto& request = *config.monteCarlo;
  fs::path runFolder = root / "build" / config.name;
  auto passTemplate = deck::DeckTemplate::load(root / "templates" / "failure_pass.sp");
  FailurePassOutcome outcome;
  outcome.samples = request.samples;
  outcome.seed = request.seed;

  // Samples shared among the workers, at most 25 to a deck, as in the chain pass
  int decksPerLibrary = (runner.workers() + int(plans.size()) - 1) / int(plans.size());
  variation::SamplePlan samplePlan(request.seed, request.samples, decksPerLibrary);
  std::vector<run::DeckJob> jobs;
  std::vector<std::pair<size_t, std::vector<variation::ChainSample>>> layout;
  for (size_t plan = 0; plan < plans.size(); ++plan)
    for (const auto& batch : samplePlan.batches()) {
      std::vector<variation::ChainSample> samples;
      for (int sample = batch.first; sample < batch.first + batch.count; ++sample)
        samples.push_back({sample, samplePlan.seed(sample)});
      std::string name = plans[plan].deckName(batch.first, batch.first + batch.count - 1);
      auto deck = plans[plan].deck(name);
      jobs.push_back({name, deck.text(passTemplate, plans[plan].circuit, plans[plan].points, samples),
                      int(deck.layout(samples, plans[plan].points.size()).size())});
      layout.push_back({plan, samples});
    }
  auto decks = runner.run(jobs, "failure pass");
  outcome.decks = int(jobs.size());

  // Results per library in sample order
  std::vector<SampleResults> results(plans.size());
  for (size_t job = 0; job < decks.size(); ++job) {
    if (decks[job].fromCache)
      ++outcome.cachedDecks;
    else {
      outcome.simulatedSeconds += decks[job].seconds;
      outcome.simulatedSamples += int(layout[job].second.size());
    }
    auto judged = judgeSamples(plans[layout[job].first], decks[job], layout[job].second);
    auto& into = results[layout[job].first];
    into.verdicts.insert(into.verdicts.end(), judged.verdicts.begin(), judged.verdicts.end());
    into.phases.insert(into.phases.end(), judged.phases.begin(), judged.phases.end());
    into.energies.insert(into.energies.end(), judged.energies.begin(), judged.energies.end());
    into.probes.insert(into.probes.end(), judged.probes.begin(), judged.probes.end());
  }

  // Counts, probe comparison and tables per library
  for (size_t index = 0; index < plans.size(); ++index) {
    const auto& plan = plans[index];
    LibraryPass library;
    library.library = plan.library;
    library.corners = plan.corners;
    for (const auto& point : plan.points)
      library.cycleTimes.push_back(point.phaseTime);
    library.results = std::move(results[index]);

    // Failures per cell, check and supply, in bench and check order
    std::vector<std::tuple<std::string, std::string, std::string>> order;
    std::map<std::tuple<std::string, std::string, std::string>, int> failures;
    for (const auto& verdict : library.results.verdicts) {
      auto key = std::make_tuple(verdict.cell, verdict.check, verdict.corner);
      if (failures.find(key) == failures.end()) {
        order.push_back(key);
        failures[key] = 0;
      }
      if (!verdict.passed)
        ++failures[key];
    }
    // First seen per supply, bench and check; listed per bench, check and supply
    std::map<std::pair<std::string, std::string>, size_t> checkPlace;
    for (const auto& key : order)
      checkPlace.insert({{std::get<0>(key), std::get<1>(key)}, checkPlace.size()});
    auto place = [&](const std::tuple<std::string, std::string, std::string>& key) {
      auto cell = std::find(plan.cells.begin(), plan.cells.end(), std::get<0>(key)) - plan.cells.begin();
      auto corner = std::find(plan.corners.begin(), plan.corners.end(), std::get<2>(key)) - plan.corners.begin();
      return std::make_tuple(cell, checkPlace.at({std::get<0>(key), std::get<1>(key)}), corner);
    };
    std::stable_sort(order.begin(), order.end(),
                     [&](const auto& left, const auto& right) { return place(left) < place(right); });
    CheckCsv counts({"cell", "check", "corner", "supply_v", "temperature_c", "samples", "failures", "rate",
                     "resolution", "seeds"});
    for (const auto& key : order) {
      const auto& [cell, check, corner] = key;
      size_t supply = size_t(std::find(plan.corners.begin(), plan.corners.end(), corner) - plan.corners.begin());
      FailureCount count{cell, check, corner, plan.points[supply].voltage,
                         variation::FailureRate(failures[key], request.samples)};
      counts.addRow({cell, check, corner, number(count.voltage), number(request.temperature),
                     std::to_string(request.samples), std::to_string(count.rate.failures()),
                     number(count.rate.rate()), number(count.rate.resolution()),
                     std::to_string(request.seed) + " to " + std::to_string(request.seed + request.samples - 1)});
      library.counts.push_back(count);
    }

    // Energy per operation of each sample, then per cell and supply
    std::string seeds = std::to_string(request.seed) + " to " + std::to_string(request.seed + request.samples - 1);
    CheckCsv sampleEnergies({"cell", "corner", "supply_v", "temperature_c", "sample", "seed", "energy_j", "dynamic_j",
                             "leakage_j"});
    for (const auto& entry : library.results.energies)
      sampleEnergies.addRow({entry.cell, entry.corner, number(entry.voltage), number(request.temperature),
                             std::to_string(entry.sample), std::to_string(entry.seed), number(entry.energy.total),
                             number(entry.energy.dynamic), number(entry.energy.leakage)});
    library.energies = summarizeEnergies(plan, library.results.energies);
    std::map<std::string, std::vector<variation::SupplyEnergy>> grids;
    for (const auto& summary : library.energies)
      grids[summary.cell].push_back({summary.voltage, summary.energy});
    CheckCsv energyTable({"cell", "corner", "supply_v", "temperature_c", "samples", "operations", "energy_j",
                          "standard_error_j", "dynamic_j", "leakage_j", "seeds", "minimum_energy_supply"});
    for (const auto& summary : library.energies)
      energyTable.addRow({summary.cell, summary.corner, number(summary.voltage), number(request.temperature),
                          std::to_string(summary.samples), std::to_string(summary.operations),
                          number(summary.energy), number(summary.standardError), number(summary.dynamic),
                          number(summary.leakage), seeds,
                          variation::MinimumEnergySupply(grids.at(summary.cell)).text()});

    // The chain pass's probe current of each sample and supply
    auto cycleTable = CsvTable::read(cycleTablePath(root, config, plan.library));
    std::map<std::pair<std::string, int>, double> chainProbe;
    for (size_t row = 0; row < cycleTable.rows().size(); ++row)
      if (cycleTable.text(row, "row") == "sample")
        chainProbe[{cycleTable.text(row, "corner"), cycleTable.count(row, "sample")}] =
            cycleTable.number(row, "probe_current_a");
    CheckCsv probeTable({"corner", "supply_v", "sample", "seed", "chain_current_a", "failure_current_a", "same"});
    for (const auto& [sample, currents] : library.results.probes)
      for (size_t supply = 0; supply < currents.size(); ++supply) {
        auto chain = chainProbe.find({plan.corners[supply], sample});
        if (chain == chainProbe.end())
          throw Error(cycleTablePath(root, config, plan.library).string() + " holds no sample " +
                      std::to_string(sample) + " at " + plan.corners[supply]);
        ProbeMatch match{plan.corners[supply], plan.points[supply].voltage, sample, samplePlan.seed(sample),
                         chain->second, currents[supply]};
        probeTable.addRow({match.corner, number(match.voltage), std::to_string(sample), std::to_string(match.seed),
                           number(match.chainCurrent), number(match.failureCurrent), match.same() ? "yes" : "no"});
        library.probes.push_back(match);
      }

    counts.write(runFolder / "tables" / ("failures_" + plan.library + ".csv"));
    writeSampleVerdicts(library.results.verdicts, runFolder / "failures" / ("samples_" + plan.library + ".csv"));
    writePhaseRecords(library.results.phases, request.temperature,
                      runFolder / "failures" / ("phases_" + plan.library + ".csv"));
    probeTable.write(runFolder / "failures" / ("probe_" + plan.library + ".csv"));
    energyTable.write(runFolder / "tables" / ("energy_" + plan.library + ".csv"));
    sampleEnergies.write(runFolder / "failures" / ("energy_" + plan.library + ".csv"));
    outcome.libraries.push_back(std::move(library));
  }
  return outcome;
}

std::string failurePassReportSection(const FailurePassOutcome& outcome, int number) {
  std::string text = "\n## " + std::to_string(number) + ". Failure rates under variation\n\n";
  text += "The failure pass ran every failure bench of each library on samples 0 to " +
          std::to_string(outcome.samples - 1) + " (seeds " + std::to_string(outcome.seed) + " to " +
          std::to_string(outcome.seed + outcome.samples - 1) + ", those of the chain pass) " +
          variation::kSampleVariationText +
          ". Each phase lasts the cycle time of its library and supply. A sample fails a check when any phase of it "
          "fails. A rate of N samples resolves 1/N, so no failure is printed as a bound, < 1/N. The "
          "pass used " + std::to_string(outcome.decks) + " decks, " + std::to_string(outcome.cachedDecks) +
          " of them from the cache";
  if (outcome.simulatedSamples > 0)
    text += ", and the simulated decks took " + formatted(outcome.simulatedSeconds / outcome.simulatedSamples, "%.2f") +
            " s of wall time per sample over every bench and supply";
  text += ".\n";
  for (const auto& library : outcome.libraries) {
    text += "\nThe rates of " + library.library + " are given below, with the cycle time of each supply. A rate "
            "marked with a drop to zero is zero at the next higher supply.\n\n";
    text += "| Cell | Check | Corner | Cycle time (us) | Failures | Rate | Resolution | Next supply |\n";
    text += "|---|---|---|---|---|---|---|---|\n";
    for (size_t index = 0; index < library.counts.size(); ++index) {
      const auto& count = library.counts[index];
      size_t supply = size_t(std::find(library.corners.begin(), library.corners.end(), count.corner) -
                             library.corners.begin());
      std::string next;
      if (index + 1 < library.counts.size() && library.counts[index + 1].cell == count.cell &&
          library.counts[index + 1].check == count.check) {
        const auto& higher = library.counts[index + 1];
        next = count.rate.failures() > 0 && higher.rate.failures() == 0 ? "drops to zero" : "";
      }
      text += "| " + count.cell + " | " + count.check + " | " + count.corner + " | " +
              formatted(1e6 * library.cycleTimes.at(supply), "%.4g") + " | " +
              std::to_string(count.rate.failures()) + " of " + std::to_string(count.rate.samples()) + " | " +
              count.rate.text() + " | " + formatted(count.rate.resolution(), "%.4g") + " | " + next + " |\n";
    }
  }

  // Energy per operation per library
  text += "\nThe energy per operation is the charge that each cell's own supply source delivers over its energy "
          "phases, times the supply, over the number of operations. A combinational cell's operation is one output "
          "rise and fall driven by its first input over two phases, and a latch's four scored phases are four "
          "operations. The leakage part is the supply current at each energy phase's end times the supply and the "
          "phase time, and the dynamic part is the rest. Each value is a mean over the samples, the energy with "
          "its standard error.\n";
  for (const auto& library : outcome.libraries) {
    text += "\nThe energy per operation of " + library.library + " is given below.\n\n";
    text += "| Cell | Corner | Energy (fJ) | Standard error (fJ) | Dynamic (fJ) | Leakage (fJ) | Samples |\n";
    text += "|---|---|---|---|---|---|---|\n";
    for (const auto& energy : library.energies)
      text += "| " + energy.cell + " | " + energy.corner + " | " + formatted(1e15 * energy.energy, "%.4g") + " | " +
              formatted(1e15 * energy.standardError, "%.2g") + " | " + formatted(1e15 * energy.dynamic, "%.4g") +
              " | " + formatted(1e15 * energy.leakage, "%.4g") + " | " + std::to_string(energy.samples) + " |\n";
  }

  // Minimum-energy supply per cell, the libraries side by side
  std::vector<std::string> cells;
  for (const auto& library : outcome.libraries)
    for (const auto& energy : library.energies)
      if (std::find(cells.begin(), cells.end(), energy.cell) == cells.end())
        cells.push_back(energy.cell);
  text += "\nThe minimum-energy supply of each cell is the grid supply of least mean energy, refined by the vertex "
          "of the parabola through it and its two neighbours. A least energy at the lowest or highest supply only "
          "bounds the minimum. The supplies are given below with the least mean energy on the grid. A dash marks "
          "a cell that the library does not run.\n\n";
  text += "| Cell |";
  std::string rule = "|---|";
  for (const auto& library : outcome.libraries) {
    text += " " + library.library + " |";
    rule += "---|";
  }
  text += "\n" + rule + "\n";
  for (const auto& cell : cells) {
    text += "| " + cell + " |";
    for (const auto& library : outcome.libraries) {
      std::vector<variation::SupplyEnergy> grid;
      for (const auto& energy : library.energies)
        if (energy.cell == cell)
          grid.push_back({energy.voltage, energy.energy});
      if (grid.empty()) {
        text += " - |";
        continue;
      }
      variation::MinimumEnergySupply minimum(grid);
      text += " " + minimum.text() + ", " + formatted(1e15 * minimum.least().energy, "%.4g") + " fJ at " +
              formatted(minimum.least().supply, "%.3f") + " V |";
    }
    text += "\n";
  }

  // Whether sample k's draws match between the passes
  text += "\nThe probe device (an nfet_01v8 of W 0.65 um and L 0.15 um with gate and drain at the supply, the last "
          "instance of both the chain and the failure decks) gives the on-current of one device of sample k in both "
          "passes. Equal currents would mean that sample k drew the same values for that device in both passes. "
          "The comparison is given below.\n\n";
  text += "| Library | Sample and supply pairs | Equal within 1e-6 | Median of failure over chain current |\n";
  text += "|---|---|---|---|\n";
  for (const auto& library : outcome.libraries) {
    std::vector<double> ratios;
    int same = 0;
    for (const auto& probe : library.probes) {
      ratios.push_back(probe.failureCurrent / probe.chainCurrent);
      if (probe.same())
        ++same;
    }
    std::sort(ratios.begin(), ratios.end());
    double median = ratios.empty() ? 0
                                   : ratios.size() % 2 ? ratios[ratios.size() / 2]
                                                       : (ratios[ratios.size() / 2 - 1] + ratios[ratios.size() / 2]) / 2;
    text += "| " + library.library + " | " + std::to_string(library.probes.size()) + " | " + std::to_string(same) +
            " | " + formatted(median, "%.4f") + " |\n";
  }
  return text;
}

}  // namespace tavlo
