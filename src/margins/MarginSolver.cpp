// ----------------------------------------------------------------------------
// MarginSolver.cpp
// Ideal-inverter width solve and noise-margin levels
// ----------------------------------------------------------------------------
#include "margins/MarginSolver.h"

#include <cmath>
#include <cstdio>
#include <map>
#include <memory>
#include <optional>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "margins/Bisection.h"
#include "margins/IdealInverterDeck.h"
#include "margins/TransferCurve.h"
#include "margins/WidthScan.h"
#include "run/SpiceRunner.h"

namespace tavlo::margins {

namespace {

// One supply and temperature through the solve
struct CornerSolve {
  double temperature = 0;
  double voltage = 0;
  int brackets = 0;
  std::unique_ptr<Bisection> bisection;
  std::optional<std::string> failure;
};

std::string cornerText(double voltage, double temperature) {
  return formatNumber(voltage) + " V, " + formatNumber(temperature) + " C";
}

std::string temperatureTag(double temperature) {
  char text[24];
  std::snprintf(text, sizeof text, "%s%03d", temperature < 0 ? "n" : "", int(std::lround(std::fabs(temperature))));
  return text;
}

}  // namespace

MarginSolver::MarginSolver(run::SpiceRunner& runner, std::filesystem::path templates, std::filesystem::path models,
                           std::string section)
    : runner_(runner), templates_(std::move(templates)), models_(std::move(models)), section_(std::move(section)) {}

MarginOutcome MarginSolver::solve(const std::string& deckPrefix, const std::vector<double>& temperatures,
                                  const std::vector<double>& voltages) {
  if (temperatures.empty() || voltages.empty())
    throw Error("margins: no supply or temperature to solve");
  auto deckTemplate = deck::DeckTemplate::load(templates_ / "ideal_inverter.sp");
  auto widths = logGrid(kLeastWidth, kGreatestWidth, kWidthsPerDecade);
  MarginOutcome outcome;

  std::vector<CornerSolve> corners;
  for (double temperature : temperatures)
    for (double voltage : voltages)
      corners.push_back({temperature, voltage, 0, nullptr, std::nullopt});

  // Scan, one deck per temperature with the width outermost
  std::vector<run::DeckJob> jobs;
  for (double temperature : temperatures) {
    std::vector<WidthEvaluation> evaluations;
    for (double width : widths)
      for (double voltage : voltages)
        evaluations.push_back({width, voltage});
    IdealInverterDeck deck(models_, section_, temperature);
    std::string name = deckPrefix + "_scan_" + temperatureTag(temperature);
    jobs.push_back({name, deck.switchingText(deckTemplate, name, evaluations), int(evaluations.size())});
  }
  auto scans = runner_.run(jobs, "margins");
  outcome.decks += int(jobs.size());

  // Narrowest bracket per corner
  for (size_t tIndex = 0; tIndex < temperatures.size(); ++tIndex) {
    const auto& scan = scans[tIndex];
    for (size_t vIndex = 0; vIndex < voltages.size(); ++vIndex) {
      auto& corner = corners[tIndex * voltages.size() + vIndex];
      std::string where = "margins at " + cornerText(corner.voltage, corner.temperature);
      try {
        if (scan.result.failed)
          throw Error(run::describeFailure(scan));
        std::vector<double> switching;
        for (size_t wIndex = 0; wIndex < widths.size(); ++wIndex)
          switching.push_back(scan.result.points.at(int(wIndex * voltages.size() + vIndex)).value("vm"));
        auto bracket = findBracket(widths, switching, corner.voltage / 2, where);
        corner.brackets = bracket.count;
        corner.bisection = std::make_unique<Bisection>(where, bracket.low, bracket.high, bracket.valueAtLow,
                                                       bracket.valueAtHigh, corner.voltage / 2,
                                                       BisectionScale::logarithmic);
      } catch (const Error& error) {
        corner.failure = error.what();
      }
    }
  }

  // Halvings, one deck per temperature each
  for (int halving = 0; halving < kHalvings; ++halving) {
    jobs.clear();
    std::vector<std::vector<CornerSolve*>> active;
    for (size_t tIndex = 0; tIndex < temperatures.size(); ++tIndex) {
      std::vector<WidthEvaluation> evaluations;
      std::vector<CornerSolve*> members;
      for (size_t vIndex = 0; vIndex < voltages.size(); ++vIndex) {
        auto& corner = corners[tIndex * voltages.size() + vIndex];
        if (corner.failure)
          continue;
        evaluations.push_back({corner.bisection->midpoint(), corner.voltage});
        members.push_back(&corner);
      }
      if (evaluations.empty())
        continue;
      IdealInverterDeck deck(models_, section_, temperatures[tIndex]);
      std::string name = deckPrefix + "_halving" + std::to_string(halving + 1) + "_" +
                         temperatureTag(temperatures[tIndex]);
      jobs.push_back({name, deck.switchingText(deckTemplate, name, evaluations), int(evaluations.size())});
      active.push_back(members);
    }
    if (jobs.empty())
      break;
    auto results = runner_.run(jobs, "margins");
    outcome.decks += int(jobs.size());
    for (size_t job = 0; job < jobs.size(); ++job)
      for (size_t member = 0; member < active[job].size(); ++member) {
        auto* corner = active[job][member];
        try {
          if (results[job].result.failed)
            throw Error(run::describeFailure(results[job]));
          corner->bisection->narrow(results[job].result.points.at(int(member)).value("vm"));
        } catch (const Error& error) {
          corner->failure = error.what();
        }
      }
  }

  // Transfer curves at the solved widths
  jobs.clear();
  std::vector<std::vector<CornerSolve*>> swept;
  std::vector<std::vector<TransferSweep>> sweeps;
  for (size_t tIndex = 0; tIndex < temperatures.size(); ++tIndex) {
    std::vector<TransferSweep> list;
    std::vector<CornerSolve*> members;
    for (size_t vIndex = 0; vIndex < voltages.size(); ++vIndex) {
      auto& corner = corners[tIndex * voltages.size() + vIndex];
      if (corner.failure)
        continue;
      list.push_back({corner.bisection->nearerEnd(), corner.voltage,
                      IdealInverterDeck::sampleCount(corner.voltage, kSweepStep)});
      members.push_back(&corner);
    }
    if (list.empty())
      continue;
    int points = 0;
    for (const auto& sweep : list)
      points += sweep.samples;
    IdealInverterDeck deck(models_, section_, temperatures[tIndex]);
    std::string name = deckPrefix + "_transfer_" + temperatureTag(temperatures[tIndex]);
    jobs.push_back({name, deck.transferText(deckTemplate, name, list, kSweepStep), points});
    swept.push_back(members);
    sweeps.push_back(list);
  }
  auto curves = jobs.empty() ? std::vector<run::DeckOutcome>{} : runner_.run(jobs, "margins");
  outcome.decks += int(jobs.size());

  // Levels per corner
  std::vector<MarginRow> rows;
  for (size_t job = 0; job < jobs.size(); ++job) {
    int first = 0;
    for (size_t member = 0; member < swept[job].size(); ++member) {
      auto* corner = swept[job][member];
      const auto& sweep = sweeps[job][member];
      try {
        if (curves[job].result.failed)
          throw Error(run::describeFailure(curves[job]));
        std::vector<double> inputs;
        std::vector<double> outputs;
        for (int sample = 0; sample < sweep.samples; ++sample) {
          const auto& point = curves[job].result.points.at(first + sample);
          inputs.push_back(point.value("vin"));
          outputs.push_back(point.value("vout"));
        }
        TransferCurve curve(inputs, outputs, "margins at " + cornerText(corner->voltage, corner->temperature));
        auto levels = curve.levels();

        MarginRow row;
        row.temperature = corner->temperature;
        row.voltage = corner->voltage;
        row.pfetWidth = sweep.width;
        row.switching = levels.switching;
        row.vil = levels.vil;
        row.vih = levels.vih;
        row.vol = levels.vol;
        row.voh = levels.voh;
        row.brackets = corner->brackets;
        row.halvings = corner->bisection->halvings();
        rows.push_back(row);
      } catch (const Error& error) {
        corner->failure = error.what();
      }
      first += sweep.samples;
    }
  }

  for (const auto& corner : corners)
    if (corner.failure)
      outcome.unsolved.push_back({corner.temperature, corner.voltage, *corner.failure});
  outcome.table = MarginTable(rows);
  return outcome;
}

}  // namespace tavlo::margins
