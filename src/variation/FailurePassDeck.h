// ----------------------------------------------------------------------------
// FailurePassDeck.h
// Every failure bench of one library, per sample
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "variation/ChainDeck.h"
#include "variation/FailureBench.h"

namespace tavlo::variation {

struct PassCircuit {
  std::filesystem::path models;
  std::string section;
  double temperature = 25;
  std::vector<std::filesystem::path> netlists;  // each included once, in order
};

// Where one echoed result belongs
struct PassPlace {
  int sample = 0;
  size_t supply = 0;
  size_t bench = 0;
  int phase = 0;
};

// One library's benches side by side, each with its own supply. Each sample is `setseed SEED` and
// `mc_source`, then every supply with one transient for all benches, then `remcirc`. A deck of one sample
// is the replay of that sample: its netlist is the same text as the looped deck's.
class FailurePassDeck {
public:
  FailurePassDeck(std::string name, std::string library, std::vector<FailureBench> benches);

  // One point per supply, shared by every bench. Echo lines also carry sample, seed and the probe current.
  std::string text(const deck::DeckTemplate& deckTemplate, const PassCircuit& circuit,
                   const std::vector<BenchPoint>& points, const std::vector<ChainSample>& samples) const;

  // The place of each echoed point, in echo order
  std::vector<PassPlace> layout(const std::vector<ChainSample>& samples, size_t supplies) const;

  const std::vector<FailureBench>& benches() const { return benches_; }

private:
  std::string name_;
  std::string library_;
  std::vector<FailureBench> benches_;
};

}  // namespace tavlo::variation
