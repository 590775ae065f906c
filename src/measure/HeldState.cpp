// ----------------------------------------------------------------------------
// HeldState.cpp
// States of the other inputs that hold the output
// ----------------------------------------------------------------------------
#include "measure/HeldState.h"

#include <algorithm>
#include <set>

#include "common/Error.h"

namespace tavlo::measure {

namespace {

constexpr size_t kMostInputs = 12;

}  // namespace

std::vector<HeldState> findHeldStates(const LogicFunction& function, const std::vector<std::string>& inputs,
                                      const std::string& pin) {
  auto fail = [&](const std::string& reason) {
    throw Error("held states of " + pin + " in '" + function.text() + "': " + reason);
  };

  // Inputs against the function
  if (inputs.size() > kMostInputs)
    fail("more than " + std::to_string(kMostInputs) + " inputs");
  std::set<std::string> inputSet(inputs.begin(), inputs.end());
  if (inputSet.size() != inputs.size())
    fail("an input is listed twice");
  if (!inputSet.count(pin))
    fail(pin + " is not an input");
  for (const auto& variable : function.variables())
    if (!inputSet.count(variable))
      fail("pin " + variable + " is not an input");
  std::vector<std::string> sidePins;
  for (const auto& input : inputs)
    if (input != pin)
      sidePins.push_back(input);

  // Every side state, first side pin as the most significant bit
  std::vector<HeldState> states;
  size_t count = size_t{1} << sidePins.size();
  for (size_t code = 0; code < count; ++code) {
    std::map<std::string, bool> levels;
    for (size_t side = 0; side < sidePins.size(); ++side)
      levels[sidePins[side]] = (code >> (sidePins.size() - 1 - side)) & 1U;
    auto withPin = levels;
    withPin[pin] = false;
    bool low = function.evaluate(withPin);
    withPin[pin] = true;
    if (low != function.evaluate(withPin))
      continue;
    states.push_back({levels, low});
  }
  return states;
}

}  // namespace tavlo::measure
