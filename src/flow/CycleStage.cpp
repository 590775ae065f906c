// ----------------------------------------------------------------------------
// CycleStage.cpp
// tavlo cycle: Monte Carlo chain pass and cycle time
// ----------------------------------------------------------------------------
#include "flow/CycleStage.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "common/CheckCsv.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "deck/DeckTemplate.h"
#include "flow/LibraryKit.h"
#include "flow/MarginStage.h"
#include "flow/NominalChain.h"
#include "margins/MarginTable.h"
#include "measure/SlewPilot.h"
#include "run/SpiceRunner.h"
#include "variation/DeviceSpread.h"
#include "variation/DeviceProbe.h"
#include "variation/VariationModels.h"

#include "flow/RunModelLibrary.h"

namespace tavlo {

namespace fs = std::filesystem;

namespace {

constexpr const char* kInverter = "inv_1";

// Samples of the device spread, per variation
constexpr int kSpreadSamples = 20;

// One sample and supply still to measure, with the window it gets next
struct PendingPoint {
  size_t plan = 0;
  int sample = 0;
  size_t supply = 0;
  variation::ChainPoint point;
};

std::string number(double value) { return CheckCsv::number(value); }

}  // namespace

namespace {

// On-current spread of single devices at the pass's lowest supply, written to tables/device_spread.csv
std::vector<variation::SpreadRow> measureDeviceSpread(const fs::path& root, const RunConfig& config,
                                                      const ChainPlan& plan, run::SpiceRunner& runner) {
  const auto& request = *config.monteCarlo;
  variation::SpreadSetting setting;
  setting.kitModels = plan.nominalCircuit.models;
  setting.nominalSection = plan.nominalCircuit.section;
  setting.variationModels = plan.circuit.models;
  setting.sections = plan.sections;
  setting.temperature = request.temperature;
  setting.voltage = *std::min_element(request.supplies.begin(), request.supplies.end());
  setting.baseSeed = request.seed;
  setting.samples = kSpreadSamples;
  variation::DeviceSpread spread("spread", setting);
  auto rows = spread.rows(runner.run(spread.jobs(deck::DeckTemplate::load(root / "templates" / "device_current.sp")),
                                     "spread"));
  variation::DeviceSpread::table(rows).write(root / "build" / config.name / "tables" / "device_spread.csv");
  return rows;
}

}  // namespace

double ChainSampleResult::delay() const { return std::max(riseDelay, fallDelay); }

variation::ChainDeck ChainPlan::deck(const std::string& name) const { return {name, inverter, ports}; }

fs::path cycleTablePath(const fs::path& root, const RunConfig& config, const std::string& library) {
  return root / "build" / config.name / "tables" / ("cycle_" + library + ".csv");
}

std::vector<ChainPlan> planChains(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  if (!config.monteCarlo)
    throw Error(config.name + ": the run configuration has no [montecarlo]");
  const auto& request = *config.monteCarlo;
  fs::path runFolder = root / "build" / config.name;
  auto margins = margins::MarginTable::read(marginTablePath(root, config));
  for (double supply : request.supplies)
    margins.find(supply, request.temperature);

  // The run's model library, whose variation sections hold the run's devices alone
  std::vector<std::unique_ptr<LibraryKit>> kits;
  for (const auto& label : request.libraries)
    kits.push_back(LibraryKit::open(config.findLibrary(label), runFolder));
  auto modelsInclude = runModelInclude(root, config.name, runFolder / "work");

  // Time scale of each library from the nominal pilot, then the nominal chain at each supply
  std::vector<ChainPlan> plans;
  auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");
  auto corners = request.cornerNames();
  int decks = 0;
  for (const auto& kit : kits) {
    ChainPlan plan;
    plan.library = kit->request->label;
    plan.inverter = kit->location.cellName(kInverter);
    plan.ports = kit->ports(kInverter);
    auto netlist = kit->netlistInclude(kInverter, runFolder);
    deck::CircuitSetting nominal{modelsInclude, "tt", netlist, request.temperature};
    plan.circuit = {modelsInclude, variation::VariationModels::sectionName("tt", variation::Variation::Both), netlist,
                    request.temperature};
    plan.nominalCircuit = nominal;
    for (auto variation : {variation::Variation::Both, variation::Variation::Global, variation::Variation::Mismatch})
      plan.sections[variation] = variation::VariationModels::sectionName("tt", variation);
    measure::SlewPilot pilot(runner, root / "templates", nominal, kit->thresholds);
    auto slews = pilot.measure("chain_pilot_" + plan.library + "_" + corners[0].substr(0, corners[0].rfind('_')),
                               plan.inverter, plan.ports, request.supplies, kitLeastSlew(kit->readCell(kInverter)));
    std::vector<NominalChainJob> jobs;
    for (size_t index = 0; index < request.supplies.size(); ++index) {
      double supply = request.supplies[index];
      const auto& row = margins.find(supply, request.temperature);
      const auto& slew = slews.at(supply);
      jobs.push_back({plan.library, corners[index], plan.inverter, plan.ports, nominal,
                      variation::ChainDeck::planPoint(0, supply, row.vol, row.voh,
                                                      slew.mean() * kit->thresholds.slewDerate,
                                                      std::min(slew.rise, slew.fall) * kit->thresholds.slewDerate)});
    }
    plan.nominal = runNominalChains(runner, chainTemplate, jobs, decks);

    // Sampled points from the nominal chain's own transitions, as the failure benches take them
    for (size_t index = 0; index < request.supplies.size(); ++index) {
      const auto& chain = plan.nominal[index];
      const auto& row = margins.find(chain.voltage, request.temperature);
      plan.corners.push_back(corners[index]);
      plan.points.push_back(variation::ChainDeck::planPoint(int(index), chain.voltage, row.vol, row.voh,
                                                            chain.meanTransition(), chain.fastestTransition()));
    }
    plans.push_back(std::move(plan));
  }
  return plans;
}

CycleOutcome runCycleStage(const fs::path& root, const RunConfig& config, run::SpiceRunner& runner) {
  auto plans = planChains(root, config, runner);
  const auto& request = *config.monteCarlo;
  auto chainTemplate = deck::DeckTemplate::load(root / "templates" / "fo4_chain.sp");
  CycleOutcome outcome;
  outcome.devices = measureDeviceSpread(root, config, plans.front(), runner);
  outcome.deviceSupply = *std::min_element(request.supplies.begin(), request.supplies.end());

  // Samples shared among the workers, at most 25 to a deck
  int decksPerLibrary = (runner.workers() + int(plans.size()) - 1) / int(plans.size());
  variation::SamplePlan samplePlan(request.seed, request.samples, decksPerLibrary);
  std::map<std::pair<size_t, int>, std::map<size_t, ChainSampleResult>> results;  // (plan, sample) -> supply

  // First decks, one per library and batch, every supply inside each sample's parse
  std::vector<run::DeckJob> jobs;
  std::vector<std::vector<PendingPoint>> layout;
  for (size_t plan = 0; plan < plans.size(); ++plan)
    for (const auto& batch : samplePlan.batches()) {
      std::vector<variation::ChainSample> samples;
      layout.emplace_back();
      for (int sample = batch.first; sample < batch.first + batch.count; ++sample) {
        samples.push_back({sample, samplePlan.seed(sample)});
        for (size_t supply = 0; supply < plans[plan].points.size(); ++supply)
          layout.back().push_back({plan, sample, supply, plans[plan].points[supply]});
      }
      std::string name = "cycle_" + plans[plan].library + "_" + std::to_string(batch.first) + "_" +
                         std::to_string(batch.first + batch.count - 1);
      jobs.push_back({name,
                      plans[plan].deck(name).monteCarloText(chainTemplate, plans[plan].circuit, plans[plan].points,
                                                            samples),
                      int(layout.back().size())});
      outcome.samplesPerDeck = std::max(outcome.samplesPerDeck, batch.count);
    }

  // Each result line must name the sample and seed that the deck ran at that place
  auto collect = [&](const std::vector<run::DeckOutcome>& decks, const std::vector<std::vector<PendingPoint>>& places,
                     int extension) {
    std::vector<PendingPoint> again;
    for (size_t job = 0; job < decks.size(); ++job) {
      const auto& deck = decks[job];
      if (deck.result.failed)
        throw Error(run::describeFailure(deck));
      for (size_t index = 0; index < places[job].size(); ++index) {
        const auto& place = places[job][index];
        const auto& point = deck.result.points.at(int(index));
        if (point.failed) {
          again.push_back({place.plan, place.sample, place.supply, variation::ChainDeck::extended(place.point)});
          continue;
        }
        if (int(point.value("sample")) != place.sample || int(point.value("seed")) != samplePlan.seed(place.sample))
          throw Error("deck " + deck.name + " point " + std::to_string(index) + " echoes another sample or seed");
        ChainSampleResult result;
        result.sample = place.sample;
        result.seed = samplePlan.seed(place.sample);
        result.riseDelay = point.value("rise_delay");
        result.fallDelay = point.value("fall_delay");
        result.extensions = extension;
        result.probeCurrent = std::fabs(point.value(variation::DeviceProbe::kField));
        results[{place.plan, place.sample}][place.supply] = result;
      }
    }
    return again;
  };

  // Time and memory of the simulated first decks
  auto first = runner.run(jobs, "cycle");
  outcome.chainDecks = int(jobs.size());
  for (size_t job = 0; job < first.size(); ++job) {
    if (first[job].fromCache) {
      ++outcome.cachedDecks;
      continue;
    }
    outcome.simulatedSeconds += first[job].seconds;
    outcome.simulatedSamples += int(layout[job].size() / plans[layout[job].front().plan].points.size());
    outcome.peakMemoryKilobytes = std::max(outcome.peakMemoryKilobytes, first[job].peakMemoryKilobytes);
  }
  auto missed = collect(first, layout, 0);

  // Points that missed a crossing, one deck per library and sample with longer windows
  for (int extension = 1; extension <= variation::ChainDeck::kMostExtensions && !missed.empty(); ++extension) {
    std::map<std::pair<size_t, int>, std::vector<PendingPoint>> bySample;
    for (const auto& place : missed)
      bySample[{place.plan, place.sample}].push_back(place);
    std::vector<run::DeckJob> retryJobs;
    std::vector<std::vector<PendingPoint>> retryLayout;
    for (const auto& [key, places] : bySample) {
      const auto& plan = plans[key.first];
      std::string name = "cycle_" + plan.library + "_" + std::to_string(key.second) + "_extended" +
                         std::to_string(extension);
      std::vector<variation::ChainPoint> points;
      for (const auto& place : places) {
        points.push_back(place.point);
        points.back().id = int(points.size()) - 1;
      }
      std::vector<variation::ChainSample> samples{{key.second, samplePlan.seed(key.second)}};
      retryJobs.push_back({name, plan.deck(name).monteCarloText(chainTemplate, plan.circuit, points, samples),
                           int(points.size())});
      retryLayout.push_back(places);
    }
    auto retried = runner.run(retryJobs, "cycle");
    outcome.retryDecks += int(retryJobs.size());
    missed = collect(retried, retryLayout, extension);
  }
  if (!missed.empty())
    throw Error("chain of " + plans[missed[0].plan].library + " sample " + std::to_string(missed[0].sample) +
                ": no crossing at " + plans[missed[0].plan].corners[missed[0].supply] + " after " +
                std::to_string(variation::ChainDeck::kMostExtensions) + " window extensions");

  // Cycle time per library and supply, and the table
  for (size_t plan = 0; plan < plans.size(); ++plan) {
    LibraryCycle library;
    library.library = plans[plan].library;
    CheckCsv table(variation::CycleTime::tableColumns());
    for (size_t supply = 0; supply < plans[plan].points.size(); ++supply) {
      CycleSupply entry;
      entry.corner = plans[plan].corners[supply];
      entry.voltage = plans[plan].points[supply].voltage;
      entry.nominalDelay = plans[plan].nominal[supply].delay();
      std::vector<double> delays;
      for (int sample = 0; sample < samplePlan.samples(); ++sample) {
        const auto& result = results.at({plan, sample}).at(supply);
        entry.samples.push_back(result);
        delays.push_back(result.delay());
        std::vector<std::string> row{"sample", entry.corner, number(entry.voltage), number(request.temperature),
                                     std::to_string(result.sample), std::to_string(result.seed),
                                     number(result.riseDelay), number(result.fallDelay), number(result.delay()),
                                     std::to_string(result.extensions), "", "", "", "",
                                     number(result.probeCurrent)};
        table.addRow(row);
      }
      entry.cycle = variation::CycleTime::fromDelays(delays);
      std::vector<std::string> row{"cycle", entry.corner, number(entry.voltage), number(request.temperature), "", "",
                                   "", "", "", "", std::to_string(entry.cycle.samples), number(entry.cycle.mean),
                                   number(entry.cycle.sigma), number(entry.cycle.cycle)};
      row.resize(variation::CycleTime::tableColumns().size());
      table.addRow(row);
      library.supplies.push_back(std::move(entry));
    }
    library.table = cycleTablePath(root, config, library.library);
    table.write(library.table);
    outcome.libraries.push_back(std::move(library));
  }
  return outcome;
}

std::string cycleReportSection(const CycleOutcome& outcome, const RunConfig& config, int number) {
  const auto& request = *config.monteCarlo;
  std::string text = "\n## " + std::to_string(number) + ". Cycle time under variation\n\n";
  text += "The chain pass ran " + std::to_string(request.samples) + " Monte Carlo samples per library, seeds " +
          std::to_string(request.seed) + " to " + std::to_string(request.seed + request.samples - 1) +
          ", on build/" + config.name + "/models/models.lib, section tt_mc, " + variation::kSampleVariationText +
          ". Each sample's chain is 50 stages of the library's inv_1, each driving three more inv_1, with the input at "
          "the ideal inverter's VOL and VOH. The chain delay is the larger of the rise and fall delays, and the "
          "cycle time is the mean plus three sample standard deviations.\n\n";
  text += "The cycle time per library and supply is given below.\n\n";
  text += "| Library | Corner | Nominal (us) | Samples | Mean (us) | Sigma (us) | Sigma over mean | Cycle time (us) | "
          "Retried |\n";
  text += "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& library : outcome.libraries)
    for (const auto& supply : library.supplies) {
      int retried = int(std::count_if(supply.samples.begin(), supply.samples.end(),
                                      [](const ChainSampleResult& sample) { return sample.extensions > 0; }));
      text += "| " + library.library + " | " + supply.corner + " | " + formatted(1e6 * supply.nominalDelay, "%.4g") +
              " | " + std::to_string(supply.cycle.samples) + " | " +
              formatted(1e6 * supply.cycle.mean, "%.4g") + " | " + formatted(1e6 * supply.cycle.sigma, "%.4g") +
              " | " + formatted(supply.cycle.sigma / supply.cycle.mean, "%.4f") + " | " +
              formatted(1e6 * supply.cycle.cycle, "%.4g") + " | " + std::to_string(retried) + " |\n";
    }
  text += "\nThe pass used " + std::to_string(outcome.chainDecks) + " chain decks of at most " +
          std::to_string(outcome.samplesPerDeck) + " samples, " + std::to_string(outcome.cachedDecks) +
          " of them from the cache. Retry decks, one per sample whose points missed a crossing, with windows four "
          "times longer: " + std::to_string(outcome.retryDecks) + ". ";
  if (outcome.simulatedSamples > 0)
    text += "The simulated decks took " + formatted(outcome.simulatedSeconds / outcome.simulatedSamples, "%.1f") +
            " s of wall time per sample over all its supplies, and the largest resident memory of one chain deck "
            "was " + formatted(outcome.peakMemoryKilobytes / 1024.0, "%.0f") + " MiB.\n";
  else
    text += "Every chain deck came from the cache, so this run measured no deck time or memory.\n";

  // Which variation each device receives
  text += "\nThe on-current |ID| at |VGS| = |VDS| = " + formatted(outcome.deviceSupply, "%.3f") +
          " V of single devices, over " + std::to_string(kSpreadSamples) + " samples with seeds from " +
          std::to_string(request.seed) + ", is given below per variation (tables/device_spread.csv). None is the "
          "run's tt section. A device receives a variation when its current differs between samples. Twin apart is "
          "the largest |I(twin) - I| / I over the samples, the twin an identical device at the same bias placed "
          "after every device: a draw shared by the whole sample would leave it at zero.\n\n";
  text += "| Device | Variation | Mean (nA) | Sigma over mean | Least (nA) | Greatest (nA) | Receives | Twin apart |\n";
  text += "|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : outcome.devices)
    text += "| " + row.device + " | " + variation::variationLabel(row.variation) + " | " +
            formatted(1e9 * row.mean, "%.4g") + " | " + formatted(row.sigmaOverMean, "%.3f") + " | " +
            formatted(1e9 * row.least, "%.4g") + " | " + formatted(1e9 * row.greatest, "%.4g") + " | " +
            (row.variation == variation::SpreadVariation::None ? "nominal" : row.varies ? "yes" : "no") + " | " +
            formatted(row.twinApart, "%.4f") + " |\n";
  return text;
}

}  // namespace tavlo
