// ----------------------------------------------------------------------------
// TimedPath.cpp
// Stages of a one-input one-output gate path
// ----------------------------------------------------------------------------
#include "check/TimedPath.h"

#include <algorithm>
#include <set>

#include "common/Error.h"

namespace tavlo::check {

namespace {

struct Reader {
  size_t instance;
  std::string pin;
};

}  // namespace

TimedPath::TimedPath(const StructuralDesign& design, const std::map<std::string, CellPins>& cells) {
  auto fail = [&](const std::string& message) { throw Error("design " + design.name() + ": " + message); };
  if (design.inputs().size() != 1 || design.outputs().size() != 1)
    fail("a timed path has one input port and one output port");
  input_ = design.inputs()[0];
  output_ = design.outputs()[0];
  const auto& instances = design.instances();

  // Every pin of every instance, and one driver per net
  std::map<std::string, size_t> drivers;
  std::map<std::string, std::vector<Reader>> readers;
  for (size_t index = 0; index < instances.size(); ++index) {
    const auto& instance = instances[index];
    auto found = cells.find(instance.cell);
    if (found == cells.end())
      fail("no pins are known for cell " + instance.cell + " of instance " + instance.name);
    const CellPins& pins = found->second;
    std::set<std::string> expected(pins.inputs.begin(), pins.inputs.end());
    expected.insert(pins.output);
    std::set<std::string> connected;
    for (const auto& connection : instance.connections) {
      if (!expected.count(connection.pin))
        fail("instance " + instance.name + " connects " + connection.pin + ", which " + instance.cell + " lacks");
      connected.insert(connection.pin);
      if (connection.pin == pins.output) {
        if (connection.tie)
          fail("instance " + instance.name + " ties its output " + connection.pin);
        if (connection.net == input_ || !drivers.emplace(connection.net, index).second)
          fail("net " + connection.net + " has more than one driver");
      } else if (!connection.tie) {
        readers[connection.net].push_back({index, connection.pin});
      }
    }
    if (connected != expected)
      fail("instance " + instance.name + " leaves a pin of " + instance.cell + " unconnected");
  }
  for (const auto& wire : design.wires())
    if (!drivers.count(wire) && !readers.count(wire))
      fail("wire " + wire + " is not used");

  // Back from the output to the input
  std::set<size_t> onPath;
  std::string net = output_;
  while (net != input_) {
    auto driver = drivers.find(net);
    if (driver == drivers.end())
      fail("net " + net + " on the path has no driver");
    if (!onPath.insert(driver->second).second)
      fail("the path through " + instances[driver->second].name + " is a loop");
    const auto& instance = instances[driver->second];
    PathStage stage;
    stage.instance = instance.name;
    stage.cell = instance.cell;
    stage.outputNet = net;
    for (const auto& connection : instance.connections) {
      if (connection.tie || connection.pin == cells.at(instance.cell).output)
        continue;
      if (!stage.pin.empty())
        fail("stage " + instance.name + " has more than one input that is not tied");
      stage.pin = connection.pin;
      stage.inputNet = connection.net;
    }
    if (stage.pin.empty())
      fail("stage " + instance.name + " has every input tied");
    stages_.push_back(stage);
    net = stage.inputNet;
  }
  std::reverse(stages_.begin(), stages_.end());

  // Extra loads off the path
  std::set<std::string> pathNets{input_};
  for (const auto& stage : stages_)
    pathNets.insert(stage.outputNet);
  for (size_t index = 0; index < instances.size(); ++index) {
    if (onPath.count(index))
      continue;
    const auto& instance = instances[index];
    const CellPins& pins = cells.at(instance.cell);
    int netInputs = 0;
    for (const auto& connection : instance.connections) {
      if (connection.pin == pins.output) {
        if (readers.count(connection.net) || connection.net == output_)
          fail("extra load " + instance.name + " drives net " + connection.net + ", which is read");
      } else if (!connection.tie) {
        ++netInputs;
        if (!pathNets.count(connection.net))
          fail("extra load " + instance.name + " reads net " + connection.net + ", which is not on the path");
      }
    }
    if (netInputs != 1)
      fail("extra load " + instance.name + " needs one input on the path and every other input tied");
  }
  for (auto& stage : stages_)
    for (const auto& reader : readers[stage.outputNet])
      stage.extraLoads += onPath.count(reader.instance) ? 0 : 1;

  // Sense of each stage's arc
  for (const auto& stage : stages_) {
    const auto& inverting = cells.at(stage.cell).inverting;
    auto found = inverting.find(stage.pin);
    if (found == inverting.end())
      fail(stage.cell + " has no unate arc from " + stage.pin + " to its output");
    inverting_.push_back(found->second);
  }
}

bool TimedPath::outputRises(bool inputRises) const {
  bool rises = inputRises;
  for (bool inverts : inverting_)
    rises = inverts ? !rises : rises;
  return rises;
}

}  // namespace tavlo::check
