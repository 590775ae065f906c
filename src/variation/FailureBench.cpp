// ----------------------------------------------------------------------------
// FailureBench.cpp
// Failure bench deck of one cell over supplies
// ----------------------------------------------------------------------------
#include "variation/FailureBench.h"

#include <algorithm>
#include <regex>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "deck/NldmDeck.h"

namespace tavlo::variation {

namespace {

std::string sourceName(const std::string& pin) { return "vin_" + deck::lowerName(pin); }

// The cell's supply pins go to its own source
std::string cellNode(const std::string& port) {
  std::string node = deck::nodeForPort(port);
  return node == "vpwr" ? "vdut" : node;
}

}  // namespace

FailureBench::FailureBench(std::string name, std::string cell, std::vector<std::string> ports, std::string output,
                           std::string loadCell, std::vector<std::string> loadPorts, PhaseSequence sequence)
    : name_(std::move(name)), cell_(std::move(cell)), ports_(std::move(ports)), output_(std::move(output)),
      loadCell_(std::move(loadCell)), loadPorts_(std::move(loadPorts)), sequence_(std::move(sequence)) {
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

std::string FailureBench::text(const deck::DeckTemplate& deckTemplate, const BenchCircuit& circuit,
                               const std::vector<BenchPoint>& points) const {
  const auto& inputs = sequence_.inputs();
  const auto& phases = sequence_.phases();

  // Sources, the cell and its loads
  std::string sources;
  for (const auto& pin : inputs)
    sources += (sources.empty() ? "" : "\n") + sourceName(pin) + " " + deck::lowerName(pin) + " 0 pwl(0 0 1 0)";
  std::string instances = "xdut";
  for (const auto& port : ports_)
    instances += " " + cellNode(port);
  instances += " " + cell_;
  std::string outputNode = deck::lowerName(output_);
  for (int load = 1; load <= kLoads; ++load) {
    std::string line = "xload" + std::to_string(load);
    for (const auto& port : loadPorts_)
      line += " " + (port == "A" ? outputNode : port == "Y" ? "load" + std::to_string(load) : deck::nodeForPort(port));
    instances += "\n" + line + " " + loadCell_;
  }
  std::string includes = ".include \"" + circuit.cellNetlist.string() + "\"";
  if (circuit.loadNetlist != circuit.cellNetlist)
    includes += "\n.include \"" + circuit.loadNetlist.string() + "\"";

  std::ostringstream control;
  for (const auto& point : points) {
    if (!(point.voh > point.vol) || !(point.maxStep > 0))
      throw Error(name_ + ": point " + std::to_string(point.id) + " needs VOH above VOL and a positive step");
    // The window runs one ramp past the last phase's end, where that phase is sampled
    double stop = double(phases.size()) * point.phaseTime + point.ramp;

    // Supplies and input waves
    control << "* point " << point.id << "\n";
    control << "alter vdut dc = " << deck::deckNumber(point.voltage) << "\n";
    control << "alter vvpwr dc = " << deck::deckNumber(point.voltage) << "\n";
    for (const auto& pin : inputs) {
      control << "alter @" << sourceName(pin) << "[pwl] = [";
      for (const auto& [time, volts] : inputWave(pin, point))
        control << " " << deck::deckNumber(time) << " " << deck::deckNumber(volts);
      control << " ]\n";
    }
    control << "tran " << deck::deckNumber(point.maxStep) << " " << deck::deckNumber(stop) << " 0 "
            << deck::deckNumber(point.maxStep) << "\n";

    // Output and input pins at each phase's end
    for (size_t index = 0; index < phases.size(); ++index) {
      double end = double(index + 1) * point.phaseTime;
      std::string suffix = "_" + std::to_string(index);
      control << "meas tran output" << suffix << " find v(" << outputNode << ") at=" << deck::deckNumber(end) << "\n";
      std::string echo = "echo \"@ deck=" + name_ + " point=" +
                         std::to_string(point.id * int(phases.size()) + int(index)) + " output=$&output" + suffix;
      for (const auto& pin : inputs) {
        std::string vector = "in_" + deck::lowerName(pin) + suffix;
        control << "meas tran " << vector << " find v(" << deck::lowerName(pin) << ") at=" << deck::deckNumber(end)
                << "\n";
        echo += " in_" + deck::lowerName(pin) + "=$&" + vector;
      }
      control << echo << "\"\n";
    }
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
                            {"input_sources", sources},
                            {"instances", instances},
                            {"control", controlText}});
}

}  // namespace tavlo::variation
