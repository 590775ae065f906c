// ----------------------------------------------------------------------------
// NldmDeck.cpp
// Deck text for one cell arc or slew pilot
// ----------------------------------------------------------------------------
#include "deck/NldmDeck.h"

#include <algorithm>
#include <cstdio>
#include <cctype>
#include <regex>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "kit/LibertyHeader.h"

namespace tavlo::deck {

namespace {

std::string sourceName(const std::string& pin) { return "vin_" + lowerName(pin); }

}  // namespace

Thresholds kitThresholds(const kit::LibertyHeader& header) {
  const auto& percent = header.thresholds();
  return {percent.inputRise / 100,     percent.inputFall / 100,     percent.outputRise / 100,
          percent.outputFall / 100,    percent.slewLowerRise / 100, percent.slewLowerFall / 100,
          percent.slewUpperRise / 100, percent.slewUpperFall / 100, header.slewDerate()};
}

double rampDuration(double slew, const Thresholds& thresholds, bool rising) {
  double lower = rising ? thresholds.slewLowerRise : thresholds.slewLowerFall;
  double upper = rising ? thresholds.slewUpperRise : thresholds.slewUpperFall;
  if (!(upper > lower) || !(thresholds.slewDerate > 0))
    throw Error("slew thresholds or derate are not set");
  return slew * thresholds.slewDerate / (upper - lower);
}

std::string nodeForPort(const std::string& port) {
  static const std::regex power(R"(VPWR|VPB|VDD|KAPWR)", std::regex::icase);
  static const std::regex ground(R"(VGND|VNB|VSS)", std::regex::icase);
  if (std::regex_match(port, power))
    return "vpwr";
  if (std::regex_match(port, ground))
    return "vgnd";
  return lowerName(port);
}

NldmDeck::NldmDeck(std::string name, std::string cell, std::vector<std::string> ports, std::vector<std::string> inputs,
                   std::string relatedPin, std::string outputPin)
    : name_(std::move(name)), cell_(std::move(cell)), ports_(std::move(ports)), inputs_(std::move(inputs)),
      relatedPin_(std::move(relatedPin)), outputPin_(std::move(outputPin)) {
  if (std::find(inputs_.begin(), inputs_.end(), relatedPin_) == inputs_.end())
    throw Error(cell_ + ": " + relatedPin_ + " is not an input");
  for (const auto& pin : inputs_)
    if (std::find(ports_.begin(), ports_.end(), pin) == ports_.end())
      throw Error(cell_ + ": input " + pin + " is not a port of its netlist");
  if (std::find(ports_.begin(), ports_.end(), outputPin_) == ports_.end())
    throw Error(cell_ + ": output " + outputPin_ + " is not a port of its netlist");
}

std::string NldmDeck::instance(const std::string& name, const std::string& outputNode) const {
  std::string line = name;
  for (const auto& port : ports_)
    line += " " + (port == outputPin_ ? outputNode : nodeForPort(port));
  return line + " " + cell_;
}

std::string NldmDeck::arcText(const DeckTemplate& deckTemplate, const CircuitSetting& circuit,
                              const Thresholds& thresholds, const std::vector<StimulusPoint>& points) const {
  std::string sources;
  for (const auto& pin : inputs_)
    sources += sourceName(pin) + " " + lowerName(pin) + " 0 pwl(0 0 1 0)\n";
  if (!sources.empty())
    sources.pop_back();

  std::string ports;
  for (const auto& port : ports_)
    ports += (ports.empty() ? "" : " ") + nodeForPort(port);

  return deckTemplate.fill({{"deck", name_},
                            {"cell", cell_},
                            {"pin", relatedPin_},
                            {"output", lowerName(outputPin_)},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deckNumber(circuit.temperature)},
                            {"vdd", deckNumber(points.empty() ? 0 : points.front().voltage)},
                            {"input_sources", sources},
                            {"ports", ports},
                            {"control", controlBlock(thresholds, points, lowerName(outputPin_), true)}});
}

std::string NldmDeck::fanoutText(const DeckTemplate& deckTemplate, const CircuitSetting& circuit,
                                 const Thresholds& thresholds, const std::vector<StimulusPoint>& points) const {
  if (inputs_.size() != 1)
    throw Error(cell_ + " has more than one input, so it cannot drive four copies of itself");
  if (lowerName(relatedPin_) != "a")
    throw Error("the fanout template drives node a, and " + cell_ + " has input " + relatedPin_);

  std::string instances = instance("xdriver", lowerName(outputPin_));
  for (int copy = 1; copy <= 4; ++copy) {
    std::string line = "xload" + std::to_string(copy);
    for (const auto& port : ports_) {
      std::string node = nodeForPort(port);
      if (port == relatedPin_)
        node = lowerName(outputPin_);
      else if (port == outputPin_)
        node = "out" + std::to_string(copy);
      line += " " + node;
    }
    instances += "\n" + line + " " + cell_;
  }

  return deckTemplate.fill({{"deck", name_},
                            {"cell", cell_},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deckNumber(circuit.temperature)},
                            {"vdd", deckNumber(points.empty() ? 0 : points.front().voltage)},
                            {"instances", instances},
                            {"control", controlBlock(thresholds, points, lowerName(outputPin_), false)}});
}

std::string NldmDeck::controlBlock(const Thresholds& thresholds, const std::vector<StimulusPoint>& points,
                                   const std::string& outputNode, bool withLoadCapacitor) const {
  std::ostringstream text;
  std::string input = lowerName(relatedPin_);
  std::string inputSource = withLoadCapacitor ? sourceName(relatedPin_) : "va";

  for (const auto& point : points) {
    auto edge = point.waveform.edge(point.slew, thresholds, point.inputRises);
    if (!(point.stop > point.start + edge.duration) || !(point.maxStep > 0))
      throw Error(name_ + ": point " + std::to_string(point.id) + " ends before its input edge does");
    if (withLoadCapacitor && (!(point.start > 0) || !(point.stop - point.maxStep > point.start + edge.duration)))
      throw Error(name_ + ": point " + std::to_string(point.id) + " leaves no static time before or after its edge");
    if (point.outputHeld && !withLoadCapacitor)
      throw Error(name_ + ": a fanout point always switches its output");
    double volts = point.voltage;
    double from = point.inputRises ? 0 : volts;
    double to = point.inputRises ? volts : 0;

    // Supply, inputs and load
    text << "* point " << point.id << "\n";
    text << "alter vvpwr dc = " << deckNumber(volts) << "\n";
    text << "alter @" << inputSource << "[pwl] = " << edgePwl(edge, from, to, point.start) << "\n";
    if (withLoadCapacitor) {
      for (const auto& pin : inputs_) {
        if (pin == relatedPin_)
          continue;
        auto level = point.sideLevels.find(pin);
        if (level == point.sideLevels.end())
          throw Error(name_ + ": point " + std::to_string(point.id) + " gives no level to " + pin);
        std::string held = deckNumber(level->second ? volts : 0);
        text << "alter @" << sourceName(pin) << "[pwl] = [ 0 " << held << " 1 " << held << " ]\n";
      }
      text << "alter cload = " << deckNumber(point.load) << "\n";
    }
    text << "tran " << deckNumber(point.maxStep) << " " << deckNumber(point.stop) << " 0 " << deckNumber(point.maxStep) << "\n";

    // Delay and output slew
    double inputThreshold = point.inputRises ? thresholds.inputRise : thresholds.inputFall;
    std::string inputEdge = point.inputRises ? "rise=1" : "fall=1";
    std::string echo = "echo \"@ deck=" + name_ + " point=" + std::to_string(point.id);
    if (!point.outputHeld && !(point.tailFrom > 0)) {
      double outputThreshold = point.outputRises ? thresholds.outputRise : thresholds.outputFall;
      std::string outputEdge = point.outputRises ? "rise=1" : "fall=1";
      double lowerLevel = (point.outputRises ? thresholds.slewLowerRise : thresholds.slewLowerFall) * volts;
      double upperLevel = (point.outputRises ? thresholds.slewUpperRise : thresholds.slewUpperFall) * volts;
      double firstLevel = point.outputRises ? lowerLevel : upperLevel;
      double secondLevel = point.outputRises ? upperLevel : lowerLevel;
      text << "meas tran tdelay trig v(" << input << ") val=" << deckNumber(inputThreshold * volts) << " " << inputEdge
           << " targ v(" << outputNode << ") val=" << deckNumber(outputThreshold * volts) << " " << outputEdge << "\n";
      text << "meas tran tslew trig v(" << outputNode << ") val=" << deckNumber(firstLevel) << " " << outputEdge
           << " targ v(" << outputNode << ") val=" << deckNumber(secondLevel) << " " << outputEdge << "\n";
      echo += " delay=$&tdelay transition=$&tslew";
    }

    // Supply charge, the currents before the edge, late in the window and at its end, and the input's 50%
    // point. A tail point takes only the charge from its tail start on. ngspice's find fails at the very end
    // of a transient, so the end current is read one largest step before it.
    if (withLoadCapacitor) {
      std::string stop = deckNumber(point.stop);
      if (point.tailFrom > 0) {
        if (!(point.tailFrom < (1 - kSettleShare) * point.stop))
          throw Error(name_ + ": point " + std::to_string(point.id) + " starts its tail too late in its window");
        text << "meas tran qrest integ i(vvpwr) from=" << deckNumber(point.tailFrom) << " to=" << stop << "\n";
        echo += " rest_charge=$&qrest";
      } else {
        text << "meas tran tinput when v(" << input << ")=" << deckNumber(0.5 * volts) << " " << inputEdge << "\n";
        text << "meas tran qsupply integ i(vvpwr) from=0 to=" << stop << "\n";
        text << "meas tran istart find i(vvpwr) at=" << deckNumber(0.5 * point.start) << "\n";
        echo += " input_half=$&tinput charge=$&qsupply start_current=$&istart";
      }
      text << "meas tran qtail integ i(vvpwr) from=" << deckNumber((1 - kSettleShare) * point.stop) << " to=" << stop
           << "\n";
      text << "meas tran ilate find i(vvpwr) at=" << deckNumber(kLateShare * point.stop) << "\n";
      text << "meas tran iend find i(vvpwr) at=" << deckNumber(point.stop - point.maxStep) << "\n";
      echo += " tail_charge=$&qtail late_current=$&ilate end_current=$&iend";
    }
    text << echo << "\"\n";
    text << "destroy all\n";
  }
  std::string result = text.str();
  if (!result.empty())
    result.pop_back();
  return result;
}

}  // namespace tavlo::deck
