// ----------------------------------------------------------------------------
// ChainCheck.h
// OpenSTA against the loaded ngspice FO4 chain
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "check/StaPathReport.h"
#include "check/StructuralDesign.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// ngspice's chain for one input edge
struct ChainEdge {
  double inputSlew = 0;  // s, the edge's Liberty slew, given to OpenSTA and to the driver waveform
  double delay = 0;      // s, input at 50% to the last stage at 50%
  double endSlew = 0;    // s, the last stage's 20% to 80% time over the slew derate
};

// One library, corner and input edge; an even chain's output edge is the input's own
struct ChainComparison {
  std::string library;
  std::string corner;
  std::string edge;         // input edge, rise or fall
  double inputSlew = 0;     // s, the edge's Liberty slew
  double staDelay = 0;      // s
  double spiceDelay = 0;    // s
  double staSlew = 0;       // s, OpenSTA's slew at the path's end, as the transition tables give it
  double spiceSlew = 0;     // s, ngspice's 20% to 80% time at the path's end over the slew derate

  // |STA / ngspice - 1|; each throws unless both values are positive and finite
  double delayError() const;
  double slewError() const;
  bool passed() const;  // both errors within the bound
};

struct ChainVerdict {
  bool passed = false;
  std::optional<size_t> worstDelay;  // indices of the worst comparisons; empty when there is none
  std::optional<size_t> worstSlew;
  double worstDelayError = 0;
  double worstSlewError = 0;
};

// The chain check's design, comparison and verdict. The design is deck::LoadedChain in gate-level Verilog,
// with the same instance and net names, so OpenSTA times the circuit that ngspice simulates.
class ChainCheck {
public:
  static constexpr double kBound = 0.10;  // the specification's bound for this check, on delay and slew alike
  static constexpr int kStages = 50;

  // Module loaded_chain from port n0 to port nN (N stages): chain stages xcK, side loads xsK_J driving nets
  // mK_J, their loads xlK_J_I with open outputs oK_J_I, and the last stage's next xcN+1 with its loads
  static StructuralDesign design(const std::string& inverter, int stages = kStages);

  // The chain measures delays at 50% of the supply and transitions from 20% to 80%; a Liberty file with
  // other thresholds cannot be compared with it, and this throws naming the source
  static void requireThresholds(const deck::Thresholds& thresholds, const std::string& source);

  // ngspice's 20% to 80% time as a Liberty slew; throws unless both are positive
  static double endSlew(double transition, double slewDerate);

  // The rising-input path against ngspice's rising edge and the falling one against its falling edge.
  // Throws unless each path has the given number of stages and ends on its input's own edge.
  static std::vector<ChainComparison> compare(const std::string& library, const std::string& corner,
                                              const ChainEdge& rise, const ChainEdge& fall, const StaPathReport& sta,
                                              int stages = kStages);

  // Passes when there is at least one comparison and every delay and slew error is within the bound
  static ChainVerdict judge(const std::vector<ChainComparison>& comparisons);
};

}  // namespace tavlo::check
