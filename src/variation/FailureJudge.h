// ----------------------------------------------------------------------------
// FailureJudge.h
// Output levels against the ideal inverter's VOH and VOL
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "variation/PhaseSequence.h"

namespace tavlo::variation {

// The output sampled at the end of one phase
struct PhaseLevel {
  int phase = -1;
  double level = 0;  // V
};

struct CheckVerdict {
  std::string check;
  bool passed = true;
  int firstFailingPhase = -1;  // earliest failing phase of the check, -1 when it passed
  double worstMargin = 0;      // V, least margin over the check's phases
  int worstPhase = -1;
};

// A high output passes at or above VOH, a low one below VOL. The margin of a high is level - VOH, of a
// low VOL - level, so a high passes at a margin of zero and a low does not.
class FailureJudge {
public:
  FailureJudge(double vol, double voh);

  bool passes(bool outputHigh, double level) const;
  double margin(bool outputHigh, double level) const;

  // One verdict per check of the sequence. Every scored phase needs exactly one level, in any order.
  std::vector<CheckVerdict> judge(const PhaseSequence& sequence, const std::vector<PhaseLevel>& levels) const;

private:
  double vol_;
  double voh_;
};

}  // namespace tavlo::variation
