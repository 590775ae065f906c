// ----------------------------------------------------------------------------
// FailurePassDeck.cpp
// Every failure bench of one library, per sample
// ----------------------------------------------------------------------------
#include "variation/FailurePassDeck.h"

#include <algorithm>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "variation/DeviceProbe.h"

namespace tavlo::variation {

FailurePassDeck::FailurePassDeck(std::string name, std::string library, std::vector<FailureBench> benches)
    : name_(std::move(name)), library_(std::move(library)), benches_(std::move(benches)) {
  if (benches_.empty())
    throw Error(name_ + ": a failure pass deck needs one bench or more");
}

std::vector<PassPlace> FailurePassDeck::layout(const std::vector<ChainSample>& samples, size_t supplies) const {
  std::vector<PassPlace> places;
  for (const auto& sample : samples)
    for (size_t supply = 0; supply < supplies; ++supply)
      for (size_t bench = 0; bench < benches_.size(); ++bench)
        for (int phase = 0; phase < int(benches_[bench].sequence().phases().size()); ++phase)
          places.push_back({sample.sample, supply, bench, phase});
  return places;
}

std::string FailurePassDeck::text(const deck::DeckTemplate& deckTemplate, const PassCircuit& circuit,
                                  const std::vector<BenchPoint>& points,
                                  const std::vector<ChainSample>& samples) const {
  if (samples.empty() || points.empty())
    throw Error(name_ + ": a failure pass deck needs samples and supplies");
  double first = points.front().voltage;

  // Netlist of every bench
  std::string includes;
  for (const auto& netlist : circuit.netlists)
    includes += (includes.empty() ? "" : "\n") + (".include \"" + netlist.string() + "\"");
  std::string supplies;
  std::string sources;
  std::string instances;
  for (const auto& bench : benches_) {
    supplies += (supplies.empty() ? "" : "\n") + bench.supplySource() + " " + bench.supplySource() + " 0 " +
                deck::deckNumber(first);
    sources += (sources.empty() ? "" : "\n") + bench.sources();
    instances += (instances.empty() ? "" : "\n") + bench.instances();
  }

  // Samples, each supply inside the sample's parse
  std::ostringstream control;
  int number = 0;
  for (const auto& sample : samples) {
    control << "* sample " << sample.sample << "\n";
    control << "setseed " << sample.seed << "\n";
    control << "mc_source\n";
    std::string fields = " sample=" + std::to_string(sample.sample) + " seed=" + std::to_string(sample.seed) +
                         DeviceProbe::echoField();
    for (const auto& point : points) {
      double stop = 0;
      control << "* supply " << deck::deckNumber(point.voltage) << "\n";
      for (const auto& bench : benches_) {
        control << bench.pointSetup(point);
        stop = std::max(stop, bench.window(point));
      }
      control << "alter vvpwr dc = " << deck::deckNumber(point.voltage) << "\n";
      control << "tran " << deck::deckNumber(point.maxStep) << " " << deck::deckNumber(stop) << " 0 "
              << deck::deckNumber(point.maxStep) << "\n";
      control << DeviceProbe::measureLine();
      for (const auto& bench : benches_) {
        control << bench.phaseMeasures(point, number, fields);
        number += int(bench.sequence().phases().size());
      }
      control << "destroy all\n";
    }
    control << "remcirc\n";
  }
  std::string controlText = control.str();
  controlText.pop_back();

  return deckTemplate.fill({{"deck", name_},
                            {"library", library_},
                            {"models", circuit.models.string()},
                            {"section", circuit.section},
                            {"includes", includes},
                            {"temperature", deck::deckNumber(circuit.temperature)},
                            {"supplies", supplies},
                            {"vdd", deck::deckNumber(first)},
                            {"input_sources", sources},
                            {"instances", instances},
                            {"probe", DeviceProbe::netlist()},
                            {"control", controlText}});
}

}  // namespace tavlo::variation
