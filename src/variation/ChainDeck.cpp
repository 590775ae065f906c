// ----------------------------------------------------------------------------
// ChainDeck.cpp
// Fifty-stage fanout-of-four inverter chain deck
// ----------------------------------------------------------------------------
#include "variation/ChainDeck.h"

#include <algorithm>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "variation/DeviceProbe.h"

namespace tavlo::variation {

ChainDeck::ChainDeck(std::string name, std::string cell, std::vector<std::string> ports)
    : name_(std::move(name)), cell_(std::move(cell)), ports_(std::move(ports)) {
  for (const char* pin : {"A", "Y"})
    if (std::find(ports_.begin(), ports_.end(), pin) == ports_.end())
      throw Error(cell_ + " has no port " + pin + ", so it cannot form the chain");
}

ChainPoint ChainDeck::planPoint(int id, double voltage, double vol, double voh, double transition, double fastest) {
  if (!(transition > 0) || !(fastest > 0) || fastest > transition)
    throw Error("chain point at " + deck::deckNumber(voltage) + " V needs 0 < fastest <= mean transition");
  double edgeWindow = kEdgeWindowTransitions * transition;
  ChainPoint point;
  point.id = id;
  point.voltage = voltage;
  point.vol = vol;
  point.voh = voh;
  point.ramp = transition / kRampShare;
  point.riseStart = point.ramp;
  point.fallStart = point.riseStart + edgeWindow;
  point.stop = point.fallStart + edgeWindow;
  point.maxStep = fastest / kStepsPerTransition;
  return point;
}

ChainPoint ChainDeck::extended(const ChainPoint& point) {
  ChainPoint longer = point;
  double edgeWindow = (point.stop - point.fallStart) * kWindowExtension;
  longer.fallStart = longer.riseStart + edgeWindow;
  longer.stop = longer.fallStart + edgeWindow;
  return longer;
}

std::string ChainDeck::stageNode(int stage) { return "n" + std::to_string(stage); }

std::string ChainDeck::instance(const std::string& name, const std::string& input, const std::string& output) const {
  std::string line = name;
  for (const auto& port : ports_)
    line += " " + (port == "A" ? input : port == "Y" ? output : deck::nodeForPort(port));
  return line + " " + cell_;
}

std::string ChainDeck::pointControl(const ChainPoint& point, int number, const std::string& fields,
                                    bool probe) const {
  if (!(point.riseStart > 0) || !(point.fallStart > point.riseStart + point.ramp) ||
      !(point.stop > point.fallStart + point.ramp) || !(point.maxStep > 0) || !(point.voh > point.vol))
    throw Error(name_ + ": point " + std::to_string(point.id) + " has edges out of order");
  double half = point.voltage / 2;
  double low = 0.2 * point.voltage;
  double high = 0.8 * point.voltage;
  std::string last = stageNode(kStages);
  std::ostringstream control;

  // Supply and input edges
  control << "* point " << number << "\n";
  control << "alter vvpwr dc = " << deck::deckNumber(point.voltage) << "\n";
  control << "alter @vin[pwl] = [ 0 " << deck::deckNumber(point.vol) << " " << deck::deckNumber(point.riseStart)
          << " " << deck::deckNumber(point.vol) << " " << deck::deckNumber(point.riseStart + point.ramp) << " "
          << deck::deckNumber(point.voh) << " " << deck::deckNumber(point.fallStart) << " "
          << deck::deckNumber(point.voh) << " " << deck::deckNumber(point.fallStart + point.ramp) << " "
          << deck::deckNumber(point.vol) << " ]\n";
  control << "tran " << deck::deckNumber(point.maxStep) << " " << deck::deckNumber(point.stop) << " 0 "
          << deck::deckNumber(point.maxStep) << "\n";

  // Delays through the chain and the last stage's transitions
  control << "meas tran rise_delay trig v(n0) val=" << deck::deckNumber(half) << " rise=1 targ v(" << last
          << ") val=" << deck::deckNumber(half) << " rise=1\n";
  control << "meas tran fall_delay trig v(n0) val=" << deck::deckNumber(half) << " fall=1 targ v(" << last
          << ") val=" << deck::deckNumber(half) << " fall=1\n";
  control << "meas tran rise_transition trig v(" << last << ") val=" << deck::deckNumber(low) << " rise=1 targ v("
          << last << ") val=" << deck::deckNumber(high) << " rise=1\n";
  control << "meas tran fall_transition trig v(" << last << ") val=" << deck::deckNumber(high)
          << " fall=1 targ v(" << last << ") val=" << deck::deckNumber(low) << " fall=1\n";
  if (probe)
    control << DeviceProbe::measureLine();
  control << "echo \"@ deck=" << name_ << " point=" << number << fields
          << (probe ? DeviceProbe::echoField() : "") << " rise_delay=$&rise_delay fall_delay=$&fall_delay rise_transition=$&rise_transition"
          << " fall_transition=$&fall_transition\"\n";
  control << "destroy all\n";
  return control.str();
}

std::string ChainDeck::text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                            const std::vector<ChainPoint>& points) const {
  std::string control;
  for (const auto& point : points)
    control += pointControl(point, point.id, "", false);
  return fill(deckTemplate, circuit, points, control);
}

std::string ChainDeck::monteCarloText(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                                      const std::vector<ChainPoint>& points,
                                      const std::vector<ChainSample>& samples) const {
  if (samples.empty() || points.empty())
    throw Error(name_ + ": a Monte Carlo chain deck needs samples and points");

  // One parse per sample, every point inside it
  std::string control;
  int number = 0;
  for (const auto& sample : samples) {
    control += "* sample " + std::to_string(sample.sample) + "\n";
    control += "setseed " + std::to_string(sample.seed) + "\n";
    control += "mc_source\n";
    for (const auto& point : points)
      control += pointControl(point, number++,
                              " sample=" + std::to_string(sample.sample) + " seed=" + std::to_string(sample.seed),
                              true);
    control += "remcirc\n";
  }
  return fill(deckTemplate, circuit, points, control);
}

std::string ChainDeck::fill(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                            const std::vector<ChainPoint>& points, std::string control) const {
  // Stages, each driving the next and three loads; the last drives four loads
  std::ostringstream stages;
  for (int stage = 1; stage <= kStages; ++stage) {
    std::string output = stageNode(stage);
    stages << instance("xs" + std::to_string(stage), stageNode(stage - 1), output) << "\n";
    int loads = stage == kStages ? kExtraLoads + 1 : kExtraLoads;
    for (int load = 1; load <= loads; ++load)
      stages << instance("xl" + std::to_string(stage) + "_" + std::to_string(load), output,
                         "m" + std::to_string(stage) + "_" + std::to_string(load))
             << "\n";
  }
  std::string stageText = stages.str();
  stageText.pop_back();
  if (!control.empty())
    control.pop_back();

  return deckTemplate.fill({{"deck", name_},
                            {"cell", cell_},
                            {"probe", DeviceProbe::netlist()},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"vdd", deck::deckNumber(points.empty() ? 1 : points.front().voltage)},
                            {"stages", stageText},
                            {"control", control}});
}

}  // namespace tavlo::variation
