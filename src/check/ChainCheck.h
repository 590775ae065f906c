// ----------------------------------------------------------------------------
// ChainCheck.h
// OpenSTA against the nominal ngspice FO4 chain
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "check/StaPathReport.h"
#include "check/StructuralDesign.h"
#include "deck/StimulusPoint.h"

namespace tavlo::check {

// One supply of tables/chain_LIBRARY.csv, as the failure stage's ngspice chain measured it
struct ChainRow {
  std::string corner;
  double voltage = 0;         // V
  double temperature = 0;     // C
  double riseDelay = 0;       // s, input rise at 50% to last-stage rise at 50%
  double fallDelay = 0;       // s
  double riseTransition = 0;  // s, 20% to 80% at the last stage
  double fallTransition = 0;  // s
};

// One library, corner and input edge; the chain's output edge is the input's own
struct ChainComparison {
  std::string library;
  std::string corner;
  std::string edge;         // input edge, rise or fall
  double inputSlew = 0;     // s, 20% to 80%, the STA input transition
  double staDelay = 0;      // s
  double spiceDelay = 0;    // s
  double staSlew = 0;       // s, 20% to 80% at the path's end
  double spiceSlew = 0;     // s

  // |STA / ngspice - 1|; each throws unless both values are positive and finite
  double delayError() const;
  double slewError() const;
  bool passed() const;  // both errors within the bound
};

struct ChainVerdict {
  bool passed = false;
  std::optional<size_t> worstDelay;  // indices of the worst comparisons; empty when there is none
  std::optional<size_t> worstSlew;
  double worstDelayError = 0;
  double worstSlewError = 0;
};

// The chain check's design, table, comparison and verdict. The design is variation::ChainDeck's chain in
// gate-level Verilog, so OpenSTA times the same stages, loads and edges that ngspice simulated.
class ChainCheck {
public:
  static constexpr double kBound = 0.10;  // the specification's bound for this check, on delay and slew alike

  // ChainDeck::kStages inverters from port in to port out, each output driving the next stage and
  // ChainDeck::kExtraLoads more inverters whose outputs go nowhere; the last stage drives one load more
  static StructuralDesign design(const std::string& inverter);

  // Strict read of tables/chain_LIBRARY.csv; a missing, empty or garbled file, a non-positive delay or
  // transition, or a corner given twice throws
  static std::vector<ChainRow> readTable(const std::filesystem::path& path);

  // The row of a corner, which must exist
  static const ChainRow& findRow(const std::vector<ChainRow>& rows, const std::string& corner);

  // The chain measures delays at 50% of the supply and transitions from 20% to 80%; a Liberty file with
  // other thresholds cannot be compared with it, and this throws naming the source
  static void requireThresholds(const deck::Thresholds& thresholds, const std::string& source);

  // STA input transition: the mean of the last stage's rise and fall transitions
  static double inputSlew(const ChainRow& row);

  // The rising-input path against the rise columns and the falling one against the fall columns. STA
  // slews times the derate give the time between the slew thresholds. Throws unless each path has
  // ChainDeck::kStages stages and ends on its input's own edge.
  static std::vector<ChainComparison> compare(const std::string& library, const ChainRow& row,
                                              const StaPathReport& sta, double slewDerate);

  // Passes when there is at least one comparison and every delay and slew error is within the bound
  static ChainVerdict judge(const std::vector<ChainComparison>& comparisons);
};

}  // namespace tavlo::check
