// ----------------------------------------------------------------------------
// PowerChainDeck.cpp
// Inverter chain whose odd and even stages draw from two sources
// ----------------------------------------------------------------------------
#include "check/PowerChainDeck.h"

#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "run/ResultParser.h"

namespace tavlo::check {

namespace {

std::string edgeWord(bool rises) { return rises ? "rise=1" : "fall=1"; }

}  // namespace

PowerChainDeck::PowerChainDeck(std::string name, std::string inverter, std::vector<std::string> ports,
                               std::string input, std::string output)
    : name_(std::move(name)), inverter_(std::move(inverter)), ports_(std::move(ports)), input_(std::move(input)),
      output_(std::move(output)) {
  bool hasInput = false;
  bool hasOutput = false;
  for (const auto& port : ports_) {
    std::string rail = deck::nodeForPort(port);
    if (port == input_)
      hasInput = true;
    else if (port == output_)
      hasOutput = true;
    else if (rail != "vpwr" && rail != "vgnd")
      throw Error(inverter_ + " has port " + port + ", which is not its input, its output or a rail");
  }
  if (!hasInput || !hasOutput)
    throw Error(inverter_ + " has no port " + (hasInput ? output_ : input_));
}

std::string PowerChainDeck::instance(int stage, const std::string& supply) const {
  std::string line = "x" + std::to_string(stage);
  for (const auto& port : ports_)
    line += " " + (port == input_                        ? node(stage - 1)
                   : port == output_                     ? node(stage)
                   : deck::nodeForPort(port) == "vpwr" ? supply
                                                         : std::string("vgnd"));
  return line + " " + inverter_;
}

std::string PowerChainDeck::text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                                 const deck::Thresholds& thresholds, double voltage, double capacitor,
                                 const deck::DriverWaveform& waveform, const std::vector<PowerChainEdge>& edges) const {
  if (!(voltage > 0) || !(capacitor > 0))
    throw Error(name_ + ": the chain needs a positive supply and load capacitor");

  // Stages on their sources, each output with its capacitor
  std::string instances;
  for (int stage = 1; stage <= kStages + 1; ++stage) {
    std::string supply = stage > kStages ? "vlast" : onOddSource(stage) ? "vodd" : "veven";
    instances += instance(stage, supply) + "\n";
    instances += "c" + std::to_string(stage) + " " + node(stage) + " 0 " + deck::deckNumber(capacitor) +
                 (stage > kStages ? "" : "\n");
  }

  return deckTemplate.fill({{"deck", name_},
                            {"inverter", inverter_},
                            {"stages", std::to_string(kStages)},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"vdd", deck::deckNumber(voltage)},
                            {"instances", instances},
                            {"control", controlBlock(thresholds, voltage, waveform, edges)}});
}

std::string PowerChainDeck::controlBlock(const deck::Thresholds& thresholds, double voltage,
                                         const deck::DriverWaveform& waveform,
                                         const std::vector<PowerChainEdge>& edges) const {
  if (edges.empty())
    throw Error(name_ + ": the chain deck needs a transient");
  std::ostringstream text;
  for (size_t point = 0; point < edges.size(); ++point) {
    const auto& edge = edges[point];
    auto corners = waveform.edge(edge.slew, thresholds, edge.inputRises);
    if (!(edge.start > 0) || !(edge.maxStep > 0) || !(edge.stop - edge.maxStep > edge.start + corners.duration))
      throw Error(name_ + ": transient " + std::to_string(point) +
                  " needs a positive start and step and a window past its input edge");
    std::string stop = deck::deckNumber(edge.stop);

    // Input edge and transient
    text << "* " << (edge.inputRises ? "rising" : "falling") << " input\n";
    text << "alter @vchain[pwl] = "
         << deck::edgePwl(corners, edge.inputRises ? 0 : voltage, edge.inputRises ? voltage : 0, edge.start) << "\n";
    text << "tran " << deck::deckNumber(edge.maxStep) << " " << stop << " 0 " << deck::deckNumber(edge.maxStep) << "\n";

    // Each stage's input slew and output crossing
    std::string echo = "echo \"@ deck=" + name_ + " point=" + std::to_string(point) +
                       " edge=" + (edge.inputRises ? "rise" : "fall");
    for (int stage = 1; stage <= kStages; ++stage) {
      bool inputRises = outputRises(stage - 1, edge.inputRises);
      bool rises = outputRises(stage, edge.inputRises);
      double lower = (inputRises ? thresholds.slewLowerRise : thresholds.slewLowerFall) * voltage;
      double upper = (inputRises ? thresholds.slewUpperRise : thresholds.slewUpperFall) * voltage;
      std::string input = "v(" + node(stage - 1) + ")";
      std::string number = std::to_string(stage);
      double first = inputRises ? lower : upper;
      double second = inputRises ? upper : lower;
      text << "meas tran slew" << number << " trig " << input << " val=" << deck::deckNumber(first) << " "
           << edgeWord(inputRises) << " targ " << input << " val=" << deck::deckNumber(second) << " "
           << edgeWord(inputRises) << "\n";
      double threshold = (rises ? thresholds.outputRise : thresholds.outputFall) * voltage;
      text << "meas tran cross" << number << " when v(" << node(stage) << ")=" << deck::deckNumber(threshold) << " "
           << edgeWord(rises) << "\n";
      echo += " slew_" + number + "=$&slew" + number + " cross_" + number + "=$&cross" + number;
    }

    // Charges over the window and its tail, currents before the edge and one largest step before the end,
    // where ngspice's find still has a point
    for (const char* source : {"odd", "even"}) {
      std::string name = std::string("v") + source;
      text << "meas tran charge_" << source << " integ i(" << name << ") from=0 to=" << stop << "\n";
      text << "meas tran tail_" << source << " integ i(" << name
           << ") from=" << deck::deckNumber((1 - deck::kSettleShare) * edge.stop) << " to=" << stop << "\n";
      text << "meas tran start_" << source << " find i(" << name << ") at=" << deck::deckNumber(0.5 * edge.start)
           << "\n";
      text << "meas tran end_" << source << " find i(" << name << ") at=" << deck::deckNumber(edge.stop - edge.maxStep)
           << "\n";
      for (const char* field : {"charge_", "tail_", "start_", "end_"})
        echo += std::string(" ") + field + source + "=$&" + field + source;
    }
    text << echo << "\"\n";
    text << "destroy all\n";
  }
  std::string result = text.str();
  result.pop_back();
  return result;
}

PowerChainReadings PowerChainDeck::read(const run::PointResult& result, bool inputRises) {
  auto edge = result.fields.find("edge");
  if (edge == result.fields.end() || edge->second != (inputRises ? "rise" : "fall"))
    throw Error("point " + std::to_string(result.point) + " echoes another input edge");
  PowerChainReadings readings;
  readings.inputRises = inputRises;
  readings.odd = {result.value("charge_odd"), result.value("tail_odd"), result.value("start_odd"),
                  result.value("end_odd")};
  readings.even = {result.value("charge_even"), result.value("tail_even"), result.value("start_even"),
                   result.value("end_even")};
  for (int stage = 1; stage <= kStages; ++stage) {
    readings.inputTransitions.push_back(result.value("slew_" + std::to_string(stage)));
    readings.switchTimes.push_back(result.value("cross_" + std::to_string(stage)));
  }
  return readings;
}

}  // namespace tavlo::check
