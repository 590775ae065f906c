// ----------------------------------------------------------------------------
// FailureBench.cpp
// Failure bench of one cell over supplies
// ----------------------------------------------------------------------------
#include "variation/FailureBench.h"

#include <algorithm>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "deck/NldmDeck.h"
#include "variation/DeviceProbe.h"

namespace tavlo::variation {

FailureBench::FailureBench(std::string name, std::string cell, std::vector<std::string> ports, std::string output,
                           std::string loadCell, std::vector<std::string> loadPorts, PhaseSequence sequence,
                           std::string prefix)
    : name_(std::move(name)), cell_(std::move(cell)), ports_(std::move(ports)), output_(std::move(output)),
      loadCell_(std::move(loadCell)), loadPorts_(std::move(loadPorts)), sequence_(std::move(sequence)),
      prefix_(std::move(prefix)) {
  auto hasPort = [](const std::vector<std::string>& ports, const std::string& pin) {
    return std::find(ports.begin(), ports.end(), pin) != ports.end();
  };
  for (const auto& pin : sequence_.inputs())
    if (!hasPort(ports_, pin))
      throw Error(cell_ + ": input " + pin + " is not a port of its netlist");
  if (!hasPort(ports_, output_))
    throw Error(cell_ + ": output " + output_ + " is not a port of its netlist");
  if (!hasPort(loadPorts_, "A") || !hasPort(loadPorts_, "Y"))
    throw Error(loadCell_ + " has no ports A and Y, so it cannot load the bench");
}

std::string FailureBench::node(const std::string& base) const {
  return prefix_.empty() ? base : prefix_ + "_" + base;
}

std::string FailureBench::instance(const std::string& base) const {
  return prefix_.empty() ? base : base + "_" + prefix_;
}

// The cell's own supply is a node and a source of one name
std::string FailureBench::supplySource() const { return prefix_.empty() ? "vdut" : "vdut_" + prefix_; }

double FailureBench::drivenLevel(bool high, double voltage, double vol, double voh) {
  double highOffset = voltage - voh;
  double lowOffset = vol;
  return high ? voltage - highOffset : 0 + lowOffset;
}

std::vector<std::pair<double, double>> FailureBench::inputWave(const std::string& pin, const BenchPoint& point) const {
  if (!(point.phaseTime > 0) || !(point.ramp > 0) || !(point.ramp < point.phaseTime / 2))
    throw Error(name_ + ": a ramp must be positive and shorter than half a phase");
  auto level = [&](bool high) { return drivenLevel(high, point.voltage, point.vol, point.voh); };

  // Each change ramps from the level held before it
  const auto& phases = sequence_.phases();
  bool held = phases.at(0).levels.at(pin);
  std::vector<std::pair<double, double>> wave{{0, level(held)}};
  auto change = [&](double start, bool next) {
    if (next == held)
      return;
    wave.push_back({start, level(held)});
    wave.push_back({start + point.ramp, level(next)});
    held = next;
  };
  for (size_t index = 0; index < phases.size(); ++index) {
    double start = double(index) * point.phaseTime;
    if (index > 0)
      change(start, phases[index].levels.at(pin));
    auto half = phases[index].halfLevels.find(pin);
    if (half != phases[index].halfLevels.end())
      change(start + point.phaseTime / 2, half->second);
  }
  return wave;
}

std::string FailureBench::sources() const {
  std::string text;
  for (const auto& pin : sequence_.inputs())
    text += (text.empty() ? "" : "\n") + std::string("vin_") + node(deck::lowerName(pin)) + " " +
            node(deck::lowerName(pin)) + " 0 pwl(0 0 1 0)";
  return text;
}

std::string FailureBench::instances() const {
  // The cell's supply pins go to its own source
  std::string text = instance("xdut");
  for (const auto& port : ports_) {
    std::string portNode = deck::nodeForPort(port);
    bool input = std::find(sequence_.inputs().begin(), sequence_.inputs().end(), port) != sequence_.inputs().end();
    text += " " + (portNode == "vpwr" ? supplySource() : input || port == output_ ? node(portNode) : portNode);
  }
  text += " " + cell_;
  std::string outputNode = node(deck::lowerName(output_));
  for (int load = 1; load <= kLoads; ++load) {
    std::string line = instance("xload" + std::to_string(load));
    for (const auto& port : loadPorts_)
      line += " " + (port == "A"   ? outputNode
                     : port == "Y" ? node("load" + std::to_string(load))
                                   : deck::nodeForPort(port));
    text += "\n" + line + " " + loadCell_;
  }
  return text;
}

std::string FailureBench::pointSetup(const BenchPoint& point) const {
  if (!(point.voh > point.vol) || !(point.maxStep > 0))
    throw Error(name_ + ": point " + std::to_string(point.id) + " needs VOH above VOL and a positive step");
  std::ostringstream control;
  control << "alter " << supplySource() << " dc = " << deck::deckNumber(point.voltage) << "\n";
  for (const auto& pin : sequence_.inputs()) {
    control << "alter @vin_" << node(deck::lowerName(pin)) << "[pwl] = [";
    for (const auto& [time, volts] : inputWave(pin, point))
      control << " " << deck::deckNumber(time) << " " << deck::deckNumber(volts);
    control << " ]\n";
  }
  return control.str();
}

// The window runs one ramp past the last phase's end, where that phase is sampled
double FailureBench::window(const BenchPoint& point) const {
  return double(sequence_.phases().size()) * point.phaseTime + point.ramp;
}

std::string FailureBench::phaseMeasures(const BenchPoint& point, int firstNumber, const std::string& fields) const {
  const auto& phases = sequence_.phases();
  std::string outputNode = node(deck::lowerName(output_));
  std::ostringstream control;
  for (size_t index = 0; index < phases.size(); ++index) {
    double start = double(index) * point.phaseTime;
    double end = double(index + 1) * point.phaseTime;
    std::string suffix = "_" + std::to_string(index);
    std::string output = node("output") + suffix;
    control << "meas tran " << output << " find v(" << outputNode << ") at=" << deck::deckNumber(end) << "\n";
    std::string echo = "echo \"@ deck=" + name_ + " point=" + std::to_string(firstNumber + int(index)) + fields +
                       " output=$&" + output;
    for (const auto& pin : sequence_.inputs()) {
      std::string pinNode = node(deck::lowerName(pin));
      std::string vector = node("in_" + deck::lowerName(pin)) + suffix;
      control << "meas tran " << vector << " find v(" << pinNode << ") at=" << deck::deckNumber(end) << "\n";
      echo += " in_" + deck::lowerName(pin) + "=$&" + vector;
    }

    // Charge from the cell's own supply over the phase, and its current at the end
    if (phases[index].energy) {
      std::string charge = node("charge") + suffix;
      std::string current = node("supply_current") + suffix;
      control << "meas tran " << charge << " integ i(" << supplySource() << ") from=" << deck::deckNumber(start)
              << " to=" << deck::deckNumber(end) << "\n";
      control << "meas tran " << current << " find i(" << supplySource() << ") at=" << deck::deckNumber(end) << "\n";
      echo += " charge=$&" + charge + " supply_current=$&" + current;
    }
    control << echo << "\"\n";
  }
  return control.str();
}

std::string FailureBench::text(const deck::DeckTemplate& deckTemplate, const BenchCircuit& circuit,
                               const std::vector<BenchPoint>& points) const {
  if (!prefix_.empty())
    throw Error(name_ + ": a bench with a prefix shares a deck and has no deck of its own");
  std::string includes = ".include \"" + circuit.cellNetlist.string() + "\"";
  if (circuit.loadNetlist != circuit.cellNetlist)
    includes += "\n.include \"" + circuit.loadNetlist.string() + "\"";

  std::ostringstream control;
  int phaseCount = int(sequence_.phases().size());
  for (const auto& point : points) {
    // Supplies and input waves, the transient, each phase's end
    control << "* point " << point.id << "\n";
    control << pointSetup(point);
    control << "alter vvpwr dc = " << deck::deckNumber(point.voltage) << "\n";
    control << "tran " << deck::deckNumber(point.maxStep) << " " << deck::deckNumber(window(point)) << " 0 "
            << deck::deckNumber(point.maxStep) << "\n";
    control << phaseMeasures(point, point.id * phaseCount, "");
    control << "destroy all\n";
  }
  std::string controlText = control.str();
  if (!controlText.empty())
    controlText.pop_back();

  return deckTemplate.fill({{"deck", name_},
                            {"cell", cell_},
                            {"load", loadCell_},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"includes", includes},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"vdd", deck::deckNumber(points.empty() ? 1 : points.front().voltage)},
                            {"input_sources", sources()},
                            {"instances", instances()},
                            {"probe", DeviceProbe::netlist()},
                            {"control", controlText}});
}

}  // namespace tavlo::variation
