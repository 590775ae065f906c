// ----------------------------------------------------------------------------
// BenchStaticDeck.cpp
// Static supply current of a one-input failure bench
// ----------------------------------------------------------------------------
#include "check/BenchStaticDeck.h"

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"
#include "netlist/SpiceLibrary.h"
#include "run/ResultParser.h"
#include "variation/DeviceProbe.h"

namespace tavlo::check {

BenchStaticDeck::BenchStaticDeck(std::string name, std::string library, variation::FailureBench bench)
    : name_(std::move(name)), library_(std::move(library)), bench_(std::move(bench)) {
  if (bench_.sequence().inputs().size() != 1)
    throw Error(bench_.cell() + ": a static-current bench takes a cell of one input");

  // The input's source is the first word of the bench's one source line
  auto fields = netlist::splitFields(bench_.sources());
  if (fields.size() < 3 || netlist::lowerCase(fields[0]).front() != 'v')
    throw Error(bench_.cell() + ": the bench's input source '" + bench_.sources() + "' has no name");
  inputSource_ = fields[0];
}

std::string BenchStaticDeck::text(const deck::DeckTemplate& passTemplate, const variation::PassCircuit& circuit,
                                  const variation::BenchPoint& point) const {
  if (!(point.voh > point.vol) || !(point.voltage > 0))
    throw Error(name_ + ": the bench needs a positive supply and VOH above VOL");

  // The bench's netlist as the failure pass writes it
  std::string includes;
  for (const auto& netlist : circuit.netlists)
    includes += (includes.empty() ? "" : "\n") + (".include \"" + netlist.string() + "\"");
  std::string supply = bench_.supplySource();

  // One operating point per input level
  std::string control;
  for (int state = 0; state < kPoints; ++state) {
    std::string level = deck::deckNumber(variation::FailureBench::drivenLevel(state == 1, point.voltage, point.vol,
                                                                              point.voh));
    control += "alter @" + inputSource_ + "[pwl] = [ 0 " + level + " 1 " + level + " ]\n";
    control += "op\n";
    control += "let current = -i(" + supply + ")\n";
    control += "echo \"@ deck=" + name_ + " point=" + std::to_string(state) + " input=" + level +
               " current=$&current\"\n";
    control += "destroy all\n";
  }
  control.pop_back();

  return passTemplate.fill({{"deck", name_},
                            {"library", library_},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"includes", includes},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"supplies", supply + " " + supply + " 0 " + deck::deckNumber(point.voltage)},
                            {"vdd", deck::deckNumber(point.voltage)},
                            {"input_sources", bench_.sources()},
                            {"instances", bench_.instances()},
                            {"probe", variation::DeviceProbe::netlist()},
                            {"control", control}});
}

BenchCurrents BenchStaticDeck::read(const run::PointResult& low, const run::PointResult& high) {
  BenchCurrents currents{low.value("current"), high.value("current")};
  if (!(currents.low > 0) || !(currents.high > 0))
    throw Error("a static bench current is not a current from the supply: " + formatNumber(currents.low) + " A low, " +
                formatNumber(currents.high) + " A high");
  return currents;
}

}  // namespace tavlo::check
