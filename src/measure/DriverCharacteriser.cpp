// ----------------------------------------------------------------------------
// DriverCharacteriser.cpp
// FO4 driver shapes of a library per corner
// ----------------------------------------------------------------------------
#include "measure/DriverCharacteriser.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::measure {

namespace {

// First run: a window of this many of the pilot's widest 20% to 80% times, and this many steps in it
constexpr double kFirstWindowTransitions = 24;
constexpr double kFirstWindowSteps = 2000;

// Second run: past the last stage's 50% crossing by this many of the widest transition, with a step this
// much finer than the rule requires so that a transition a little faster in the second run still meets it
constexpr double kTailTransitions = 4;

// The second run's input ramp lasts this many of stage 4's 20% to 80% times of the same direction. A fast ramp
// makes stage 1 switch so fast that its edge reaches stage 3 through two gate-drain capacitances: at 0.60 V in
// hd, stage 3's output dipped 0.1% of the swing long before its own edge, 2.9 slews from stage 4's shape.
// With a ramp of twice that time stage 3 lay within 0.0012 slews of stage 4, and with three times 0.0004.
constexpr double kInputRampTransitions = 3;
constexpr double kStepMargin = 1.25;
constexpr double kRetryWindowFactor = 4;

size_t levelIndex(double level) {
  const auto& levels = deck::DriverShape::levels();
  return size_t(std::find(levels.begin(), levels.end(), level) - levels.begin());
}

}  // namespace

std::vector<double> normalizedCrossings(const std::vector<double>& crossings) {
  const auto& levels = deck::DriverShape::levels();
  if (crossings.size() != levels.size())
    throw Error("a stage echoed " + std::to_string(crossings.size()) + " crossings, not one for each of " +
                std::to_string(levels.size()) + " levels");
  double halfway = crossings[levelIndex(0.5)];
  double width = crossings[levelIndex(0.8)] - crossings[levelIndex(0.2)];
  if (!(width > 0))
    throw Error("a stage's 20% to 80% time is not positive: " + formatNumber(width) + " s");
  std::vector<double> result;
  for (double crossing : crossings)
    result.push_back((crossing - halfway) / width);
  return result;
}

void requireDriverStep(double step, double transition, const std::string& where) {
  if (!(step > 0) || !(transition > 0) || step > transition / kDriverStepsPerTransition)
    throw Error(where + ": the driver deck's step " + formatNumber(step) + " s is more than 1/" +
                formatNumber(kDriverStepsPerTransition) + " of its fastest transition, " + formatNumber(transition) +
                " s");
}

DriverCharacteriser::DriverCharacteriser(run::SpiceRunner& runner, const std::filesystem::path& templates,
                                         deck::CircuitSetting circuit, deck::Thresholds thresholds,
                                         std::string inverter, std::vector<std::string> ports,
                                         std::string deckPrefix)
    : runner_(runner), circuit_(std::move(circuit)), thresholds_(thresholds),
      template_(deck::DeckTemplate::load(templates / "driver_waveform.sp")), inverter_(std::move(inverter)),
      ports_(std::move(ports)), deckPrefix_(std::move(deckPrefix)) {}

DriverCharacteriser::Timing DriverCharacteriser::readTiming(const run::PointResult& point) {
  Timing timing;
  for (int stage = 1; stage <= deck::DriverDeck::kStages + 1; ++stage)
    timing.crossings.push_back(point.value("t" + std::to_string(stage)));
  for (int stage : deck::DriverDeck::kShapeStages)
    timing.transitions.push_back(point.value("w" + std::to_string(stage)));
  for (double transition : timing.transitions)
    if (!(transition > 0))
      throw Error("a driver stage's transition is not positive");
  return timing;
}

std::vector<run::DeckOutcome> DriverCharacteriser::runDecks(
    const std::vector<DriverRequest>& requests, const std::vector<std::vector<deck::DriverTransient>>& plans,
    const std::string& stem, bool withShapes) {
  std::vector<run::DeckJob> jobs;
  for (size_t index = 0; index < requests.size(); ++index) {
    std::string name = deckPrefix_ + "_driver_" + requests[index].corner + "_" + stem;
    deck::DriverDeck deck(name, inverter_, ports_);
    int points = int(plans[index].size()) * (withShapes ? deck::DriverDeck::kPointsPerTransient : 1);
    if (!withShapes)
      points = int(plans[index].size() - 1) * deck::DriverDeck::kPointsPerTransient + 1;
    jobs.push_back({name, deck.text(template_, circuit_, thresholds_, requests[index].voltage, plans[index], withShapes),
                    points});
  }
  auto outcomes = runner_.run(jobs, "driver " + stem);
  decks_ += int(outcomes.size());
  for (const auto& outcome : outcomes)
    if (outcome.result.failed)
      throw Error("driver: " + run::describeFailure(outcome));
  return outcomes;
}

std::vector<DriverCorner> DriverCharacteriser::measure(const std::vector<DriverRequest>& requests) {
  const std::vector<bool> inputEdges{true, false};
  double derate = thresholds_.slewDerate;

  // First run: timing and transitions, with a window from the pilot
  std::vector<std::vector<deck::DriverTransient>> firstPlans;
  for (const auto& request : requests) {
    if (!(request.pilot.rise > 0) || !(request.pilot.fall > 0))
      throw Error(request.corner + ": the driver deck needs the pilot's slews");
    double widest = std::max(request.pilot.rise, request.pilot.fall) * derate;
    std::vector<deck::DriverTransient> plan;
    for (bool inputRises : inputEdges) {
      deck::DriverTransient transient;
      transient.inputRises = inputRises;
      transient.inputSlew = request.pilot.mean();
      double window = kFirstWindowTransitions * widest;
      transient.start = 0.02 * window;
      transient.stop = transient.start + window;
      transient.maxStep = window / kFirstWindowSteps;
      plan.push_back(transient);
    }
    firstPlans.push_back(plan);
  }
  std::vector<std::vector<Timing>> timings(requests.size());
  auto firstOutcomes = runDecks(requests, firstPlans, "timing", false);
  std::vector<size_t> retry;
  for (size_t index = 0; index < requests.size(); ++index) {
    const auto& points = firstOutcomes[index].result.points;
    bool complete = true;
    for (size_t transient = 0; transient < inputEdges.size(); ++transient)
      complete = complete && !points.at(int(transient) * deck::DriverDeck::kPointsPerTransient).failed;
    if (!complete)
      retry.push_back(index);
  }
  if (!retry.empty()) {
    std::vector<DriverRequest> again;
    std::vector<std::vector<deck::DriverTransient>> againPlans;
    for (size_t index : retry) {
      again.push_back(requests[index]);
      auto plan = firstPlans[index];
      for (auto& transient : plan) {
        transient.stop = transient.start + kRetryWindowFactor * (transient.stop - transient.start);
        transient.maxStep *= kRetryWindowFactor;
      }
      againPlans.push_back(plan);
      firstPlans[index] = plan;
    }
    retried_ += int(retry.size() * inputEdges.size());
    auto againOutcomes = runDecks(again, againPlans, "timing_retry", false);
    for (size_t member = 0; member < retry.size(); ++member)
      firstOutcomes[retry[member]] = againOutcomes[member];
  }
  for (size_t index = 0; index < requests.size(); ++index)
    for (size_t transient = 0; transient < inputEdges.size(); ++transient) {
      const auto& point = firstOutcomes[index].result.points.at(int(transient) * deck::DriverDeck::kPointsPerTransient);
      if (point.failed)
        throw Error(requests[index].corner + ": the driver deck's chain did not switch in its window (" +
                    point.reason + ")");
      timings[index].push_back(readTiming(point));
    }

  // Second run: shapes, with the step set by the fastest transition of each transient
  std::vector<std::vector<deck::DriverTransient>> shapePlans;
  for (size_t index = 0; index < requests.size(); ++index) {
    std::vector<deck::DriverTransient> plan;
    for (size_t transient = 0; transient < inputEdges.size(); ++transient) {
      const auto& timing = timings[index][transient];
      double fastest = *std::min_element(timing.transitions.begin(), timing.transitions.end());
      double widest = *std::max_element(timing.transitions.begin(), timing.transitions.end());
      deck::DriverTransient shaped = firstPlans[index][transient];
      double firstRamp = deck::rampDuration(shaped.inputSlew, thresholds_, shaped.inputRises);
      shaped.inputSlew = kInputRampTransitions * timing.transitions[1] / derate;
      double ramp = deck::rampDuration(shaped.inputSlew, thresholds_, shaped.inputRises);
      shaped.stop = timing.crossings.back() + (ramp - firstRamp) + kTailTransitions * widest;
      shaped.maxStep = fastest / kDriverStepsPerTransition / kStepMargin;
      plan.push_back(shaped);
    }
    shapePlans.push_back(plan);
  }
  auto shapeOutcomes = runDecks(requests, shapePlans, "shapes", true);

  // Shapes per edge: stage 4 follows the input edge, stages 3 and 5 the other one
  std::vector<DriverCorner> corners;
  for (size_t index = 0; index < requests.size(); ++index) {
    const auto& request = requests[index];
    const auto& points = shapeOutcomes[index].result.points;
    DriverCorner corner;
    corner.corner = request.corner;
    for (size_t transient = 0; transient < inputEdges.size(); ++transient) {
      bool inputRises = inputEdges[transient];
      int first = int(transient) * deck::DriverDeck::kPointsPerTransient;
      const auto& timingPoint = points.at(first);
      if (timingPoint.failed)
        throw Error(request.corner + ": the driver deck's shape run failed (" + timingPoint.reason + ")");
      Timing timing = readTiming(timingPoint);
      double fastest = *std::min_element(timing.transitions.begin(), timing.transitions.end());
      requireDriverStep(shapePlans[index][transient].maxStep, fastest, request.corner);
      for (size_t member = 0; member < 3; ++member) {
        int stage = deck::DriverDeck::kShapeStages[member];
        const auto& point = points.at(first + 1 + int(member));
        if (point.failed)
          throw Error(request.corner + ": stage " + std::to_string(stage) + " missed a shape level (" +
                      point.reason + ")");
        std::vector<double> crossings;
        for (size_t level = 0; level < deck::DriverShape::levels().size(); ++level)
          crossings.push_back(point.value("l" + std::to_string(level)));
        bool rises = deck::DriverDeck::stageRises(stage, inputRises);
        DriverEdgeRecord& record = rises ? corner.rise : corner.fall;
        record.stages[member] = normalizedCrossings(crossings);
        if (stage == 4)
          record.transition = timing.transitions[1];
      }
    }
    corner.waveform();
    corners.push_back(corner);
  }
  return corners;
}

}  // namespace tavlo::measure
