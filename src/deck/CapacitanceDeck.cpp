// ----------------------------------------------------------------------------
// CapacitanceDeck.cpp
// Deck text for an input pin driven by inv_1
// ----------------------------------------------------------------------------
#include "deck/CapacitanceDeck.h"

#include <algorithm>
#include <set>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"

namespace tavlo::deck {

namespace {

std::string sideSource(const std::string& pin) { return "vin_" + lowerName(pin); }

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

}  // namespace

CapacitanceDeck::CapacitanceDeck(std::string name, CapacitanceCircuit circuit)
    : name_(std::move(name)), circuit_(std::move(circuit)) {
  const auto& c = circuit_;
  if (!contains(c.inputs, c.pin))
    throw Error(c.cell + ": " + c.pin + " is not an input");
  for (const auto& pin : c.inputs)
    if (!contains(c.ports, pin))
      throw Error(c.cell + ": input " + pin + " is not a port of its netlist");
  if (!contains(c.ports, c.output))
    throw Error(c.cell + ": output " + c.output + " is not a port of its netlist");
  for (const char* port : {"A", "Y"})
    if (!contains(c.inverterPorts, port))
      throw Error(c.inverter + " has no port " + port + ", so it cannot drive the pin");

  // Signal nodes in lower case, clear of the deck's own nodes
  std::set<std::string> nodes{"0", "vpwr", "vgnd", "drive", "driven"};
  for (int load = 1; load <= kLoads; ++load)
    nodes.insert("out" + std::to_string(load));
  for (const auto& pin : c.inputs)
    if (!nodes.insert(lowerName(pin)).second)
      throw Error(c.cell + ": pin " + pin + " names a node of the capacitance deck");
  if (!nodes.insert(lowerName(c.output)).second)
    throw Error(c.cell + ": output " + c.output + " names a node of the capacitance deck");
}

std::string CapacitanceDeck::inverterLine(const std::string& name, const std::string& input,
                                          const std::string& output) const {
  std::string line = name;
  for (const auto& port : circuit_.inverterPorts)
    line += " " + (port == "A" ? input : port == "Y" ? output : nodeForPort(port));
  return line + " " + circuit_.inverter;
}

std::string CapacitanceDeck::text(const DeckTemplate& deckTemplate, const CircuitSetting& setting,
                                  const std::string& load, const std::string& control, bool withCell,
                                  double voltage) const {
  std::string includes = ".include \"" + circuit_.inverterNetlist.string() + "\"";
  if (withCell && circuit_.netlist != circuit_.inverterNetlist)
    includes += "\n.include \"" + circuit_.netlist.string() + "\"";
  return deckTemplate.fill({{"deck", name_},
                            {"cell", circuit_.cell},
                            {"pin", circuit_.pin},
                            {"driver", circuit_.inverter},
                            {"models", setting.models.string()},
                            {"section", setting.section},
                            {"includes", includes},
                            {"temperature", deckNumber(setting.temperature)},
                            {"vdd", deckNumber(voltage)},
                            {"driver_instance", inverterLine("xdriver", "drive", "driven")},
                            {"node", lowerName(circuit_.pin)},
                            {"load", load},
                            {"control", control}});
}

std::string CapacitanceDeck::pinText(const DeckTemplate& deckTemplate, const CircuitSetting& setting,
                                     const Thresholds& thresholds, const std::vector<CapacitancePoint>& points) const {
  // Cell, other inputs and output loads
  std::string load;
  for (const auto& pin : circuit_.inputs)
    if (pin != circuit_.pin)
      load += sideSource(pin) + " " + lowerName(pin) + " 0 dc 0\n";
  load += "xdut";
  for (const auto& port : circuit_.ports)
    load += " " + nodeForPort(port);
  load += " " + circuit_.cell;
  for (int index = 1; index <= kLoads; ++index)
    load += "\n" + inverterLine("xload" + std::to_string(index), lowerName(circuit_.output), "out" + std::to_string(index));
  return text(deckTemplate, setting, load, controlBlock(thresholds, points, nullptr), true,
              points.empty() ? 0 : points.front().voltage);
}

std::string CapacitanceDeck::substituteText(const DeckTemplate& deckTemplate, const CircuitSetting& setting,
                                            const Thresholds& thresholds, const std::vector<CapacitancePoint>& points,
                                            const std::vector<double>& capacitances) const {
  if (capacitances.size() != points.size())
    throw Error(name_ + ": one capacitor per point is needed");
  for (double capacitance : capacitances)
    if (!(capacitance > 0))
      throw Error(name_ + ": a capacitor in the pin's place must be positive, got " + formatNumber(capacitance));
  std::string load = "csubstitute " + lowerName(circuit_.pin) + " 0 1f";
  return text(deckTemplate, setting, load, controlBlock(thresholds, points, &capacitances), false,
              points.empty() ? 0 : points.front().voltage);
}

std::string CapacitanceDeck::controlBlock(const Thresholds& thresholds, const std::vector<CapacitancePoint>& points,
                                          const std::vector<double>* capacitances) const {
  std::ostringstream text;
  std::string node = lowerName(circuit_.pin);
  for (size_t index = 0; index < points.size(); ++index) {
    const auto& point = points[index];
    bool driverRises = !point.pinRises;
    auto edge = point.waveform.edge(point.driverSlew, thresholds, driverRises);
    if (!(point.voltage > 0) || !(point.maxStep > 0) || !(point.stop > point.start + edge.duration))
      throw Error(name_ + ": point " + std::to_string(point.id) + " needs a supply, a step and a window past its edge");
    double volts = point.voltage;

    // Supply, driver edge, side inputs or capacitor
    text << "* point " << point.id << "\n";
    text << "alter vvpwr dc = " << deckNumber(volts) << "\n";
    text << "alter @vdrive[pwl] = "
         << edgePwl(edge, driverRises ? 0 : volts, driverRises ? volts : 0, point.start) << "\n";
    if (capacitances) {
      text << "alter csubstitute = " << deckNumber((*capacitances)[index]) << "\n";
    } else {
      for (const auto& pin : circuit_.inputs) {
        if (pin == circuit_.pin)
          continue;
        auto level = point.sideLevels.find(pin);
        if (level == point.sideLevels.end())
          throw Error(name_ + ": point " + std::to_string(point.id) + " gives no level to " + pin);
        text << "alter " << sideSource(pin) << " dc = " << deckNumber(level->second ? volts : 0) << "\n";
      }
    }
    text << "tran " << deckNumber(point.maxStep) << " " << deckNumber(point.stop) << " 0 " << deckNumber(point.maxStep)
         << "\n";

    // Delay, charges and the pin's last level
    std::string driverEdge = driverRises ? "rise=1" : "fall=1";
    std::string pinEdge = point.pinRises ? "rise=1" : "fall=1";
    double driverThreshold = driverRises ? thresholds.inputRise : thresholds.inputFall;
    double pinThreshold = point.pinRises ? thresholds.outputRise : thresholds.outputFall;
    double chargeLevel = point.pinRises ? kChargeLevel : 1 - kChargeLevel;
    text << "meas tran tdelay trig v(drive) val=" << deckNumber(driverThreshold * volts) << " " << driverEdge
         << " targ v(" << node << ") val=" << deckNumber(pinThreshold * volts) << " " << pinEdge << "\n";
    text << "meas tran tcharge when v(" << node << ")=" << deckNumber(chargeLevel * volts) << " " << pinEdge << "\n";
    text << "meas tran qhalf integ i(vprobe) from=" << deckNumber(point.start) << " to=$&tcharge\n";
    text << "meas tran qfull integ i(vprobe) from=" << deckNumber(point.start) << " to=" << deckNumber(point.stop)
         << "\n";
    text << "meas tran vfinal find v(" << node << ") at=" << deckNumber(point.stop - point.maxStep) << "\n";
    text << "echo \"@ deck=" << name_ << " point=" << point.id
         << " delay=$&tdelay charge_half=$&qhalf charge_full=$&qfull final=$&vfinal\"\n";
    text << "destroy all\n";
  }
  std::string result = text.str();
  if (!result.empty())
    result.pop_back();
  return result;
}

}  // namespace tavlo::deck
