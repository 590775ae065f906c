// ----------------------------------------------------------------------------
// PhaseSequence.cpp
// Input phases of a failure bench and what each scores
// ----------------------------------------------------------------------------
#include "variation/PhaseSequence.h"

#include <algorithm>

#include "common/Error.h"
#include "measure/LogicFunction.h"

namespace tavlo::variation {

namespace {

constexpr const char* kOutputHigh = "output high";
constexpr const char* kOutputLow = "output low";

std::string vectorName(const std::vector<std::string>& inputs, const std::map<std::string, bool>& levels) {
  std::string name;
  for (const auto& pin : inputs)
    name += (name.empty() ? "" : " ") + pin + "=" + (levels.at(pin) ? "1" : "0");
  return name;
}

}  // namespace

PhaseSequence PhaseSequence::combinational(const std::vector<std::string>& inputs,
                                           const measure::LogicFunction& function) {
  if (inputs.empty() || inputs.size() > 8)
    throw Error("a combinational bench needs one to eight inputs");
  for (const auto& variable : function.variables())
    if (std::find(inputs.begin(), inputs.end(), variable) == inputs.end())
      throw Error("function " + function.text() + " uses " + variable + ", which is not an input");

  PhaseSequence sequence;
  sequence.inputs_ = inputs;
  size_t vectors = size_t(1) << inputs.size();
  for (size_t step = 0; step <= vectors; ++step) {
    // Gray code, the first input as the most significant bit
    size_t code = step % vectors;
    code ^= code >> 1;
    Phase phase;
    for (size_t bit = 0; bit < inputs.size(); ++bit)
      phase.levels[inputs[bit]] = (code >> (inputs.size() - 1 - bit)) & 1;
    phase.name = vectorName(inputs, phase.levels);
    phase.outputHigh = function.evaluate(phase.levels);
    phase.scored = step > 0;
    if (phase.scored)
      phase.check = phase.outputHigh ? kOutputHigh : kOutputLow;
    sequence.phases_.push_back(phase);
  }
  return sequence;
}

PhaseSequence PhaseSequence::latch(const std::string& data, const std::string& enable, bool enableActiveHigh) {
  if (data.empty() || enable.empty() || data == enable)
    throw Error("a latch bench needs distinct data and enable pins");
  bool open = enableActiveHigh;
  bool closed = !enableActiveHigh;

  PhaseSequence sequence;
  sequence.inputs_ = {data, enable};
  auto add = [&](std::string name, bool enableLevel, bool dataLevel, int halfData, std::string check,
                 bool outputHigh) {
    Phase phase;
    phase.name = std::move(name);
    phase.levels = {{enable, enableLevel}, {data, dataLevel}};
    if (halfData >= 0)
      phase.halfLevels = {{data, halfData == 1}};
    phase.scored = !check.empty();
    phase.check = std::move(check);
    phase.outputHigh = outputHigh;
    sequence.phases_.push_back(phase);
  };

  // Unscored start: store 0, close, set D=1
  add("write 0", open, false, -1, "", false);
  add("disable, D=1", closed, false, 1, "", false);

  // Scored writes and holds
  add("write high", open, true, -1, "write high", true);
  add("hold high", closed, true, 0, "hold high", true);
  add("write low", open, false, -1, "write low", false);
  add("hold low", closed, false, 1, "hold low", false);
  return sequence;
}

std::vector<std::string> PhaseSequence::checks() const {
  std::vector<std::string> names;
  for (const auto& phase : phases_)
    if (phase.scored && std::find(names.begin(), names.end(), phase.check) == names.end())
      names.push_back(phase.check);
  return names;
}

}  // namespace tavlo::variation
