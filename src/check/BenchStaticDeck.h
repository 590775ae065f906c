// ----------------------------------------------------------------------------
// BenchStaticDeck.h
// Static supply current of a one-input failure bench
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "deck/DeckTemplate.h"
#include "variation/FailureBench.h"
#include "variation/FailurePassDeck.h"

namespace tavlo::run {
struct PointResult;
}

namespace tavlo::check {

// The static current that the cell's own source delivers, in A, at each input level
struct BenchCurrents {
  double low = 0;
  double high = 0;
};

// One failure bench of a one-input cell, as the failure pass builds it, alone in failure_pass.sp with its input
// held at the bench's logic 0 and then its logic 1. Point 0 (low) and point 1 (high) are operating points that
// echo current=, the current that the cell's own supply source delivers.
class BenchStaticDeck {
public:
  static constexpr int kPoints = 2;

  // Throws unless the bench has one input
  BenchStaticDeck(std::string name, std::string library, variation::FailureBench bench);

  std::string text(const deck::DeckTemplate& passTemplate, const variation::PassCircuit& circuit,
                   const variation::BenchPoint& point) const;

  // Both currents; throws when a point is missing, failed or not a current from the supply
  static BenchCurrents read(const run::PointResult& low, const run::PointResult& high);

private:
  std::string name_;
  std::string library_;
  variation::FailureBench bench_;
  std::string inputSource_;
};

}  // namespace tavlo::check
