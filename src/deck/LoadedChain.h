// ----------------------------------------------------------------------------
// LoadedChain.h
// Inverter chain whose side loads drive loads
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::deck {

// A chain of the library's inverter from node n0 to node nN. Each stage drives the next stage and
// kSideLoads more inverters, and each of those drives kSideFanout inverters whose outputs stay open, so that
// every receiver switches as it would inside a path. The last stage's next stage is one more inverter
// (output nN+1) loaded like a side load, so every stage sees the same load.
class LoadedChain {
public:
  static constexpr int kSideLoads = 3;
  static constexpr int kSideFanout = 4;

  // ports: the inverter subcircuit's ports in order, with one input A and one output Y
  LoadedChain(std::string inverter, std::vector<std::string> ports, int stages);

  int stages() const { return stages_; }
  static std::string node(int stage);  // n0 is the input, nK the output of stage K

  // One instance line per inverter: chain stages xcK, side loads xsK_J, their loads xlK_J_I, and the
  // last stage's next xcN+1 with its loads xlN+1_I
  std::string instances() const;
  int inverterCount() const;

private:
  std::string line(const std::string& name, const std::string& input, const std::string& output) const;

  std::string inverter_;
  std::vector<std::string> ports_;
  int stages_;
};

}  // namespace tavlo::deck
