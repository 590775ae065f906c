// ----------------------------------------------------------------------------
// LoadedChainDeck.cpp
// ngspice deck of the chain check's loaded chain
// ----------------------------------------------------------------------------
#include "check/LoadedChainDeck.h"

#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "deck/LoadedChain.h"

namespace tavlo::check {

LoadedChainDeck::LoadedChainDeck(std::string name, std::string inverter, std::vector<std::string> ports, int stages)
    : name_(std::move(name)), inverter_(std::move(inverter)), ports_(std::move(ports)), stages_(stages) {
  deck::LoadedChain(inverter_, ports_, stages_);
}

bool LoadedChainDeck::outputRises(bool inputRises) const { return (stages_ % 2 == 0) == inputRises; }

std::string LoadedChainDeck::text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                                  const deck::Thresholds& thresholds, double voltage,
                                  const deck::DriverWaveform& waveform,
                                  const std::vector<ChainTransient>& transients) const {
  deck::LoadedChain chain(inverter_, ports_, stages_);
  return deckTemplate.fill({{"deck", name_},
                            {"inverter", inverter_},
                            {"stages", std::to_string(stages_)},
                            {"inverters", std::to_string(chain.inverterCount())},
                            {"output", deck::LoadedChain::node(stages_)},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"netlist", circuit.netlist.string()},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"vdd", deck::deckNumber(voltage)},
                            {"instances", chain.instances()},
                            {"control", controlBlock(thresholds, voltage, waveform, transients)}});
}

std::string LoadedChainDeck::controlBlock(const deck::Thresholds& thresholds, double voltage,
                                          const deck::DriverWaveform& waveform,
                                          const std::vector<ChainTransient>& transients) const {
  if (!(voltage > 0))
    throw Error(name_ + ": the chain needs a positive supply");
  if (transients.empty())
    throw Error(name_ + ": the chain deck needs a transient");
  std::string input = "v(" + deck::LoadedChain::node(0) + ")";
  std::string output = "v(" + deck::LoadedChain::node(stages_) + ")";
  auto edgeWord = [](bool rises) { return rises ? std::string("rise=1") : std::string("fall=1"); };

  std::ostringstream text;
  text << "save " << input << " " << output << "\n";
  for (size_t point = 0; point < transients.size(); ++point) {
    const auto& transient = transients[point];
    bool inputRises = transient.inputRises;
    bool rises = outputRises(inputRises);
    auto edge = waveform.edge(transient.slew, thresholds, inputRises);
    if (!(transient.start > 0) || !(transient.maxStep > 0) || !(transient.stop > transient.start + edge.duration))
      throw Error(name_ + ": transient " + std::to_string(point) +
                  " needs a positive start and step and a window past its input edge");

    // Input edge and transient
    text << "* " << (inputRises ? "rising" : "falling") << " input\n";
    text << "alter @vchain[pwl] = "
         << deck::edgePwl(edge, inputRises ? 0 : voltage, inputRises ? voltage : 0, transient.start) << "\n";
    text << "tran " << deck::deckNumber(transient.maxStep) << " " << deck::deckNumber(transient.stop) << " 0 "
         << deck::deckNumber(transient.maxStep) << "\n";

    // Delay through the chain and the last stage's transition
    double inputThreshold = inputRises ? thresholds.inputRise : thresholds.inputFall;
    double outputThreshold = rises ? thresholds.outputRise : thresholds.outputFall;
    double first = rises ? thresholds.slewLowerRise : thresholds.slewUpperFall;
    double second = rises ? thresholds.slewUpperRise : thresholds.slewLowerFall;
    text << "meas tran tdelay trig " << input << " val=" << deck::deckNumber(inputThreshold * voltage) << " "
         << edgeWord(inputRises) << " targ " << output << " val=" << deck::deckNumber(outputThreshold * voltage) << " "
         << edgeWord(rises) << "\n";
    text << "meas tran tslew trig " << output << " val=" << deck::deckNumber(first * voltage) << " " << edgeWord(rises)
         << " targ " << output << " val=" << deck::deckNumber(second * voltage) << " " << edgeWord(rises) << "\n";
    text << "echo \"@ deck=" << name_ << " point=" << point << " edge=" << (inputRises ? "rise" : "fall")
         << " delay=$&tdelay transition=$&tslew\"\n";
    text << "destroy all\n";
  }
  std::string result = text.str();
  result.pop_back();
  return result;
}

}  // namespace tavlo::check
