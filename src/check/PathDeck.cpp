// ----------------------------------------------------------------------------
// PathDeck.cpp
// ngspice deck of one timed path
// ----------------------------------------------------------------------------
#include "check/PathDeck.h"

#include <set>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "deck/NldmDeck.h"

namespace tavlo::check {

PathDeck::PathDeck(std::string name, const StructuralDesign& design, const TimedPath& path,
                   std::map<std::string, CellNetlist> netlists)
    : name_(std::move(name)), design_(design), path_(path), netlists_(std::move(netlists)) {
  // Nets become lower-case nodes, distinct from each other and from the rails
  std::set<std::string> nodes{"0", "gnd", "vpwr", "vgnd"};
  for (const auto* list : {&design_.inputs(), &design_.outputs(), &design_.wires()})
    for (const auto& net : *list)
      if (!nodes.insert(deck::lowerName(net)).second)
        throw Error(name_ + ": net " + net + " is a rail or another net once in lower case");
  std::set<std::string> instances;
  for (const auto& instance : design_.instances()) {
    if (!instances.insert(deck::lowerName(instance.name)).second)
      throw Error(name_ + ": instance " + instance.name + " is another instance once in lower case");
    instanceLine(instance);
  }
}

std::string PathDeck::instanceLine(const CellInstance& instance) const {
  auto netlist = netlists_.find(instance.cell);
  if (netlist == netlists_.end())
    throw Error(name_ + ": no netlist of " + instance.cell);

  std::string line = "x" + deck::lowerName(instance.name);
  size_t matched = 0;
  for (const auto& port : netlist->second.ports) {
    const PinConnection* found = nullptr;
    for (const auto& connection : instance.connections)
      if (deck::lowerName(connection.pin) == deck::lowerName(port))
        found = &connection;
    std::string node;
    if (found) {
      ++matched;
      node = found->tie ? (*found->tie ? "vpwr" : "vgnd") : deck::lowerName(found->net);
    } else {
      node = deck::nodeForPort(port);
      if (node != "vpwr" && node != "vgnd")
        throw Error(name_ + ": instance " + instance.name + " leaves port " + port + " of " + instance.cell +
                    " unconnected");
    }
    line += " " + node;
  }
  if (matched != instance.connections.size())
    throw Error(name_ + ": instance " + instance.name + " connects a pin that " + instance.cell +
                "'s subcircuit lacks");
  return line + " " + instance.cell;
}

std::string PathDeck::text(const deck::DeckTemplate& deckTemplate, const PathCircuit& circuit,
                           const deck::Thresholds& thresholds, const PathStimulus& stimulus) const {
  // Each netlist once, in the order of first use
  std::string includes;
  std::set<std::filesystem::path> included;
  for (const auto& cell : design_.cells()) {
    const auto& include = netlists_.at(cell).include;
    if (included.insert(include).second)
      includes += (includes.empty() ? "" : "\n") + (".include \"" + include.string() + "\"");
  }

  std::string instances;
  for (const auto& instance : design_.instances())
    instances += (instances.empty() ? "" : "\n") + instanceLine(instance);

  return deckTemplate.fill({{"deck", name_},
                            {"design", design_.name()},
                            {"stages", std::to_string(path_.stages().size())},
                            {"input", deck::lowerName(path_.input())},
                            {"output", deck::lowerName(path_.output())},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"includes", includes},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"vdd", deck::deckNumber(circuit.voltage)},
                            {"instances", instances},
                            {"load", deck::deckNumber(stimulus.load)},
                            {"control", controlBlock(circuit, thresholds, stimulus)}});
}

std::string PathDeck::controlBlock(const PathCircuit& circuit, const deck::Thresholds& thresholds,
                                   const PathStimulus& stimulus) const {
  if (!(circuit.voltage > 0) || !(stimulus.slew > 0) || !(stimulus.load > 0) || !(stimulus.start > 0) ||
      !(stimulus.maxStep > 0))
    throw Error(name_ + ": supply, slew, load, start and step must be positive");

  std::ostringstream text;
  double volts = circuit.voltage;
  std::string input = deck::lowerName(path_.input());
  std::string output = deck::lowerName(path_.output());
  for (int point = 0; point < kPoints; ++point) {
    bool inputRises = point == 0;
    bool outputRises = path_.outputRises(inputRises);
    auto edge = stimulus.waveform.edge(stimulus.slew, thresholds, inputRises);
    if (!(stimulus.stop > stimulus.start + edge.duration))
      throw Error(name_ + ": the transient ends before the input edge does");
    double from = inputRises ? 0 : volts;
    double to = inputRises ? volts : 0;

    // Input edge; the ramp's two corners give the text that the ramp always gave
    text << "* " << (inputRises ? "rising" : "falling") << " input\n";
    text << "alter @vpath[pwl] = " << deck::edgePwl(edge, from, to, stimulus.start) << "\n";
    text << "tran " << deck::deckNumber(stimulus.maxStep) << " " << deck::deckNumber(stimulus.stop) << " 0 "
         << deck::deckNumber(stimulus.maxStep) << "\n";

    // Path delay
    double inputThreshold = inputRises ? thresholds.inputRise : thresholds.inputFall;
    double outputThreshold = outputRises ? thresholds.outputRise : thresholds.outputFall;
    text << "meas tran tdelay trig v(" << input << ") val=" << deck::deckNumber(inputThreshold * volts) << " "
         << (inputRises ? "rise=1" : "fall=1") << " targ v(" << output
         << ") val=" << deck::deckNumber(outputThreshold * volts) << " " << (outputRises ? "rise=1" : "fall=1")
         << "\n";
    text << "echo \"@ deck=" << name_ << " point=" << point << " edge=" << (inputRises ? "rise" : "fall")
         << " delay=$&tdelay\"\n";
    text << "destroy all\n";
  }
  std::string result = text.str();
  result.pop_back();
  return result;
}

}  // namespace tavlo::check
