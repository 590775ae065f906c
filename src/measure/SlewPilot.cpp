// ----------------------------------------------------------------------------
// SlewPilot.cpp
// Inverter fanout-of-four slew per supply
// ----------------------------------------------------------------------------
#include "measure/SlewPilot.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "run/SpiceRunner.h"

namespace tavlo::measure {

namespace {

// Windows from 0.1 ns to 10 ms, and the steps in each
constexpr int kFirstDecade = -10;
constexpr int kLastDecade = -2;
constexpr double kStepsPerWindow = 2000;

// A window resolves an edge when the edge spans a hundredth of it, twenty steps or more
constexpr double kResolvedShare = 0.01;

}  // namespace

std::optional<double> findResolvedSlew(const std::vector<PilotRung>& rungs) {
  const PilotRung* shortest = nullptr;
  for (const auto& rung : rungs) {
    if (!rung.measured || rung.slew < kResolvedShare * rung.window)
      continue;
    if (!shortest || rung.window < shortest->window)
      shortest = &rung;
  }
  if (!shortest)
    return std::nullopt;
  return shortest->slew;
}

SlewPilot::SlewPilot(run::SpiceRunner& runner, const std::filesystem::path& templates, deck::CircuitSetting circuit,
                     deck::Thresholds thresholds)
    : runner_(runner), templates_(templates), circuit_(std::move(circuit)), thresholds_(thresholds) {}

std::map<double, PilotSlews> SlewPilot::measure(const std::string& deckName, const std::string& cell,
                                                const std::vector<std::string>& ports,
                                                const std::vector<double>& voltages, double inputSlew) {
  // Ladder of windows per supply and edge
  struct Rung {
    double voltage;
    bool outputRises;
    double window;
  };
  std::vector<Rung> rungs;
  std::vector<deck::StimulusPoint> points;
  for (double voltage : voltages)
    for (bool outputRises : {true, false})
      for (int decade = kFirstDecade; decade <= kLastDecade; ++decade) {
        double window = std::pow(10.0, decade);
        deck::StimulusPoint point;
        point.id = int(points.size());
        point.voltage = voltage;
        point.slew = inputSlew;
        point.inputRises = !outputRises;
        point.outputRises = outputRises;
        point.start = window / 1000;
        point.stop = window;
        point.maxStep = window / kStepsPerWindow;
        if (point.start + deck::rampDuration(inputSlew, thresholds_, point.inputRises) >= point.stop)
          continue;
        points.push_back(point);
        rungs.push_back({voltage, outputRises, window});
      }

  deck::NldmDeck deck(deckName, cell, ports, {"A"}, "A", "Y");
  auto deckTemplate = deck::DeckTemplate::load(templates_ / "fanout.sp");
  std::vector<run::DeckJob> jobs{{deckName, deck.fanoutText(deckTemplate, circuit_, thresholds_, points),
                                  int(points.size())}};
  auto outcome = runner_.run(jobs, "pilot").at(0);
  if (outcome.result.failed)
    throw Error("pilot: " + run::describeFailure(outcome));

  // Shortest resolving window per supply and edge
  std::map<double, PilotSlews> result;
  for (double voltage : voltages) {
    for (bool outputRises : {true, false}) {
      std::vector<PilotRung> ladder;
      for (size_t index = 0; index < rungs.size(); ++index) {
        if (rungs[index].voltage != voltage || rungs[index].outputRises != outputRises)
          continue;
        PilotRung rung{rungs[index].window, false, 0};
        auto point = outcome.result.points.find(int(index));
        if (point != outcome.result.points.end() && !point->second.failed) {
          rung.measured = true;
          rung.slew = point->second.value("transition") / thresholds_.slewDerate;
        }
        ladder.push_back(rung);
      }
      auto slew = findResolvedSlew(ladder);
      if (!slew)
        throw Error("pilot: no window resolved the " + std::string(outputRises ? "rising" : "falling") +
                    " output of " + cell + " at " + formatNumber(voltage) + " V");
      (outputRises ? result[voltage].rise : result[voltage].fall) = *slew;
    }
  }
  return result;
}

std::map<double, double> SlewPilot::scales(const std::map<double, PilotSlews>& slews, double referenceVoltage) {
  auto reference = slews.find(referenceVoltage);
  if (reference == slews.end())
    throw Error("pilot has no run at the reference supply " + formatNumber(referenceVoltage) + " V");
  std::map<double, double> result;
  for (const auto& [voltage, measured] : slews)
    result[voltage] = measured.mean() / reference->second.mean();
  return result;
}

std::map<double, double> SlewPilot::edgeScales(const std::map<double, PilotSlews>& slews, double referenceVoltage,
                                               bool outputRises) {
  auto reference = slews.find(referenceVoltage);
  if (reference == slews.end())
    throw Error("pilot has no run at the reference supply " + formatNumber(referenceVoltage) + " V");
  auto edgeSlew = [outputRises](const PilotSlews& measured) { return outputRises ? measured.rise : measured.fall; };
  std::map<double, double> result;
  for (const auto& [voltage, measured] : slews) {
    if (!(edgeSlew(measured) > 0) || !(edgeSlew(reference->second) > 0))
      throw Error("pilot has no positive " + std::string(outputRises ? "rising" : "falling") + " slew at " +
                  formatNumber(voltage) + " V");
    result[voltage] = edgeSlew(measured) / edgeSlew(reference->second);
  }
  return result;
}

}  // namespace tavlo::measure
