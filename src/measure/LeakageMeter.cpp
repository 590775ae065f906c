// ----------------------------------------------------------------------------
// LeakageMeter.cpp
// Static supply current of every input vector
// ----------------------------------------------------------------------------
#include "measure/LeakageMeter.h"

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/LeakageDeck.h"
#include "run/SpiceRunner.h"

namespace tavlo::measure {

namespace {

// The gmin that every deck's text sets
constexpr double kGmin = 1e-15;

// Vectors of more inputs than this are not enumerated
constexpr size_t kMostInputs = 12;

std::string shortName(const std::string& cell) {
  auto split = cell.rfind("__");
  return split == std::string::npos ? cell : cell.substr(split + 2);
}

}  // namespace

double CellLeakage::meanCurrent() const {
  if (states.empty())
    throw Error("no leakage state to take the mean of");
  double sum = 0;
  for (const auto& state : states)
    sum += state.current;
  return sum / double(states.size());
}

std::vector<std::map<std::string, bool>> inputVectors(const std::vector<std::string>& inputs) {
  if (inputs.empty() || inputs.size() > kMostInputs)
    throw Error("input vectors need 1 to " + std::to_string(kMostInputs) + " inputs, not " +
                std::to_string(inputs.size()));
  std::vector<std::map<std::string, bool>> vectors;
  size_t count = size_t{1} << inputs.size();
  for (size_t code = 0; code < count; ++code) {
    std::map<std::string, bool> levels;
    for (size_t input = 0; input < inputs.size(); ++input)
      if (!levels.emplace(inputs[input], (code >> (inputs.size() - 1 - input)) & 1U).second)
        throw Error("input " + inputs[input] + " is listed twice");
    vectors.push_back(std::move(levels));
  }
  return vectors;
}

std::string vectorCondition(const std::vector<std::string>& inputs, const std::map<std::string, bool>& levels) {
  std::string condition;
  for (const auto& pin : inputs) {
    auto found = levels.find(pin);
    if (found == levels.end())
      throw Error("input vector has no level for pin " + pin);
    condition += (condition.empty() ? "" : "&") + std::string(found->second ? "" : "!") + pin;
  }
  return condition;
}

LeakageMeter::LeakageMeter(run::SpiceRunner& runner, const std::filesystem::path& templates,
                           deck::CircuitSetting circuit, std::string deckPrefix)
    : runner_(runner), circuit_(std::move(circuit)), deckPrefix_(std::move(deckPrefix)),
      template_(deck::DeckTemplate::load(templates / "leakage.sp")) {}

std::vector<std::vector<CellLeakage>> LeakageMeter::measure(const std::vector<CellSetup>& cells,
                                                            const std::vector<Corner>& corners) {
  // One deck per cell and corner
  std::vector<run::DeckJob> jobs;
  std::vector<std::pair<size_t, size_t>> members;
  std::vector<std::vector<std::map<std::string, bool>>> vectors;
  for (size_t cell = 0; cell < cells.size(); ++cell)
    for (size_t corner = 0; corner < corners.size(); ++corner) {
      const auto& setup = cells[cell];
      std::string name = deckPrefix_ + "_" + shortName(setup.name) + "_leakage_" + corners[corner].name;
      deck::CircuitSetting circuit = circuit_;
      circuit.netlist = setup.netlist;
      auto states = inputVectors(setup.inputs);
      deck::LeakageDeck deck(name, setup.name, setup.ports, setup.inputs);
      jobs.push_back({name, deck.text(template_, circuit, corners[corner].voltage, kGmin, states), int(states.size())});
      members.push_back({cell, corner});
      vectors.push_back(states);
    }

  std::vector<std::vector<CellLeakage>> results(cells.size(), std::vector<CellLeakage>(corners.size()));
  auto outcomes = runner_.run(jobs, "leakage");
  for (size_t index = 0; index < outcomes.size(); ++index) {
    const auto& outcome = outcomes[index];
    decks_++;
    if (outcome.result.failed)
      throw Error("leakage: " + run::describeFailure(outcome));
    auto [cell, corner] = members[index];
    CellLeakage& leakage = results[cell][corner];
    for (size_t state = 0; state < vectors[index].size(); ++state) {
      LeakageState measured;
      measured.levels = vectors[index][state];
      measured.when = vectorCondition(cells[cell].inputs, measured.levels);
      auto found = outcome.result.points.find(int(state));
      if (found == outcome.result.points.end() || found->second.failed) {
        leakage.failure = "leakage with " + measured.when + " failed at " + corners[corner].name;
        break;
      }
      measured.current = found->second.value("current");
      if (!(measured.current > 0)) {
        leakage.failure = "leakage with " + measured.when + " at " + corners[corner].name +
                          " is not a current from the supply: " + formatNumber(measured.current) + " A";
        break;
      }
      leakage.states.push_back(measured);
    }
    leakage.complete = leakage.failure.empty();
  }
  return results;
}

}  // namespace tavlo::measure
