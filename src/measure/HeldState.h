// ----------------------------------------------------------------------------
// HeldState.h
// States of the other inputs that hold the output
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/LogicFunction.h"

namespace tavlo::measure {

// Levels of every input but one, for which toggling that input leaves the output where it is
struct HeldState {
  std::map<std::string, bool> levels;  // one level per side pin
  bool outputHigh = false;
};

// Side states of one input in which it does not move the output, first side pin as the most significant bit.
// Throws when the pin is not an input, an input is repeated, a function variable is not an input, or there
// are more than twelve inputs.
std::vector<HeldState> findHeldStates(const LogicFunction& function, const std::vector<std::string>& inputs,
                                      const std::string& pin);

}  // namespace tavlo::measure
