// ----------------------------------------------------------------------------
// QuasiStaticDeck.cpp
// Deck text for a pin's small-signal capacitance sweep
// ----------------------------------------------------------------------------
#include "check/QuasiStaticDeck.h"

#include <algorithm>
#include <set>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"

namespace tavlo::check {

namespace {

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

QuasiStaticDeck::QuasiStaticDeck(std::string name, deck::CapacitanceCircuit circuit,
                                 std::map<std::string, bool> sideLevels)
    : name_(std::move(name)), circuit_(std::move(circuit)), sideLevels_(std::move(sideLevels)) {
  const auto& c = circuit_;
  if (!contains(c.inputs, c.pin))
    throw Error(c.cell + ": " + c.pin + " is not an input");
  for (const auto& pin : c.inputs) {
    if (!contains(c.ports, pin))
      throw Error(c.cell + ": input " + pin + " is not a port of its netlist");
    if (pin != c.pin && !sideLevels_.count(pin))
      throw Error(c.cell + ": input " + pin + " has no level while " + c.pin + " is swept");
  }
  for (const auto& [pin, level] : sideLevels_)
    if (pin == c.pin || !contains(c.inputs, pin))
      throw Error(c.cell + ": a level is given to " + pin + ", which is not another input");
  if (!contains(c.ports, c.output))
    throw Error(c.cell + ": output " + c.output + " is not a port of its netlist");
  for (const char* port : {"A", "Y"})
    if (!contains(c.inverterPorts, port))
      throw Error(c.inverter + " has no port " + port + ", so it cannot load the output");

  // Signal nodes in lower case, clear of the deck's own nodes
  std::set<std::string> nodes{"0", "vpwr", "vgnd", "drive"};
  for (int load = 1; load <= deck::CapacitanceDeck::kLoads; ++load)
    nodes.insert("out" + std::to_string(load));
  for (const auto& pin : c.inputs)
    if (!nodes.insert(deck::lowerName(pin)).second)
      throw Error(c.cell + ": pin " + pin + " names a node of the quasi-static deck");
  if (!nodes.insert(deck::lowerName(c.output)).second)
    throw Error(c.cell + ": output " + c.output + " names a node of the quasi-static deck");
}

std::string QuasiStaticDeck::inverterLine(const std::string& name, const std::string& input,
                                          const std::string& output) const {
  std::string line = name;
  for (const auto& port : circuit_.inverterPorts)
    line += " " + (port == "A" ? input : port == "Y" ? output : deck::nodeForPort(port));
  return line + " " + circuit_.inverter;
}

std::vector<double> QuasiStaticDeck::voltages(double supply) {
  if (!(supply > 0))
    throw Error("a quasi-static sweep needs a positive supply, got " + formatNumber(supply));
  std::vector<double> result;
  for (int step = 0; step <= kSteps; ++step)
    result.push_back(step == kSteps ? supply : supply * step / kSteps);
  return result;
}

std::string QuasiStaticDeck::text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& setting,
                                  double voltage) const {
  const auto levels = voltages(voltage);

  // Includes, other inputs, cell and loads
  std::string includes = ".include \"" + circuit_.inverterNetlist.string() + "\"";
  if (circuit_.netlist != circuit_.inverterNetlist)
    includes += "\n.include \"" + circuit_.netlist.string() + "\"";
  std::string circuit;
  for (const auto& pin : circuit_.inputs)
    if (pin != circuit_.pin)
      circuit += "vin_" + deck::lowerName(pin) + " " + deck::lowerName(pin) + " 0 dc " +
                 deck::deckNumber(sideLevels_.at(pin) ? voltage : 0) + "\n";
  circuit += "xdut";
  for (const auto& port : circuit_.ports)
    circuit += " " + deck::nodeForPort(port);
  circuit += " " + circuit_.cell;
  for (int index = 1; index <= deck::CapacitanceDeck::kLoads; ++index)
    circuit += "\n" + inverterLine("xload" + std::to_string(index), deck::lowerName(circuit_.output),
                                   "out" + std::to_string(index));

  // One ac analysis per pin level
  std::ostringstream control;
  std::string frequency = deck::deckNumber(kFrequency);
  for (size_t point = 0; point < levels.size(); ++point) {
    std::string level = deck::deckNumber(levels[point]);
    control << "* point " << point << "\n";
    control << "alter vpin dc = " << level << "\n";
    control << "ac lin 1 " << frequency << " " << frequency << "\n";
    control << "let capacitance = imag(i(vprobe)) / (2 * pi * " << frequency << ")\n";
    control << "echo \"@ deck=" << name_ << " point=" << point << " vpin=" << level
            << " capacitance=$&capacitance\"\n";
    control << "destroy all";
    if (point + 1 < levels.size())
      control << "\n";
  }

  return deckTemplate.fill({{"deck", name_},
                            {"cell", circuit_.cell},
                            {"pin", circuit_.pin},
                            {"models", setting.models.string()},
                            {"section", setting.section},
                            {"includes", includes},
                            {"temperature", deck::deckNumber(setting.temperature)},
                            {"vdd", deck::deckNumber(voltage)},
                            {"node", deck::lowerName(circuit_.pin)},
                            {"circuit", circuit},
                            {"control", control.str()}});
}

}  // namespace tavlo::check
