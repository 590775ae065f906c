// ----------------------------------------------------------------------------
// ChainCheck.cpp
// OpenSTA against the loaded ngspice FO4 chain
// ----------------------------------------------------------------------------
#include "check/ChainCheck.h"

#include <cmath>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/LoadedChain.h"

namespace tavlo::check {

namespace {

double relativeError(double sta, double spice, const std::string& what) {
  if (!std::isfinite(sta) || !std::isfinite(spice) || !(sta > 0) || !(spice > 0))
    throw Error(what + " is not a positive number");
  return std::fabs(sta / spice - 1);
}

bool isFraction(double value, double expected) { return std::fabs(value - expected) <= 1e-9; }

}  // namespace

double ChainComparison::delayError() const {
  return relativeError(staDelay, spiceDelay, library + " " + corner + " " + edge + ": a chain delay");
}

double ChainComparison::slewError() const {
  return relativeError(staSlew, spiceSlew, library + " " + corner + " " + edge + ": a chain end slew");
}

bool ChainComparison::passed() const {
  return delayError() <= ChainCheck::kBound && slewError() <= ChainCheck::kBound;
}

StructuralDesign ChainCheck::design(const std::string& inverter, int stages) {
  if (stages < 1)
    throw Error("the chain check's design needs one stage or more");
  using deck::LoadedChain;
  auto tag = [](int stage, int side) { return std::to_string(stage) + "_" + std::to_string(side); };
  std::vector<std::string> wires;
  std::ostringstream instances;
  auto add = [&](const std::string& name, const std::string& input, const std::string& output) {
    instances << "  " << inverter << " " << name << " (.A(" << input << "), .Y(" << output << "));\n";
  };

  // Stages, then the last stage's next
  for (int stage = 1; stage <= stages + 1; ++stage) {
    if (stage != stages)
      wires.push_back(LoadedChain::node(stage));
    add("xc" + std::to_string(stage), LoadedChain::node(stage - 1), LoadedChain::node(stage));
  }

  // Side loads of every stage, and the loads of each, with open outputs
  for (int stage = 1; stage <= stages; ++stage)
    for (int side = 1; side <= LoadedChain::kSideLoads; ++side) {
      std::string sideNet = "m" + tag(stage, side);
      wires.push_back(sideNet);
      add("xs" + tag(stage, side), LoadedChain::node(stage), sideNet);
      for (int load = 1; load <= LoadedChain::kSideFanout; ++load) {
        std::string open = "o" + tag(stage, side) + "_" + std::to_string(load);
        wires.push_back(open);
        add("xl" + tag(stage, side) + "_" + std::to_string(load), sideNet, open);
      }
    }
  for (int load = 1; load <= LoadedChain::kSideFanout; ++load) {
    std::string open = "o" + tag(stages + 1, load);
    wires.push_back(open);
    add("xl" + tag(stages + 1, load), LoadedChain::node(stages + 1), open);
  }

  // Header, nets and instances
  std::string input = LoadedChain::node(0);
  std::string output = LoadedChain::node(stages);
  std::ostringstream text;
  text << "module loaded_chain (" << input << ", " << output << ");\n  input " << input << ";\n  output " << output
       << ";\n";
  for (const auto& wire : wires)
    text << "  wire " << wire << ";\n";
  text << instances.str() << "endmodule\n";
  return StructuralDesign::parse(text.str(), "the chain check's design");
}

void ChainCheck::requireThresholds(const deck::Thresholds& thresholds, const std::string& source) {
  bool delays = isFraction(thresholds.inputRise, 0.5) && isFraction(thresholds.inputFall, 0.5) &&
                isFraction(thresholds.outputRise, 0.5) && isFraction(thresholds.outputFall, 0.5);
  bool slews = isFraction(thresholds.slewLowerRise, 0.2) && isFraction(thresholds.slewLowerFall, 0.2) &&
               isFraction(thresholds.slewUpperRise, 0.8) && isFraction(thresholds.slewUpperFall, 0.8);
  if (!delays || !slews || !(thresholds.slewDerate > 0))
    throw Error(source + ": delay thresholds are not 50%, slew thresholds not 20% and 80%, or the derate is not "
                "positive, so its times do not compare with the chain's");
}

double ChainCheck::endSlew(double transition, double slewDerate) {
  if (!(transition > 0) || !(slewDerate > 0) || !std::isfinite(transition))
    throw Error("the chain's end transition " + formatNumber(transition) + " s or the slew derate " +
                formatNumber(slewDerate) + " is not positive");
  return transition / slewDerate;
}

std::vector<ChainComparison> ChainCheck::compare(const std::string& library, const std::string& corner,
                                                 const ChainEdge& rise, const ChainEdge& fall, const StaPathReport& sta,
                                                 int stages) {
  std::vector<ChainComparison> comparisons;
  for (bool inputRises : {true, false}) {
    const auto& path = inputRises ? sta.rise : sta.fall;
    const auto& spice = inputRises ? rise : fall;
    std::string edge = inputRises ? "rise" : "fall";
    if (path.stages != stages)
      throw Error(library + " " + corner + ": OpenSTA timed " + std::to_string(path.stages) + " stages for a " + edge +
                  " input, not " + std::to_string(stages));
    if (path.outputRises != (inputRises == (stages % 2 == 0)))
      throw Error(library + " " + corner + ": OpenSTA's path for a " + edge + " input ends on the edge that " +
                  std::to_string(stages) + " inverters cannot give");
    ChainComparison comparison;
    comparison.library = library;
    comparison.corner = corner;
    comparison.edge = edge;
    comparison.inputSlew = spice.inputSlew;
    comparison.staDelay = path.delay;
    comparison.spiceDelay = spice.delay;
    comparison.staSlew = path.slew;
    comparison.spiceSlew = spice.endSlew;
    comparisons.push_back(comparison);
  }
  return comparisons;
}

ChainVerdict ChainCheck::judge(const std::vector<ChainComparison>& comparisons) {
  ChainVerdict verdict;
  for (size_t index = 0; index < comparisons.size(); ++index) {
    double delayError = comparisons[index].delayError();
    double slewError = comparisons[index].slewError();
    if (!verdict.worstDelay || delayError > verdict.worstDelayError) {
      verdict.worstDelay = index;
      verdict.worstDelayError = delayError;
    }
    if (!verdict.worstSlew || slewError > verdict.worstSlewError) {
      verdict.worstSlew = index;
      verdict.worstSlewError = slewError;
    }
  }
  verdict.passed = !comparisons.empty() && verdict.worstDelayError <= kBound && verdict.worstSlewError <= kBound;
  return verdict;
}

}  // namespace tavlo::check
