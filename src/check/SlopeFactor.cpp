// ----------------------------------------------------------------------------
// SlopeFactor.cpp
// Subthreshold slope factor of the kit's nfet
// ----------------------------------------------------------------------------
#include "check/SlopeFactor.h"

#include <cmath>
#include <sstream>

#include "check/ClosedFormInverter.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"
#include "measure/Corner.h"
#include "run/SpiceRunner.h"

namespace tavlo::check {

namespace {

bool positiveFinite(double value) { return std::isfinite(value) && value > 0; }

// Every error line of a failed deck, or the point's own reason
std::string failureReason(const run::DeckResult& result, const run::PointResult* point) {
  std::string reason;
  for (const auto& line : result.errors)
    reason += (reason.empty() ? "" : "; ") + line;
  if (point && point->failed)
    reason += (reason.empty() ? "" : "; ") + point->reason;
  return reason.empty() ? "no reason given" : reason;
}

}  // namespace

double slopeFactor(double lowGate, double lowCurrent, double highGate, double highCurrent, double temperature) {
  if (!positiveFinite(lowCurrent) || !positiveFinite(highCurrent))
    throw Error("slope factor: drain currents " + formatNumber(lowCurrent) + " A and " + formatNumber(highCurrent) +
                " A are not both positive");
  if (!std::isfinite(lowGate) || !std::isfinite(highGate) || !(highGate > lowGate))
    throw Error("slope factor: gate voltages " + formatNumber(lowGate) + " V and " + formatNumber(highGate) +
                " V are not in rising order");
  if (!(highCurrent > lowCurrent))
    throw Error("slope factor: the drain current does not rise with the gate");
  return (highGate - lowGate) / (thermalVoltage(temperature) * std::log(highCurrent / lowCurrent));
}

SlopeFactorDeck::SlopeFactorDeck(std::string name) : name_(std::move(name)) {}

std::string SlopeFactorDeck::text(const deck::DeckTemplate& deckTemplate, const SlopeCorner& corner) const {
  if (!positiveFinite(corner.voltage) || !(corner.voltage / 2 > kGateStep))
    throw Error(name_ + ": the supply must exceed twice the gate step of " + formatNumber(kGateStep) + " V");

  // One operating point per gate voltage
  std::ostringstream control;
  for (int point = 0; point < kPoints; ++point) {
    double gate = corner.voltage / 2 + (point == 0 ? -kGateStep : kGateStep);
    control << "alter vgate dc = " << deck::deckNumber(gate) << "\n";
    control << "op\n";
    control << "let gate = v(gate)\n";
    control << "let current = -i(vdrain)\n";
    control << "echo \"@ deck=" << name_ << " point=" << point << " gate=$&gate current=$&current\"\n";
    control << "destroy all\n";
  }
  std::string block = control.str();
  block.pop_back();

  return deckTemplate.fill({{"deck", name_},
                            {"models", corner.models.string()},
                            {"section", corner.section},
                            {"gmin", deck::deckNumber(kGmin)},
                            {"temperature", deck::deckNumber(corner.temperature)},
                            {"vdd", deck::deckNumber(corner.voltage)},
                            {"width", deck::deckNumber(kWidth)},
                            {"length", deck::deckNumber(kLength)},
                            {"control", block}});
}

double SlopeFactorDeck::slopeFactor(const run::DeckResult& result, double temperature) const {
  if (result.failed)
    throw Error("slope-factor deck " + name_ + " failed: " + failureReason(result, nullptr));

  // Both points, each with its gate and current
  double gates[kPoints];
  double currents[kPoints];
  for (int point = 0; point < kPoints; ++point) {
    auto found = result.points.find(point);
    if (found == result.points.end())
      throw Error("slope-factor deck " + name_ + " gave no point " + std::to_string(point));
    if (found->second.failed)
      throw Error("slope-factor deck " + name_ + " point " + std::to_string(point) +
                  " failed: " + failureReason(result, &found->second));
    try {
      gates[point] = found->second.value("gate");
      currents[point] = found->second.value("current");
    } catch (const Error& error) {
      throw Error("slope-factor deck " + name_ + ": " + error.what());
    }
  }
  try {
    return check::slopeFactor(gates[0], currents[0], gates[1], currents[1], temperature);
  } catch (const Error& error) {
    throw Error(name_ + ": " + error.what());
  }
}

std::map<double, double> measureSlopeFactors(run::SpiceRunner& runner, const deck::DeckTemplate& deckTemplate,
                                             const std::filesystem::path& models, const std::string& section,
                                             double temperature, const std::vector<double>& voltages) {
  if (voltages.empty())
    throw Error("slope factor: no supply to measure");

  // One deck per supply
  std::vector<SlopeFactorDeck> decks;
  std::vector<run::DeckJob> jobs;
  for (double voltage : voltages) {
    decks.emplace_back("nfet_slope_" + measure::Corner::nameFor(section, temperature, voltage));
    jobs.push_back({decks.back().name(), decks.back().text(deckTemplate, {models, section, temperature, voltage}),
                    SlopeFactorDeck::kPoints});
  }
  auto outcomes = runner.run(jobs, "slope");
  if (outcomes.size() != jobs.size())
    throw Error("slope factor: the runner returned " + std::to_string(outcomes.size()) + " outcomes for " +
                std::to_string(jobs.size()) + " decks");

  std::map<double, double> factors;
  for (size_t index = 0; index < voltages.size(); ++index)
    factors[voltages[index]] = decks[index].slopeFactor(outcomes[index].result, temperature);
  return factors;
}

}  // namespace tavlo::check
