// ----------------------------------------------------------------------------
// ChainCheck.cpp
// OpenSTA against the nominal ngspice FO4 chain
// ----------------------------------------------------------------------------
#include "check/ChainCheck.h"

#include <cmath>
#include <sstream>

#include "common/CsvTable.h"
#include "common/Error.h"
#include "variation/ChainDeck.h"

namespace tavlo::check {

namespace {

double relativeError(double sta, double spice, const std::string& what) {
  if (!std::isfinite(sta) || !std::isfinite(spice) || !(sta > 0) || !(spice > 0))
    throw Error(what + " is not a positive number");
  return std::fabs(sta / spice - 1);
}

std::string stageNet(int stage) { return stage == variation::ChainDeck::kStages ? "out" : "n" + std::to_string(stage); }

std::string floatingNet(int stage, int load) { return "float" + std::to_string(stage) + "_" + std::to_string(load); }

int loadsOf(int stage) {
  return stage == variation::ChainDeck::kStages ? variation::ChainDeck::kExtraLoads + 1
                                                 : variation::ChainDeck::kExtraLoads;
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

StructuralDesign ChainCheck::design(const std::string& inverter) {
  constexpr int stages = variation::ChainDeck::kStages;
  std::ostringstream text;

  // Header and nets
  text << "module fo4_chain (in, out);\n  input in;\n  output out;\n";
  for (int stage = 1; stage < stages; ++stage)
    text << "  wire " << stageNet(stage) << ";\n";
  for (int stage = 1; stage <= stages; ++stage)
    for (int load = 1; load <= loadsOf(stage); ++load)
      text << "  wire " << floatingNet(stage, load) << ";\n";

  // Stages and their loads
  for (int stage = 1; stage <= stages; ++stage) {
    std::string input = stage == 1 ? "in" : stageNet(stage - 1);
    text << "  " << inverter << " stage" << stage << " (.A(" << input << "), .Y(" << stageNet(stage) << "));\n";
    for (int load = 1; load <= loadsOf(stage); ++load)
      text << "  " << inverter << " extra" << stage << "_" << load << " (.A(" << stageNet(stage) << "), .Y("
           << floatingNet(stage, load) << "));\n";
  }
  text << "endmodule\n";
  return StructuralDesign::parse(text.str(), "the chain check's design");
}

std::vector<ChainRow> ChainCheck::readTable(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path,
                                      {"corner", "supply_v", "temperature_c", "rise_delay_s", "fall_delay_s",
                                       "delay_s", "rise_transition_s", "fall_transition_s", "window_extensions"},
                                      "chain rows");
  std::vector<ChainRow> rows;
  for (size_t index = 0; index < table.rows().size(); ++index) {
    ChainRow row;
    row.corner = table.text(index, "corner");
    row.voltage = table.number(index, "supply_v");
    row.temperature = table.number(index, "temperature_c");
    row.riseDelay = table.number(index, "rise_delay_s");
    row.fallDelay = table.number(index, "fall_delay_s");
    table.number(index, "delay_s");
    row.riseTransition = table.number(index, "rise_transition_s");
    row.fallTransition = table.number(index, "fall_transition_s");
    table.count(index, "window_extensions");
    std::string line = path.string() + ": line " + std::to_string(index + 2);
    if (row.corner.empty())
      throw Error(line + " names no corner");
    if (!(row.voltage > 0) || !(row.riseDelay > 0) || !(row.fallDelay > 0) || !(row.riseTransition > 0) ||
        !(row.fallTransition > 0))
      throw Error(line + " has a supply, delay or transition that is not positive");
    for (const auto& earlier : rows)
      if (earlier.corner == row.corner)
        throw Error(line + " gives " + row.corner + " a second time");
    rows.push_back(row);
  }
  return rows;
}

const ChainRow& ChainCheck::findRow(const std::vector<ChainRow>& rows, const std::string& corner) {
  for (const auto& row : rows)
    if (row.corner == corner)
      return row;
  throw Error("the chain table has no row for " + corner);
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

double ChainCheck::inputSlew(const ChainRow& row) { return 0.5 * (row.riseTransition + row.fallTransition); }

std::vector<ChainComparison> ChainCheck::compare(const std::string& library, const ChainRow& row,
                                                 const StaPathReport& sta, double slewDerate) {
  if (!(slewDerate > 0))
    throw Error(library + " " + row.corner + ": the slew derate is not positive");
  std::vector<ChainComparison> comparisons;
  for (bool inputRises : {true, false}) {
    const auto& path = inputRises ? sta.rise : sta.fall;
    std::string edge = inputRises ? "rise" : "fall";
    if (path.stages != variation::ChainDeck::kStages)
      throw Error(library + " " + row.corner + ": OpenSTA timed " + std::to_string(path.stages) + " stages for a " +
                  edge + " input, not " + std::to_string(variation::ChainDeck::kStages));
    if (path.outputRises != inputRises)
      throw Error(library + " " + row.corner + ": OpenSTA's path for a " + edge +
                  " input ends on the other edge, which an even chain of inverters cannot do");
    ChainComparison comparison;
    comparison.library = library;
    comparison.corner = row.corner;
    comparison.edge = edge;
    comparison.inputSlew = inputSlew(row);
    comparison.staDelay = path.delay;
    comparison.spiceDelay = inputRises ? row.riseDelay : row.fallDelay;
    comparison.staSlew = path.slew * slewDerate;
    comparison.spiceSlew = inputRises ? row.riseTransition : row.fallTransition;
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
