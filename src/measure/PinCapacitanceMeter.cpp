// ----------------------------------------------------------------------------
// PinCapacitanceMeter.cpp
// Input pin charge driven by the library's inverter
// ----------------------------------------------------------------------------
#include "measure/PinCapacitanceMeter.h"

#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/SpiceRunner.h"

namespace tavlo::measure {

namespace {

constexpr double kRetryWindowFactor = 4;

// The Liberty value is the charge to the pin's 50% crossing, which the deck measures, over half the swing
constexpr double kHalfSwing = 0.5;

std::string shortName(const std::string& cell) {
  auto split = cell.rfind("__");
  return split == std::string::npos ? cell : cell.substr(split + 2);
}

}  // namespace

PinCapacitanceMeter::PinCapacitanceMeter(run::SpiceRunner& runner, const std::filesystem::path& templates,
                                         deck::CircuitSetting circuit, deck::Thresholds thresholds, DriverCell driver,
                                         std::string deckPrefix)
    : runner_(runner), circuit_(std::move(circuit)), thresholds_(thresholds), driver_(std::move(driver)),
      deckPrefix_(std::move(deckPrefix)), template_(deck::DeckTemplate::load(templates / "pin_capacitance.sp")) {}

void PinCapacitanceMeter::runRequests(const std::vector<Request>& requests, const std::string& stem,
                                      double windowFactor, std::map<size_t, Measured>& measured,
                                      std::vector<size_t>& failed, const std::vector<size_t>& members) {
  // One deck per cell and pin, covering every corner and edge
  std::map<std::pair<size_t, std::string>, std::vector<size_t>> groups;
  for (size_t member : members)
    groups[{requests[member].cell, requests[member].pin}].push_back(member);

  std::vector<run::DeckJob> jobs;
  std::vector<std::vector<size_t>> deckMembers;
  std::vector<std::vector<deck::CapacitancePoint>> deckPoints;
  for (const auto& [key, group] : groups) {
    const auto& setup = (*cells_)[key.first];
    std::string condition = (*corners_)[0].name.substr(0, (*corners_)[0].name.rfind('_'));
    std::string name = deckPrefix_ + "_" + shortName(setup.name) + "_" + key.second + "_" + condition + "_capacitance_" + stem;
    deck::CapacitanceCircuit circuit{setup.name,  setup.ports,  setup.inputs,     key.second,     setup.output,
                                     setup.netlist, driver_.name, driver_.ports, driver_.netlist};
    std::vector<deck::CapacitancePoint> points;
    for (size_t member : group) {
      const auto& request = requests[member];
      const auto& corner = (*corners_)[request.corner];
      auto point = planCapacitancePoint(corner.voltage, request.pinRises, corner.slews,
                                        capacitanceSideLevels(setup.arcs, request.pin), corner.waveform, thresholds_,
                                        windowFactor);
      point.id = int(points.size());
      points.push_back(point);
    }
    deck::CapacitanceDeck deck(name, circuit);
    jobs.push_back({name, deck.pinText(template_, circuit_, thresholds_, points), int(points.size())});
    deckMembers.push_back(group);
    deckPoints.push_back(points);
  }

  auto outcomes = runner_.run(jobs, "capacitance " + stem);
  for (size_t index = 0; index < outcomes.size(); ++index) {
    const auto& outcome = outcomes[index];
    decks_++;
    if (outcome.result.failed)
      throw Error("capacitance: " + run::describeFailure(outcome));
    for (size_t point = 0; point < deckMembers[index].size(); ++point) {
      size_t member = deckMembers[index][point];
      points_++;
      const auto& planned = deckPoints[index][point];
      auto found = outcome.result.points.find(int(point));
      if (found == outcome.result.points.end() || found->second.failed ||
          !settledOnRail(found->second.value("final"), planned.voltage, planned.pinRises)) {
        failed.push_back(member);
        continue;
      }
      const auto& result = found->second;
      double half = std::fabs(result.value("charge_half")) / (kHalfSwing * planned.voltage);
      double full = std::fabs(result.value("charge_full")) / planned.voltage;
      measured[member] = {half, full, result.value("delay")};
    }
  }
}

std::vector<std::vector<std::map<std::string, PinCharge>>> PinCapacitanceMeter::measure(
    const std::vector<CellSetup>& cells, const std::vector<CapacitanceCorner>& corners) {
  cells_ = &cells;
  corners_ = &corners;
  if (corners.empty())
    throw Error("no corner to measure capacitance at");

  // Every pin, corner and edge
  std::vector<Request> requests;
  for (size_t cell = 0; cell < cells.size(); ++cell)
    for (const auto& pin : cells[cell].inputs)
      for (size_t corner = 0; corner < corners.size(); ++corner)
        for (bool pinRises : {true, false})
          requests.push_back({cell, pin, corner, pinRises});
  std::vector<size_t> all;
  for (size_t index = 0; index < requests.size(); ++index)
    all.push_back(index);

  // First run, then one retry with a longer window
  std::map<size_t, Measured> measured;
  std::vector<size_t> failed, failedAgain;
  runRequests(requests, "r0", 1, measured, failed, all);
  if (!failed.empty()) {
    retried_ += int(failed.size());
    runRequests(requests, "r0_retry", kRetryWindowFactor, measured, failedAgain, failed);
  }

  // Per cell, corner and pin
  std::vector<std::vector<std::map<std::string, PinCharge>>> results(
      cells.size(), std::vector<std::map<std::string, PinCharge>>(corners.size()));
  for (size_t index = 0; index < requests.size(); ++index) {
    const auto& request = requests[index];
    PinCharge& charge = results[request.cell][request.corner][request.pin];
    auto found = measured.find(index);
    if (found == measured.end()) {
      charge.failure = std::string(request.pinRises ? "rising" : "falling") + " charge point failed at " +
                       corners[request.corner].name;
      continue;
    }
    (request.pinRises ? charge.riseHalf : charge.fallHalf) = found->second.half;
    (request.pinRises ? charge.riseFull : charge.fallFull) = found->second.full;
    (request.pinRises ? charge.riseDelay : charge.fallDelay) = found->second.delay;
  }
  for (auto& cell : results)
    for (auto& corner : cell)
      for (auto& [pin, charge] : corner)
        charge.complete = charge.failure.empty() && charge.riseHalf > 0 && charge.fallHalf > 0 &&
                          charge.riseFull > 0 && charge.fallFull > 0;
  return results;
}

}  // namespace tavlo::measure
