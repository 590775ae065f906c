// ----------------------------------------------------------------------------
// LoadedChain.cpp
// Inverter chain whose side loads drive loads
// ----------------------------------------------------------------------------
#include "deck/LoadedChain.h"

#include <algorithm>

#include "common/Error.h"
#include "deck/NldmDeck.h"

namespace tavlo::deck {

LoadedChain::LoadedChain(std::string inverter, std::vector<std::string> ports, int stages)
    : inverter_(std::move(inverter)), ports_(std::move(ports)), stages_(stages) {
  if (stages_ < 1)
    throw Error("a loaded chain needs one stage or more");
  for (const char* pin : {"A", "Y"})
    if (std::count(ports_.begin(), ports_.end(), pin) != 1)
      throw Error(inverter_ + " needs exactly one port " + pin + " to be a chain stage");
}

std::string LoadedChain::node(int stage) { return "n" + std::to_string(stage); }

std::string LoadedChain::line(const std::string& name, const std::string& input, const std::string& output) const {
  std::string text = name;
  for (const auto& port : ports_)
    text += " " + (port == "A" ? input : port == "Y" ? output : nodeForPort(port));
  return text + " " + inverter_;
}

std::string LoadedChain::instances() const {
  std::string text;
  auto add = [&](const std::string& name, const std::string& input, const std::string& output) {
    text += (text.empty() ? "" : "\n") + line(name, input, output);
  };

  // Stages, then the last stage's next
  for (int stage = 1; stage <= stages_ + 1; ++stage)
    add("xc" + std::to_string(stage), node(stage - 1), node(stage));

  // Side loads of every stage, and the loads of each
  for (int stage = 1; stage <= stages_; ++stage)
    for (int side = 1; side <= kSideLoads; ++side) {
      std::string tag = std::to_string(stage) + "_" + std::to_string(side);
      add("xs" + tag, node(stage), "m" + tag);
      for (int load = 1; load <= kSideFanout; ++load)
        add("xl" + tag + "_" + std::to_string(load), "m" + tag, "o" + tag + "_" + std::to_string(load));
    }
  for (int load = 1; load <= kSideFanout; ++load) {
    std::string tag = std::to_string(stages_ + 1) + "_" + std::to_string(load);
    add("xl" + tag, node(stages_ + 1), "o" + tag);
  }
  return text;
}

int LoadedChain::inverterCount() const { return stages_ + 1 + stages_ * kSideLoads * (1 + kSideFanout) + kSideFanout; }

}  // namespace tavlo::deck
