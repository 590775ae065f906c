// ----------------------------------------------------------------------------
// ReplayCheck.h
// Replayed samples against the looped failure pass
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

namespace tavlo::check {

// One sample's verdict on one check of one cell at one corner
struct ReplayVerdict {
  int seed = 0;
  bool passed = false;
};

// One scored phase: the expected output, its level and, in the looped file, the judged margin and verdict
struct ReplayPhase {
  std::string check;
  double supply = 0;       // V
  double temperature = 0;  // C
  int seed = 0;
  bool outputHigh = false;
  double level = 0;   // V
  double margin = 0;  // V
  bool passed = false;
};

using VerdictKey = std::tuple<std::string, std::string, std::string, int>;  // cell, check, corner, sample
using PhaseKey = std::tuple<std::string, std::string, int, int>;            // cell, corner, sample, phase

// One miss of the check, in words
struct ReplayMiss {
  std::string what;
};

struct ReplayComparison {
  int verdicts = 0;       // replayed verdicts compared
  int phases = 0;         // replayed phases recounted
  int samples = 0;        // distinct replayed samples
  int differing = 0;      // verdicts that differ
  double worstMargin = 0;  // V, largest |looped margin - recounted margin|
  std::vector<ReplayMiss> misses;
  bool passed() const { return misses.empty(); }
};

// The replay's verdicts must equal the looped run's, sample by sample. Every replayed phase's margin is
// recounted here from the replay's raw level and the margins table (level - VOH for a high, VOL - level for
// a low) and must lie within 1 mV of the margin that the looped run judged; each looped phase verdict must
// equal its recounted margin's sign (a high passes at zero, a low does not), and each looped check verdict
// must pass exactly when all its recounted phases do. A missing, garbled or repeated row throws.
class ReplayCheck {
public:
  static constexpr double kMarginBound = 1e-3;  // V

  static std::map<VerdictKey, ReplayVerdict> readVerdicts(const std::filesystem::path& path);
  static std::map<PhaseKey, ReplayPhase> readPhases(const std::filesystem::path& path);

  // VOL and VOH of tables/margins.csv by supply and temperature, matched to 0.1 mV and 0.01 C
  static std::pair<double, double> findLevels(const std::filesystem::path& margins, double supply,
                                              double temperature);

  static ReplayComparison compare(const std::map<VerdictKey, ReplayVerdict>& looped,
                                  const std::map<VerdictKey, ReplayVerdict>& replayed,
                                  const std::map<PhaseKey, ReplayPhase>& loopedPhases,
                                  const std::map<PhaseKey, ReplayPhase>& replayedPhases,
                                  const std::filesystem::path& margins);
};

}  // namespace tavlo::check
