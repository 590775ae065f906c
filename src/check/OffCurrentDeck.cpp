// ----------------------------------------------------------------------------
// OffCurrentDeck.cpp
// Off-currents of an inverter's two devices, each alone
// ----------------------------------------------------------------------------
#include "check/OffCurrentDeck.h"


#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"
#include "run/ResultParser.h"

namespace tavlo::check {

namespace {

// Terminal nodes of one off device: its input, output, supply and ground terminals
struct OffBias {
  std::string input;
  std::string output;
  std::string power;
  std::string ground;
};

// The card renamed to name with each terminal on its node of the bias; throws on a terminal that is not the
// input, the output or a rail, or on a rail that the bias does not allow
std::string biasedCard(const std::vector<std::string>& fields, const std::string& name, const std::string& input,
                       const std::string& output, const OffBias& bias, const std::string& cell) {
  std::string card = name;
  for (size_t terminal = 1; terminal <= 4; ++terminal) {
    const std::string node = netlist::lowerCase(fields[terminal]);
    std::string rail = deck::nodeForPort(fields[terminal]);
    std::string mapped = node == netlist::lowerCase(input)    ? bias.input
                         : node == netlist::lowerCase(output) ? bias.output
                         : rail == "vpwr"                      ? bias.power
                         : rail == "vgnd"                      ? bias.ground
                                                               : "";
    if (mapped.empty())
      throw Error(cell + ": device " + fields[0] + " has terminal " + fields[terminal] +
                  ", which is not the input, the output or a rail that the device may touch");
    card += " " + mapped;
  }
  for (size_t field = 5; field < fields.size(); ++field)
    card += " " + fields[field];
  return card;
}

}  // namespace

OffCurrentDeck::OffCurrentDeck(std::string name, const netlist::Subcircuit& inverter, const std::string& input,
                               const std::string& output)
    : name_(std::move(name)) {
  if (inverter.cards.size() != 2)
    throw Error(inverter.name + " holds " + std::to_string(inverter.cards.size()) +
                " cards, and a single-device calculation needs one nfet and one pfet");
  for (const auto& card : inverter.cards) {
    auto fields = netlist::splitFields(card);
    if (fields.size() < 6 || netlist::lowerCase(fields[0]).front() != 'x')
      throw Error(inverter.name + ": '" + card + "' is not a four-terminal device instance");
    std::string model = netlist::lowerCase(fields[5]);
    bool nfet = model.find("nfet") != std::string::npos;
    bool pfet = model.find("pfet") != std::string::npos;
    std::string& slot = nfet ? nfetCard_ : pfetCard_;
    if (nfet == pfet || !slot.empty())
      throw Error(inverter.name + ": '" + card + "' is not the one nfet or the one pfet of an inverter");

    // The nfet's output terminal feeds from the supply through its source; the pfet's supply and well do
    slot = nfet ? biasedCard(fields, "xnfet", input, output, {"0", "nfet_drain", "", "0"}, inverter.name)
                : biasedCard(fields, "xpfet", input, output, {"vdd", "0", "pfet_source", ""}, inverter.name);
  }
}

std::string OffCurrentDeck::text(const deck::DeckTemplate& deviceTemplate, const deck::CircuitSetting& circuit,
                                 double voltage, double gmin) const {
  if (!(voltage > 0) || !(gmin > 0))
    throw Error(name_ + ": the supply and gmin must be positive");
  std::string devices = "* nfet with the input low: output terminal at the supply, the rest at 0\n";
  devices += "vnfet vdd nfet_drain 0\n" + nfetCard_ + "\n";
  devices += "* pfet with the input high: output terminal at 0, the rest at the supply\n";
  devices += "vpfet vdd pfet_source 0\n" + pfetCard_;

  // Current into a zero-volt source's plus node flows on through it
  std::string control = "op\n";
  control += "let nfet = i(vnfet)\n";
  control += "let pfet = i(vpfet)\n";
  control += "echo \"@ deck=" + name_ + " point=0 nfet=$&nfet pfet=$&pfet\"\n";
  control += "destroy all";

  return deviceTemplate.fill({{"deck", name_},
                              {"models", circuit.models.string()},
                              {"section", circuit.section},
                              {"gmin", deck::deckNumber(gmin)},
                              {"temperature", deck::deckNumber(circuit.temperature)},
                              {"vdd", deck::deckNumber(voltage)},
                              {"devices", devices},
                              {"control", control}});
}

OffCurrents OffCurrentDeck::read(const run::PointResult& result) {
  OffCurrents currents{result.value("nfet"), result.value("pfet")};
  if (!(currents.nfet > 0) || !(currents.pfet > 0))
    throw Error("an off-current is not a current from the supply: nfet " + formatNumber(currents.nfet) + " A, pfet " +
                formatNumber(currents.pfet) + " A");
  return currents;
}

}  // namespace tavlo::check
