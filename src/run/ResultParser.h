// ----------------------------------------------------------------------------
// ResultParser.h
// Strict parser of ngspice deck output
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace tavlo::run {

// One echoed result line: "@ deck=NAME point=17 vdd=0.4 ... delay=3.55E-07"
struct PointResult {
  int point = -1;
  bool failed = false;
  std::string reason;
  std::map<std::string, std::string> fields;

  // Throws if the point failed, the key is absent or its text is not one whole finite number
  double value(const std::string& key) const;
};

struct DeckResult {
  bool failed = false;
  std::vector<std::string> errors;
  std::vector<std::string> warnings;
  std::map<int, PointResult> points;
};

// Output is ngspice's stdout and stderr merged. Points 0..expectedPoints-1 that never echo are failed
// points with the reason "missing". When the deck fails, every point is failed too. A warning of a
// redefinition or of something ignored fails the deck; any other warning is kept and fails nothing.
DeckResult parseDeckOutput(const std::string& output, int expectedPoints);

}  // namespace tavlo::run
