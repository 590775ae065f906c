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

  // Lowest side vector at which the first input changes the output, the second input most significant
  const std::string& first = inputs.front();
  size_t sides = inputs.size() - 1;
  std::map<std::string, bool> side;
  bool sensitising = false;
  for (size_t code = 0; code < (size_t(1) << sides) && !sensitising; ++code) {
    for (size_t bit = 0; bit < sides; ++bit)
      side[inputs[bit + 1]] = (code >> (sides - 1 - bit)) & 1;
    auto low = side;
    auto high = side;
    low[first] = false;
    high[first] = true;
    sensitising = function.evaluate(low) != function.evaluate(high);
  }
  if (!sensitising)
    throw Error("function " + function.text() + ": input " + first +
                " never changes the output, so the bench has no operation to count");

  // Side inputs set, then the first input toggled and back
  auto add = [&](bool firstLevel, bool energy, const std::string& label) {
    Phase phase;
    phase.levels = side;
    phase.levels[first] = firstLevel;
    phase.name = vectorName(inputs, phase.levels) + ", " + label;
    phase.outputHigh = function.evaluate(phase.levels);
    phase.energy = energy;
    sequence.phases_.push_back(phase);
  };
  bool rest = sequence.phases_.back().levels.at(first);
  auto start = side;
  start[first] = rest;
  if (sequence.phases_.back().levels != start)
    add(rest, false, "setup");
  add(!rest, true, "energy");
  add(rest, true, "energy");
  sequence.operations_ = 1;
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
    phase.energy = phase.scored;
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
  sequence.operations_ = 4;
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
