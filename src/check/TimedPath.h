// ----------------------------------------------------------------------------
// TimedPath.h
// Stages of a one-input one-output gate path
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "check/StructuralDesign.h"

namespace tavlo::check {

// Pins of one cell as its Liberty file gives them
struct CellPins {
  std::vector<std::string> inputs;
  std::string output;
  std::map<std::string, bool> inverting;  // input: its arc to the output is negative_unate
};

struct PathStage {
  std::string instance;
  std::string cell;
  std::string pin;        // the input on the path
  std::string inputNet;
  std::string outputNet;
  int extraLoads = 0;     // input pins on the output net besides the next stage's
};

// The design must have one input and one output port. Tracing back from the output, each stage has one
// input on a net and every other input tied to a constant. Every instance off the path is an extra load:
// an input on a path net, its other inputs tied, and an output that nothing reads. Anything else throws.
class TimedPath {
public:
  TimedPath(const StructuralDesign& design, const std::map<std::string, CellPins>& cells);

  const std::string& input() const { return input_; }
  const std::string& output() const { return output_; }
  const std::vector<PathStage>& stages() const { return stages_; }  // input to output

  // Output edge for an input edge, from the sense of every stage's arc
  bool outputRises(bool inputRises) const;

private:
  std::string input_;
  std::string output_;
  std::vector<PathStage> stages_;
  std::vector<bool> inverting_;
};

}  // namespace tavlo::check
