// ----------------------------------------------------------------------------
// CycleCheck.h
// Written cycle times against the Monte Carlo samples
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tavlo::check {

// What the run's [montecarlo] asks of each library's cycle table
struct CyclePlan {
  std::vector<std::string> corners;  // tt_025C_0v40, one per supply
  int samples = 0;
  long long seed = 0;                // seed of sample 0
};

// One corner of a cycle table: the chain delays by sample and its cycle row as written
struct CycleCorner {
  std::string corner;
  std::vector<double> delays;  // s, indexed by sample
  int samples = 0;
  double mean = 0;   // s
  double sigma = 0;  // s
  double cycle = 0;  // s
};

struct CycleComparison {
  std::string library;
  std::string corner;
  int samples = 0;
  double written = 0;     // s
  double recomputed = 0;  // s
  double error = 0;       // written less recomputed, over recomputed
  bool passed = false;
};

// A written cycle time passes when it lies within 0.1 % (the specification's bound) of the mean plus
// three sample standard deviations recomputed here from the table's own sample rows.
class CycleCheck {
public:
  static constexpr double kBound = 1e-3;  // relative
  static constexpr double kSigmas = 3;

  // Strict read of tables/cycle_LIBRARY.csv against the plan, one entry per plan corner in the plan's order.
  // A missing, empty or garbled file, an unknown row kind or corner, a missing, extra or repeated sample,
  // a wrong seed or delay_s, or a corner without its one cycle row throws.
  static std::vector<CycleCorner> readCycles(const std::filesystem::path& path, const CyclePlan& plan);
  static std::vector<CycleCorner> parseCycles(const std::string& text, const std::string& where,
                                              const CyclePlan& plan);

  // Mean plus three sample standard deviations (divisor N - 1), by Welford's running sums; throws for
  // fewer than two delays or one that is not a positive finite number
  static double recompute(const std::vector<double>& delays);

  static std::vector<CycleComparison> compare(const std::string& library, const std::vector<CycleCorner>& corners);

  // Index of the comparison with the largest error magnitude; throws on an empty list
  static size_t findWorst(const std::vector<CycleComparison>& comparisons);
};

}  // namespace tavlo::check
