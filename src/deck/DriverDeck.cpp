// ----------------------------------------------------------------------------
// DriverDeck.cpp
// Deck text for the FO4 driver shapes
// ----------------------------------------------------------------------------
#include "deck/DriverDeck.h"

#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "deck/DriverShape.h"
#include "deck/DriverWaveform.h"
#include "deck/LoadedChain.h"

namespace tavlo::deck {

DriverDeck::DriverDeck(std::string name, std::string inverter, std::vector<std::string> ports)
    : name_(std::move(name)), inverter_(std::move(inverter)), ports_(std::move(ports)) {}

bool DriverDeck::stageRises(int stage, bool inputRises) { return (stage % 2 == 0) == inputRises; }

std::string DriverDeck::text(const DeckTemplate& deckTemplate, const CircuitSetting& circuit,
                             const Thresholds& thresholds, double voltage,
                             const std::vector<DriverTransient>& transients, bool withShapes) const {
  LoadedChain chain(inverter_, ports_, kStages);
  return deckTemplate.fill({{"deck", name_},
                            {"inverter", inverter_},
                            {"stages", std::to_string(kStages)},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deckNumber(circuit.temperature)},
                            {"vdd", deckNumber(voltage)},
                            {"instances", chain.instances()},
                            {"control", controlBlock(thresholds, voltage, transients, withShapes)}});
}

std::string DriverDeck::controlBlock(const Thresholds& thresholds, double voltage,
                                     const std::vector<DriverTransient>& transients, bool withShapes) const {
  if (!(voltage > 0))
    throw Error(name_ + ": the driver deck needs a positive supply");
  std::ostringstream text;
  const auto& levels = DriverShape::levels();
  auto edgeWord = [](bool rises) { return rises ? std::string("rise=1") : std::string("fall=1"); };

  for (size_t index = 0; index < transients.size(); ++index) {
    const auto& transient = transients[index];
    auto edge = DriverWaveform::ramp().edge(transient.inputSlew, thresholds, transient.inputRises);
    if (!(transient.maxStep > 0) || !(transient.stop > transient.start + edge.duration))
      throw Error(name_ + ": transient " + std::to_string(index) + " needs a step and a window past its input ramp");
    int point = int(index) * kPointsPerTransient;

    // Input ramp and transient
    text << "* " << (transient.inputRises ? "rising" : "falling") << " input\n";
    text << "alter @vchain[pwl] = "
         << edgePwl(edge, transient.inputRises ? 0 : voltage, transient.inputRises ? voltage : 0, transient.start)
         << "\n";
    text << "tran " << deckNumber(transient.maxStep) << " " << deckNumber(transient.stop) << " 0 "
         << deckNumber(transient.maxStep) << "\n";

    // Each stage's 50% crossing, and the transitions of the shape stages
    std::string echo = "echo \"@ deck=" + name_ + " point=" + std::to_string(point);
    for (int stage = 1; stage <= kStages + 1; ++stage) {
      bool rises = stageRises(stage, transient.inputRises);
      double threshold = rises ? thresholds.outputRise : thresholds.outputFall;
      text << "meas tran t" << stage << " when v(" << LoadedChain::node(stage) << ")=" << deckNumber(threshold * voltage)
           << " " << edgeWord(rises) << "\n";
      echo += " t" + std::to_string(stage) + "=$&t" + std::to_string(stage);
    }
    for (int stage : kShapeStages) {
      bool rises = stageRises(stage, transient.inputRises);
      double lower = rises ? thresholds.slewLowerRise : thresholds.slewUpperFall;
      double upper = rises ? thresholds.slewUpperRise : thresholds.slewLowerFall;
      std::string node = "v(" + LoadedChain::node(stage) + ")";
      text << "meas tran w" << stage << " trig " << node << " val=" << deckNumber(lower * voltage) << " " << edgeWord(rises)
           << " targ " << node << " val=" << deckNumber(upper * voltage) << " " << edgeWord(rises) << "\n";
      echo += " w" + std::to_string(stage) + "=$&w" + std::to_string(stage);
    }
    text << echo << "\"\n";

    // Level crossings of the shape stages, one point each
    if (withShapes) {
      for (int stage : kShapeStages) {
        ++point;
        bool rises = stageRises(stage, transient.inputRises);
        std::string shapeEcho = "echo \"@ deck=" + name_ + " point=" + std::to_string(point) + " stage=" +
                                std::to_string(stage) + " edge=" + (rises ? "rise" : "fall");
        for (size_t level = 0; level < levels.size(); ++level) {
          double fraction = rises ? levels[level] : 1 - levels[level];
          std::string vector = "s" + std::to_string(stage) + "l" + std::to_string(level);
          text << "meas tran " << vector << " when v(" << LoadedChain::node(stage) << ")=" << deckNumber(fraction * voltage)
               << " " << edgeWord(rises) << "\n";
          shapeEcho += " l" + std::to_string(level) + "=$&" + vector;
        }
        text << shapeEcho << "\"\n";
      }
    }
    text << "destroy all\n";
  }
  std::string result = text.str();
  if (!result.empty())
    result.pop_back();
  return result;
}

}  // namespace tavlo::deck
