// ----------------------------------------------------------------------------
// PhaseSequence.h
// Input phases of a failure bench and what each scores
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tavlo::measure {
class LogicFunction;
}

namespace tavlo::variation {

// One phase of one cycle time. Inputs take their levels at the phase's start; a hold phase changes
// some inputs again half a phase later. A scored phase names its check and the output it requires. An
// energy phase is counted in the energy per operation.
struct Phase {
  std::string name;                        // A=1 B=0, write high
  std::map<std::string, bool> levels;      // at the start
  std::map<std::string, bool> halfLevels;  // changed half a phase in, if any
  bool scored = false;
  std::string check;                       // output high, write high, ...; empty when unscored
  bool outputHigh = false;
  bool energy = false;
};

class PhaseSequence {
public:
  // Every input vector in Gray order, each held one phase, then the first vector again. The first
  // phase only sets the starting state, and its vector is scored where the sequence returns to it.
  // Unscored phases follow: the other inputs move to the first input's lowest sensitising side vector
  // when the last vector is not one, then the first input toggles and toggles back. Those two phases are
  // one operation, an output rise and fall. A first input that never changes the output is turned down.
  static PhaseSequence combinational(const std::vector<std::string>& inputs, const measure::LogicFunction& function);

  // Unscored write 0, then disable and set D=1, then the scored write high, hold high, write low and
  // hold low. The enable opens or closes at a phase's start and D changes half a phase later. The four
  // scored phases are four operations.
  static PhaseSequence latch(const std::string& data, const std::string& enable, bool enableActiveHigh);

  const std::vector<std::string>& inputs() const { return inputs_; }
  const std::vector<Phase>& phases() const { return phases_; }

  // Checks in the order of their first scored phase
  std::vector<std::string> checks() const;

  // Operations over the energy phases
  int operations() const { return operations_; }

private:
  std::vector<std::string> inputs_;
  std::vector<Phase> phases_;
  int operations_ = 0;
};

}  // namespace tavlo::variation
