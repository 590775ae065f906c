// ----------------------------------------------------------------------------
// CycleCheckRun.cpp
// tavlo check cycle on one run's cycle tables
// ----------------------------------------------------------------------------
#include "tavlo/CycleCheckRun.h"

#include <cstdio>
#include <iostream>
#include <string>

#include "check/CycleCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

std::string percent(double ratio) {
  char text[32];
  std::snprintf(text, sizeof text, "%+.4f %%", 100 * ratio);
  return text;
}

std::string boundText() {
  char text[32];
  std::snprintf(text, sizeof text, "%g %%", 100 * check::CycleCheck::kBound);
  return text;
}

std::string nanoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6f ns", 1e9 * seconds);
  return text;
}

}  // namespace

int runCycleCheck(const fs::path& root, const RunConfig& config) {
  const fs::path runFolder = root / "build" / config.name;
  const fs::path csvFile = runFolder / "checks" / "cycle.csv";
  try {
    fs::remove(csvFile);
    if (!config.monteCarlo)
      throw Error(config.name + ": no [montecarlo], so there are no cycle times to check");
    const auto& request = *config.monteCarlo;
    if (request.libraries.empty())
      throw Error(config.name + ": [montecarlo] lists no library");
    check::CyclePlan plan;
    plan.corners = request.cornerNames();
    plan.samples = request.samples;
    plan.seed = request.seed;

    // One table per library; an unread table fails the check and the others are still compared
    CheckCsv csv({"library", "corner", "samples", "written_cycle_s", "recomputed_cycle_s", "error_pct",
                         "verdict"});
    int failed = 0;
    int unread = 0;
    for (const auto& label : request.libraries) {
      std::vector<check::CycleComparison> comparisons;
      try {
        auto corners = check::CycleCheck::readCycles(runFolder / "tables" / ("cycle_" + label + ".csv"), plan);
        comparisons = check::CycleCheck::compare(label, corners);
      } catch (const std::exception& error) {
        ++unread;
        std::cout << "FAIL " << label << ": " << error.what() << "\n";
        continue;
      }

      int libraryFailed = 0;
      for (const auto& comparison : comparisons) {
        csv.addRow({comparison.library, comparison.corner, std::to_string(comparison.samples),
                    CheckCsv::number(comparison.written), CheckCsv::number(comparison.recomputed),
                    CheckCsv::number(100 * comparison.error), comparison.passed ? "pass" : "fail"});
        if (!comparison.passed)
          ++libraryFailed;
      }
      failed += libraryFailed;
      const auto& worst = comparisons[check::CycleCheck::findWorst(comparisons)];
      std::cout << (libraryFailed ? "FAIL " : "PASS ") << label << ": " << comparisons.size() << " corners of "
                << plan.samples << " samples, worst " << percent(worst.error) << " at " << worst.corner << ", "
                << nanoseconds(worst.written) << " written against " << nanoseconds(worst.recomputed)
                << " recomputed\n";
    }
    csv.write(csvFile);

    // Summary, last
    if (failed || unread) {
      std::cout << "cycle check FAIL: " << failed << " cycle times lie more than " << boundText()
                << " from mean plus three sigma, and " << unread << " of " << request.libraries.size()
                << " cycle tables could not be read" << std::endl;
      return 1;
    }
    std::cout << "cycle check PASS" << std::endl;
    return 0;
  } catch (const std::exception& error) {
    std::cout << "cycle check FAIL: " << error.what() << std::endl;
    return 1;
  }
}

}  // namespace tavlo
