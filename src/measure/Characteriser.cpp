// ----------------------------------------------------------------------------
// Characteriser.cpp
// NLDM tables from ngspice rounds
// ----------------------------------------------------------------------------
#include "measure/Characteriser.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include "common/Error.h"
#include "common/TextFile.h"
#include "measure/TableAxis.h"
#include "measure/TableModel.h"
#include "run/SpiceRunner.h"

namespace tavlo::measure {

namespace {

// Rounds end by count: each judgement adds a grid line or finishes, and each axis takes six lines
constexpr int kMostRounds = 40;
constexpr double kRetryWindowFactor = 4;
constexpr double kStepsPerTransition = 50;

// Tail runs: each window this many times the last, at most this many, each in this many steps
constexpr double kTailGrowth = 16;
constexpr int kMostTailRuns = 6;
constexpr size_t kTailPointsPerDeck = 12;
constexpr double kTailSteps = 1000;

std::string shortName(const std::string& cell) {
  auto split = cell.rfind("__");
  return split == std::string::npos ? cell : cell.substr(split + 2);
}

// tt_025C_0v40 gives tt_025C
std::string conditionName(const Corner& corner) { return corner.name.substr(0, corner.name.rfind('_')); }

bool sensePositive(const ArcSpec& arc) {
  if (arc.timingSense == "positive_unate")
    return true;
  if (arc.timingSense == "negative_unate")
    return false;
  throw Error("arc " + arc.relatedPin + " to " + arc.outputPin + " has sense " + arc.timingSense);
}

}  // namespace

bool PowerMiss::missed() const {
  return std::fabs(interpolated - direct) > std::max(kPowerShare * std::fabs(direct), kPowerFloor);
}

bool CellResult::complete() const {
  for (const auto& arc : arcs)
    if (!arc.complete)
      return false;
  for (const auto& input : inputPowers)
    if (input.heldStates > 0 && !input.complete)
      return false;
  return true;
}

std::string CellResult::failure() const {
  for (const auto& arc : arcs)
    if (!arc.complete)
      return arc.failure;
  for (const auto& input : inputPowers)
    if (input.heldStates > 0 && !input.complete)
      return input.failure;
  return "";
}

PointWindow placeWindow(const TableModel& delayTable, const TableModel& transitionTable, double slew, double load,
                        double slewScale, double edgeScale, double edgeDuration, double windowFactor) {
  if (!(slewScale > 0) || !(edgeScale > 0) || !(edgeDuration > 0) || !(windowFactor >= 1))
    throw Error("a window needs positive scales and edge length and a window factor of 1 or more");
  double shortest = *std::min_element(transitionTable.values().begin(), transitionTable.values().end());
  auto expectedDelay = [&](double scale) { return scale * std::fabs(delayTable.findValue(slew / scale, load)); };
  auto expectedTransition = [&](double scale) {
    return scale * std::max(transitionTable.findValue(slew / scale, load), shortest);
  };

  // Start and step from the mean scale
  PointWindow window;
  double transition = expectedTransition(slewScale);
  window.start = 0.05 * edgeDuration + 0.5 * transition;
  window.maxStep = transition / kStepsPerTransition;

  // The end takes the longer of the mean scale's estimate and that of the output edge's own scale. The pilot
  // inverter's two edges slow down unequally near threshold, and the mean scale read hdll's falling outputs at
  // 0.40 V 2.25 times too fast. Start and step keep the mean scale, so the end only decides whether a crossing
  // is seen, and no window is shorter than the mean scale alone would make it.
  double tail = std::max(expectedDelay(slewScale) + transition, expectedDelay(edgeScale) + expectedTransition(edgeScale));
  window.stop = window.start + windowFactor * (edgeDuration + 3 * tail);
  return window;
}

RelatedPinPower combineRelatedArcs(const std::vector<const ArcResult*>& arcs) {
  if (arcs.empty())
    throw Error("no arc to take a related pin's energy from");
  for (const ArcResult* arc : arcs)
    if (!arc->complete || arc->spread.states == 0)
      throw Error("a related pin's energy needs complete arcs");

  RelatedPinPower combined;
  combined.slews = arcs.front()->slews;
  combined.loads = arcs.front()->loads;
  size_t states = 0;
  for (const ArcResult* arc : arcs)
    states += arc->spread.states;
  for (size_t edge = 0; edge < 2; ++edge) {
    combined.power[edge].assign(combined.slews.size() * combined.loads.size(), 0.0);
    for (const ArcResult* arc : arcs) {
      double weight = double(arc->spread.states) / double(states);
      bool sameGrid = arc->slews == combined.slews && arc->loads == combined.loads;
      combined.interpolated = combined.interpolated || !sameGrid;
      TableModel table(TableAxis("input_net_transition", arc->slews),
                       TableAxis("total_output_net_capacitance", arc->loads), arc->power[edge]);
      for (size_t row = 0; row < combined.slews.size(); ++row)
        for (size_t column = 0; column < combined.loads.size(); ++column) {
          size_t index = row * combined.loads.size() + column;
          double value =
              sameGrid ? arc->power[edge][index] : table.findValue(combined.slews[row], combined.loads[column]);
          combined.power[edge][index] += weight * value;
        }
    }
  }
  return combined;
}

bool Characteriser::SampleKey::operator<(const SampleKey& other) const {
  return std::tie(cell, arc, corner, state, outputRises, location) <
         std::tie(other.cell, other.arc, other.corner, other.state, other.outputRises, other.location);
}

bool Characteriser::HeldKey::operator<(const HeldKey& other) const {
  return std::tie(cell, input, corner, state, inputRises, slew) <
         std::tie(other.cell, other.input, other.corner, other.state, other.inputRises, other.slew);
}

Characteriser::Characteriser(run::SpiceRunner& runner, const std::filesystem::path& templates,
                             deck::CircuitSetting circuit, deck::Thresholds thresholds, ErrorBound bound,
                             int maxAddedPerAxis, std::string deckPrefix)
    : runner_(runner), circuit_(std::move(circuit)), thresholds_(thresholds), bound_(bound),
      maxAddedPerAxis_(maxAddedPerAxis), deckPrefix_(std::move(deckPrefix)), nldmTemplate_(deck::DeckTemplate::load(templates / "nldm_arc.sp")) {}

LookupResult Characteriser::lookup(size_t cell, size_t arc, size_t corner, const Location& location) const {
  LookupResult result;
  const auto& spec = (*cells_)[cell].arcs[arc];
  for (bool outputRises : {true, false}) {
    std::vector<Sample> states;
    for (size_t state = 0; state < spec.sideStates.size(); ++state) {
      auto found = samples_.find({cell, arc, corner, state, outputRises, location});
      if (found == samples_.end())
        return {};
      if (!found->second) {
        result.state = LookupResult::State::Failed;
        return result;
      }
      states.push_back(*found->second);
    }
    const Sample& slowest = states[findSlowestState(states)];
    result.values[outputRises ? 0 : 1] = slowest.delay;
    result.values[outputRises ? 2 : 3] = slowest.transition;
  }
  result.state = LookupResult::State::Known;
  return result;
}

deck::StimulusPoint Characteriser::stimulus(const Request& request, double windowFactor) const {
  deck::StimulusPoint point;
  size_t cell = request.sample.cell;
  size_t corner = request.sample.corner;
  const auto& setup = (*cells_)[cell];
  size_t arc = request.sample.arc;
  const auto& spec = setup.arcs[arc];

  // Edges and side levels
  point.voltage = (*corners_)[corner].corner.voltage;
  point.outputRises = request.sample.outputRises;
  point.inputRises = sensePositive(spec) == point.outputRises;
  point.slew = request.sample.location.slew;
  point.load = request.sample.location.load;
  point.sideLevels = spec.sideStates.at(request.sample.state).levels;
  point.waveform = (*corners_)[corner].waveform;

  // Window from the kit's 1.80 V tables, scaled to this corner
  const auto& kit = setup.kitArcs[arc];
  const auto& setting = (*corners_)[corner];
  double edge = point.waveform.edge(point.slew, thresholds_, point.inputRises).duration;
  auto window = placeWindow(kit.tables[point.outputRises ? 0 : 1], kit.tables[point.outputRises ? 2 : 3], point.slew,
                            point.load, setting.slewScale, point.outputRises ? setting.riseScale : setting.fallScale,
                            edge, windowFactor);
  point.start = window.start;
  point.stop = window.stop;
  point.maxStep = window.maxStep;
  return point;
}

deck::StimulusPoint Characteriser::heldStimulus(const HeldKey& key, double windowFactor) const {
  deck::StimulusPoint point;
  const auto& setup = (*cells_)[key.cell];
  const auto& setting = (*corners_)[key.corner];
  const std::string& pin = setup.inputs[key.input];
  auto arc = std::find_if(setup.arcs.begin(), setup.arcs.end(),
                          [&](const ArcSpec& spec) { return spec.relatedPin == pin; });
  if (arc == setup.arcs.end())
    throw Error(setup.name + ": input " + pin + " has no arc to place its window");
  const auto& kit = setup.kitArcs[size_t(arc - setup.arcs.begin())];

  // Edge and held levels, the output on the kit's least load
  point.voltage = setting.corner.voltage;
  point.inputRises = key.inputRises;
  point.outputRises = false;
  point.outputHeld = true;
  point.slew = key.slew;
  point.load = kit.loads.front();
  point.sideLevels = heldStates_[key.cell][key.input].at(key.state).levels;
  point.waveform = setting.waveform;

  // The window that the pin's arc would need for either output edge
  double edge = point.waveform.edge(point.slew, thresholds_, point.inputRises).duration;
  auto rising = placeWindow(kit.tables[0], kit.tables[2], point.slew, point.load, setting.slewScale,
                            setting.riseScale, edge, windowFactor);
  auto falling = placeWindow(kit.tables[1], kit.tables[3], point.slew, point.load, setting.slewScale,
                             setting.fallScale, edge, windowFactor);
  point.start = std::max(rising.start, falling.start);
  point.stop = std::max(rising.stop, falling.stop);
  point.maxStep = std::min(rising.maxStep, falling.maxStep);
  return point;
}

void Characteriser::runRequests(const std::vector<Request>& requests, const std::string& stem, double windowFactor,
                                std::vector<Request>& failed) {
  // One deck per cell and related pin, covering every corner
  std::map<std::pair<size_t, std::string>, std::vector<const Request*>> groups;
  for (const auto& request : requests) {
    size_t cell = request.held ? request.heldKey.cell : request.sample.cell;
    const auto& setup = (*cells_)[cell];
    std::string pin =
        request.held ? setup.inputs[request.heldKey.input] : setup.arcs[request.sample.arc].relatedPin;
    groups[{cell, pin}].push_back(&request);
  }

  std::vector<run::DeckJob> jobs;
  std::vector<std::vector<const Request*>> members;
  std::vector<std::vector<deck::StimulusPoint>> deckPoints;
  for (const auto& [key, group] : groups) {
    const auto& setup = (*cells_)[key.first];
    std::string name = deckPrefix_ + "_" + shortName(setup.name) + "_" + key.second + "_" + conditionName((*corners_)[0].corner) + "_" + stem;
    std::vector<deck::StimulusPoint> points;
    for (const Request* request : group) {
      points.push_back(request->held ? heldStimulus(request->heldKey, windowFactor)
                                     : stimulus(*request, windowFactor));
      points.back().id = int(points.size()) - 1;
    }
    deck::NldmDeck deck(name, setup.name, setup.ports, setup.inputs, key.second, setup.output);
    deck::CircuitSetting circuit = circuit_;
    circuit.netlist = setup.netlist;
    jobs.push_back({name, deck.arcText(nldmTemplate_, circuit, thresholds_, points), int(points.size())});
    members.push_back(group);
    deckPoints.push_back(points);
  }

  auto outcomes = runner_.run(jobs, "nldm " + stem);
  for (size_t index = 0; index < outcomes.size(); ++index) {
    const auto& outcome = outcomes[index];
    counts_.decks++;
    counts_.cachedDecks += outcome.fromCache ? 1 : 0;
    if (outcome.result.failed) {
      std::string reason;
      for (const auto& line : outcome.result.errors)
        reason += (reason.empty() ? "" : "; ") + line;
      throw Error("deck " + outcome.name + " failed: " + reason);
    }
    for (size_t point = 0; point < members[index].size(); ++point) {
      const Request& request = *members[index][point];
      const deck::StimulusPoint& stimulusPoint = deckPoints[index][point];
      counts_.points++;
      counts_.heldPoints += request.held ? 1 : 0;
      auto found = outcome.result.points.find(int(point));
      if (found == outcome.result.points.end() || found->second.failed) {
        failed.push_back(request);
        continue;
      }
      const auto& result = found->second;

      // Energy fields that are all there and a supply current that is static again
      std::optional<PointEnergy> energy;
      try {
        energy = computeEnergy(readEnergy(result, stimulusPoint.stop),
                               {stimulusPoint.voltage, stimulusPoint.load,
                                stimulusPoint.outputRises && !stimulusPoint.outputHeld, stimulusPoint.stop});
      } catch (const Error&) {
        energy.reset();
      }
      if (!energy || !energy->settled) {
        counts_.unsettledPoints += energy ? 1 : 0;
        failed.push_back(request);
        continue;
      }

      // A current that still falls waits for tail runs, the timing being known
      if (!energy->steady) {
        counts_.tailPoints++;
        tails_.push_back({request, stimulusPoint,
                          readEnergy(result, stimulusPoint.stop),
                          {stimulusPoint.voltage, stimulusPoint.load,
                           stimulusPoint.outputRises && !stimulusPoint.outputHeld, stimulusPoint.stop}});
      }
      if (!request.held) {
        Sample sample{result.value("delay"), result.value("transition") / thresholds_.slewDerate};
        samples_[request.sample] = sample;
      }
      if (energy->steady)
        storeEnergy(request, energy->internal);
    }
  }
}

void Characteriser::storeEnergy(const Request& request, std::optional<double> energy) {
  if (request.held)
    heldEnergies_[request.heldKey] = energy;
  else if (energy)
    energies_[request.sample] = *energy;
  else
    energies_.erase(request.sample);
}

// Each tail run continues the point's window to kTailGrowth times the last end, with a step of a
// kTailSteps-th of its length. The first window's fine step has resolved the edge, and a tail run only adds
// the charge after it, which changes slowly. A point still falling after kMostTailRuns runs has no energy.
void Characteriser::runTails(const std::string& stem) {
  for (int run = 1; run <= kMostTailRuns && !tails_.empty(); ++run) {
    counts_.tailRuns++;
    double growth = std::pow(kTailGrowth, run);

    // One deck per cell and pin, as the first runs
    std::map<std::pair<size_t, std::string>, std::vector<size_t>> groups;
    for (size_t index = 0; index < tails_.size(); ++index) {
      const auto& request = tails_[index].request;
      size_t cell = request.held ? request.heldKey.cell : request.sample.cell;
      const auto& setup = (*cells_)[cell];
      std::string pin =
          request.held ? setup.inputs[request.heldKey.input] : setup.arcs[request.sample.arc].relatedPin;
      groups[{cell, pin}].push_back(index);
    }

    // Decks of at most kTailPointsPerDeck points, so that the workers share them
    std::vector<std::pair<std::pair<size_t, std::string>, std::vector<size_t>>> chunks;
    for (const auto& [key, group] : groups)
      for (size_t first = 0; first < group.size(); first += kTailPointsPerDeck)
        chunks.push_back({key, std::vector<size_t>(group.begin() + long(first),
                                                   group.begin() + long(std::min(group.size(), first + kTailPointsPerDeck)))});
    std::vector<run::DeckJob> jobs;
    std::vector<std::vector<size_t>> members;
    for (size_t chunk = 0; chunk < chunks.size(); ++chunk) {
      const auto& [key, group] = chunks[chunk];
      const auto& setup = (*cells_)[key.first];
      std::string name = deckPrefix_ + "_" + shortName(setup.name) + "_" + key.second + "_" +
                         conditionName((*corners_)[0].corner) + "_" + stem + "_tail" + std::to_string(run) + "_" +
                         std::to_string(chunk);
      std::vector<deck::StimulusPoint> points;
      for (size_t index : group) {
        auto point = tails_[index].point;
        point.tailFrom = point.stop;
        point.stop = growth * tails_[index].window.stop;
        point.maxStep = point.stop / kTailSteps;
        point.id = int(points.size());
        points.push_back(point);
      }
      deck::NldmDeck deck(name, setup.name, setup.ports, setup.inputs, key.second, setup.output);
      deck::CircuitSetting circuit = circuit_;
      circuit.netlist = setup.netlist;
      jobs.push_back({name, deck.arcText(nldmTemplate_, circuit, thresholds_, points), int(points.size())});
      members.push_back(group);
    }
    auto outcomes = runner_.run(jobs, "nldm " + stem + " tail " + std::to_string(run));

    // Energy of the joined windows, or another run
    std::vector<Tail> next;
    for (size_t index = 0; index < outcomes.size(); ++index) {
      const auto& outcome = outcomes[index];
      counts_.decks++;
      counts_.cachedDecks += outcome.fromCache ? 1 : 0;
      if (outcome.result.failed)
        throw Error(run::describeFailure(outcome));
      for (size_t point = 0; point < members[index].size(); ++point) {
        Tail& tail = tails_[members[index][point]];
        auto found = outcome.result.points.find(int(point));
        std::optional<PointEnergy> energy;
        if (found != outcome.result.points.end() && !found->second.failed) {
          try {
            energy = computeEnergy(tail.readings, tail.window, readTail(found->second), growth * tail.window.stop);
          } catch (const Error&) {
            energy.reset();
          }
        }
        if (energy && energy->settled && energy->steady) {
          storeEnergy(tail.request, energy->internal);
          continue;
        }
        if (run == kMostTailRuns) {
          counts_.unsteadyPoints++;
          storeEnergy(tail.request, std::nullopt);
          continue;
        }
        next.push_back(tail);
      }
    }
    tails_ = std::move(next);
  }
}

bool Characteriser::hasEnergy(size_t cell, size_t arc, size_t corner, const Location& location,
                              bool outputRises) const {
  const auto& spec = (*cells_)[cell].arcs[arc];
  for (size_t state = 0; state < spec.sideStates.size(); ++state)
    if (!energies_.count({cell, arc, corner, state, outputRises, location}))
      return false;
  return true;
}

StateEnergies Characteriser::energyAt(size_t cell, size_t arc, size_t corner, const Location& location,
                                      bool outputRises) const {
  std::vector<double> energies;
  const auto& spec = (*cells_)[cell].arcs[arc];
  for (size_t state = 0; state < spec.sideStates.size(); ++state) {
    auto found = energies_.find({cell, arc, corner, state, outputRises, location});
    if (found == energies_.end())
      throw Error("a grid point of a finished table has no energy");
    energies.push_back(found->second);
  }
  return combineStates(energies);
}

void Characteriser::measureInputPowers(std::vector<std::vector<CellResult>>& results) {
  const auto& cells = *cells_;
  const auto& corners = *corners_;

  // Every held state of every input, on the corner's starting slew axis of the pin's arc
  std::vector<Request> requests;
  std::map<std::tuple<size_t, size_t, size_t>, std::vector<double>> slewAxes;
  for (size_t cell = 0; cell < cells.size(); ++cell)
    for (size_t input = 0; input < cells[cell].inputs.size(); ++input) {
      if (heldStates_[cell][input].empty())
        continue;
      const auto& pin = cells[cell].inputs[input];
      auto arc = std::find_if(cells[cell].arcs.begin(), cells[cell].arcs.end(),
                              [&](const ArcSpec& spec) { return spec.relatedPin == pin; });
      if (arc == cells[cell].arcs.end())
        throw Error(cells[cell].name + ": input " + pin + " has no arc to take its slew axis from");
      const auto& kit = cells[cell].kitArcs[size_t(arc - cells[cell].arcs.begin())];
      for (size_t corner = 0; corner < corners.size(); ++corner) {
        auto slews = startingSlews(kit.slews, corners[corner].slewScale, corners[corner].corner.voltage);
        slewAxes[{cell, input, corner}] = slews;
        std::vector<double> simulated = slews;
        for (size_t index = 0; index + 1 < slews.size(); ++index)
          simulated.push_back((slews[index] + slews[index + 1]) / 2);
        for (size_t state = 0; state < heldStates_[cell][input].size(); ++state)
          for (bool inputRises : {true, false})
            for (double slew : simulated) {
              Request request;
              request.held = true;
              request.heldKey = {cell, input, corner, state, inputRises, slew};
              requests.push_back(request);
            }
      }
    }

  // First run, then one retry with a longer window
  std::vector<Request> failed, failedAgain;
  if (!requests.empty())
    runRequests(requests, "held", 1, failed);
  if (!failed.empty()) {
    counts_.retriedPoints += int(failed.size());
    runRequests(failed, "held_retry", kRetryWindowFactor, failedAgain);
  }
  runTails("held");
  for (const auto& request : failedAgain) {
    counts_.failedPoints++;
    heldEnergies_[request.heldKey] = std::nullopt;
  }

  // Mean over held states per slew and edge
  for (size_t cell = 0; cell < cells.size(); ++cell)
    for (size_t corner = 0; corner < corners.size(); ++corner) {
      auto& inputPowers = results[cell][corner].inputPowers;
      inputPowers.clear();
      for (size_t input = 0; input < cells[cell].inputs.size(); ++input) {
        InputPower power;
        power.pin = cells[cell].inputs[input];
        power.heldStates = heldStates_[cell][input].size();
        if (power.heldStates == 0) {
          inputPowers.push_back(power);
          continue;
        }
        power.slews = slewAxes.at({cell, input, corner});
        for (bool inputRises : {true, false})
          for (double slew : power.slews) {
            std::vector<double> energies;
            for (size_t state = 0; state < power.heldStates; ++state) {
              auto found = heldEnergies_.find({cell, input, corner, state, inputRises, slew});
              if (found == heldEnergies_.end() || !found->second) {
                if (power.failure.empty())
                  power.failure = power.pin + " held, " + (inputRises ? "rising" : "falling") + " at slew " +
                                  formatNumber(slew) + " s, " + corners[corner].corner.name + ": no static energy";
                continue;
              }
              energies.push_back(*found->second);
            }
            if (energies.size() == power.heldStates)
              power.power[inputRises ? 0 : 1].push_back(combineStates(energies).mean);
          }
        power.complete = power.failure.empty();

        // Each interval's centre against the table's interpolation there
        for (bool inputRises : {true, false})
          for (size_t index = 0; power.complete && power.powerMiss.empty() && index + 1 < power.slews.size(); ++index) {
            double centre = (power.slews[index] + power.slews[index + 1]) / 2;
            std::vector<double> energies;
            for (size_t state = 0; state < power.heldStates; ++state) {
              auto found = heldEnergies_.find({cell, input, corner, state, inputRises, centre});
              if (found != heldEnergies_.end() && found->second)
                energies.push_back(*found->second);
            }
            if (energies.size() != power.heldStates)
              continue;
            const auto& values = power.power[inputRises ? 0 : 1];
            PowerMiss miss{(values[index] + values[index + 1]) / 2, combineStates(energies).mean};
            if (miss.missed())
              power.powerMiss = std::string(inputRises ? "rise_power" : "fall_power") + " at slew " +
                                formatNumber(centre) + " s: table " + formatNumber(miss.interpolated) +
                                " J, simulated " + formatNumber(miss.direct) + " J";
          }
        inputPowers.push_back(power);
      }
    }
}

std::vector<std::vector<CellResult>> Characteriser::characterise(const std::vector<CellSetup>& cells,
                                                                 const std::vector<CornerSetting>& corners) {
  cells_ = &cells;
  corners_ = &corners;
  tracks_.clear();
  energies_.clear();
  heldEnergies_.clear();
  if (corners.empty())
    throw Error("no corner to characterise");
  for (const auto& setting : corners) {
    if (setting.corner.process != corners[0].corner.process || setting.corner.temperature != corners[0].corner.temperature)
      throw Error("corners of one characterisation share process and temperature");
    if (!(setting.slewScale > 0) || !(setting.riseScale > 0) || !(setting.fallScale > 0))
      throw Error(setting.corner.name + ": every slew scale must be positive");
  }

  // States that hold the output, per input
  heldStates_.clear();
  for (const auto& setup : cells) {
    heldStates_.emplace_back();
    for (const auto& pin : setup.inputs)
      heldStates_.back().push_back(findHeldStates(LogicFunction(setup.function), setup.inputs, pin));
  }

  // One grid planner per arc and corner
  for (size_t cell = 0; cell < cells.size(); ++cell) {
    if (cells[cell].kitArcs.size() != cells[cell].arcs.size())
      throw Error(cells[cell].name + ": every arc needs the kit's grid");
    for (size_t arc = 0; arc < cells[cell].arcs.size(); ++arc) {
      const auto& kit = cells[cell].kitArcs[arc];
      for (size_t corner = 0; corner < corners.size(); ++corner) {
        auto slews = startingSlews(kit.slews, corners[corner].slewScale, corners[corner].corner.voltage);
        tracks_.push_back({cell, arc, corner, GridPlanner(slews, kit.loads, bound_, maxAddedPerAxis_)});
      }
    }
  }

  // Rounds until every planner is done
  for (int round = 0;; ++round) {
    bool pending = std::any_of(tracks_.begin(), tracks_.end(),
                               [](const Track& track) { return track.planner.phase() != GridPlanner::Phase::Done; });
    if (!pending)
      break;
    if (round >= kMostRounds)
      throw Error("grid refinement did not finish within " + std::to_string(kMostRounds) + " rounds");
    counts_.rounds++;

    std::vector<Request> requests;
    std::set<SampleKey> asked;
    for (const auto& track : tracks_) {
      if (track.planner.phase() == GridPlanner::Phase::Done)
        continue;
      const auto& spec = cells[track.cell].arcs[track.arc];
      for (const auto& location : track.planner.wanted())
        for (size_t state = 0; state < spec.sideStates.size(); ++state)
          for (bool outputRises : {true, false}) {
            SampleKey key{track.cell, track.arc, track.corner, state, outputRises, location};
            if (!samples_.count(key) && asked.insert(key).second) {
              Request request;
              request.sample = key;
              requests.push_back(request);
            }
          }
    }

    // First run, then one retry with a longer window
    std::vector<Request> failed, failedAgain;
    if (!requests.empty())
      runRequests(requests, "r" + std::to_string(round), 1, failed);
    if (!failed.empty()) {
      counts_.retriedPoints += int(failed.size());
      runRequests(failed, "r" + std::to_string(round) + "_retry", kRetryWindowFactor, failedAgain);
    }
    runTails("r" + std::to_string(round));
    for (const auto& request : failedAgain) {
      counts_.failedPoints++;
      samples_[request.sample] = std::nullopt;
    }

    for (auto& track : tracks_) {
      if (track.planner.phase() == GridPlanner::Phase::Done)
        continue;
      track.planner.advance([&](const Location& location) {
        return lookup(track.cell, track.arc, track.corner, location);
      });
    }
  }

  // Tables at the final grids
  std::vector<std::vector<CellResult>> results(cells.size(), std::vector<CellResult>(corners.size()));
  for (size_t cell = 0; cell < cells.size(); ++cell)
    for (size_t corner = 0; corner < corners.size(); ++corner)
      results[cell][corner].arcs.resize(cells[cell].arcs.size());
  for (const auto& track : tracks_) {
    ArcResult& arc = results[track.cell][track.corner].arcs[track.arc];
    const auto& planner = track.planner;
    arc.slews = planner.slews();
    arc.loads = planner.loads();
    arc.addedSlews = planner.addedSlews();
    arc.addedLoads = planner.addedLoads();
    arc.worstCentreRatio = planner.worstCentreRatio();
    arc.worstCentre = planner.worstCentre();
    arc.capped = planner.capped();
    arc.spread.states = cells[track.cell].arcs[track.arc].sideStates.size();
    if (planner.failed()) {
      arc.failure = cells[track.cell].arcs[track.arc].relatedPin + " to " + cells[track.cell].output + " at " +
                    corners[track.corner].corner.name + ": " + planner.failure();
      continue;
    }
    for (double slew : arc.slews)
      for (double load : arc.loads) {
        if (!arc.failure.empty())
          break;
        LookupResult values = lookup(track.cell, track.arc, track.corner, {slew, load});
        if (values.state != LookupResult::State::Known)
          throw Error("a grid point of a finished table has no value");
        for (size_t table = 0; table < kTableCount; ++table)
          arc.tables[table].push_back(values.values[table]);

        // Mean energy over the side states, and how far they differ
        for (bool outputRises : {true, false}) {
          if (!hasEnergy(track.cell, track.arc, track.corner, {slew, load}, outputRises)) {
            arc.failure = cells[track.cell].arcs[track.arc].relatedPin + " to " + cells[track.cell].output + " at " +
                          corners[track.corner].corner.name + ": the supply current still fell after " +
                          std::to_string(kMostTailRuns) + " tail runs at slew " + formatNumber(slew) + " s, load " +
                          formatNumber(load) + " F";
            break;
          }
          auto energies = energyAt(track.cell, track.arc, track.corner, {slew, load}, outputRises);
          arc.power[outputRises ? 0 : 1].push_back(energies.mean);
          if (energies.smallest > 0)
            arc.spread.ratio = std::max(arc.spread.ratio, energies.largest / energies.smallest);
          else
            arc.spread.ratioEverywhere = false;
          if (energies.largest - energies.smallest > arc.spread.difference) {
            arc.spread.difference = energies.largest - energies.smallest;
            arc.spread.where = std::string(outputRises ? "rise_power" : "fall_power") + " at slew " +
                               formatNumber(slew) + " s, load " + formatNumber(load) + " F";
          }
        }
      }
    arc.complete = arc.failure.empty();

    // Every cell centre's energy against the power tables' interpolation
    if (arc.complete && arc.slews.size() > 1 && arc.loads.size() > 1) {
      for (bool outputRises : {true, false}) {
        TableModel table(TableAxis("input_net_transition", arc.slews), TableAxis("total_output_net_capacitance", arc.loads),
                         arc.power[outputRises ? 0 : 1]);
        for (size_t row = 0; row + 1 < arc.slews.size() && arc.powerMiss.empty(); ++row)
          for (size_t column = 0; column + 1 < arc.loads.size() && arc.powerMiss.empty(); ++column) {
            Location centre{(arc.slews[row] + arc.slews[row + 1]) / 2, (arc.loads[column] + arc.loads[column + 1]) / 2};
            if (!hasEnergy(track.cell, track.arc, track.corner, centre, outputRises))
              continue;
            PowerMiss miss{table.findValue(centre.slew, centre.load),
                           energyAt(track.cell, track.arc, track.corner, centre, outputRises).mean};
            if (miss.missed())
              arc.powerMiss = std::string(outputRises ? "rise_power" : "fall_power") + " at slew " +
                              formatNumber(centre.slew) + " s, load " + formatNumber(centre.load) + " F: table " +
                              formatNumber(miss.interpolated) + " J, simulated " + formatNumber(miss.direct) + " J";
          }
      }
    }
  }

  // Input pins whose output some state holds
  measureInputPowers(results);
  return results;
}

}  // namespace tavlo::measure
