// ----------------------------------------------------------------------------
// LevelsCheckRun.cpp
// tavlo check levels on one run's failure benches
// ----------------------------------------------------------------------------
#include "tavlo/LevelsCheckRun.h"

#include <cmath>
#include <cstdio>
#include <iostream>

#include "check/LevelsCheck.h"
#include "common/CheckCsv.h"
#include "common/Error.h"
#include "flow/MarginStage.h"
#include "margins/MarginTable.h"

namespace tavlo {

namespace {

std::string millivolts(double volts) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f mV", 1000 * volts);
  return text;
}

}  // namespace

int runLevelsCheck(const std::filesystem::path& root, const RunConfig& config) {
  try {
    auto margins = margins::MarginTable::read(marginTablePath(root, config));
    std::filesystem::path runFolder = root / "build" / config.name;
    CheckCsv csv({"library", "cell", "corner", "phase", "phase_name", "pin", "logic", "level_v", "expected_v",
                         "error_v", "bound_v", "verdict"});
    int libraries = 0;
    int failed = 0;
    for (const auto& request : config.libraries) {
      if (request.failureCells.empty())
        continue;
      ++libraries;
      auto levels = check::LevelsCheck::readLevels(runFolder / "failures" / ("levels_" + request.label + ".csv"));
      auto comparisons = check::LevelsCheck::compare(levels, margins);
      int libraryFailed = 0;
      for (const auto& comparison : comparisons) {
        const auto& pin = comparison.pin;
        csv.addRow({pin.library, pin.cell, pin.corner, std::to_string(pin.phase), pin.phaseName, pin.pin,
                    pin.logic ? "1" : "0", CheckCsv::number(pin.level),
                    CheckCsv::number(comparison.expected), CheckCsv::number(comparison.error),
                    CheckCsv::number(check::LevelsCheck::kBound), comparison.passed ? "pass" : "fail"});
        if (!comparison.passed)
          ++libraryFailed;
      }
      const auto& worst = comparisons[check::LevelsCheck::findWorst(comparisons)];
      failed += libraryFailed;
      std::cout << (libraryFailed ? "FAIL " : "PASS ") << request.label << ": " << comparisons.size()
                << " pin levels, worst " << millivolts(worst.error) << " at " << worst.pin.cell << " "
                << worst.pin.pin << " " << worst.pin.corner << " phase " << worst.pin.phase << " ("
                << worst.pin.phaseName << ")\n";
    }
    if (libraries == 0)
      throw Error(config.name + ": no library lists failure_cells, so there are no levels to check");
    csv.write(runFolder / "checks" / "levels.csv");
    if (failed) {
      std::cout << "levels check FAIL: " << failed << " pin levels lie more than " << millivolts(check::LevelsCheck::kBound)
                << " from VOH or VOL\n";
      return 1;
    }
    std::cout << "levels check PASS\n";
    return 0;
  } catch (const std::exception& error) {
    std::cout << "levels check FAIL: " << error.what() << "\n";
    return 1;
  }
}

}  // namespace tavlo
