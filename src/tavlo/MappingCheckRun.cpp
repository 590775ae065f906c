// ----------------------------------------------------------------------------
// MappingCheckRun.cpp
// tavlo check mapping on one run's written libraries
// ----------------------------------------------------------------------------
#include "tavlo/MappingCheckRun.h"

#include <iostream>

#include "check/MappingCheck.h"
#include "common/CheckCsv.h"
#include "common/TextFile.h"
#include "flow/WrittenLibraries.h"

namespace tavlo {

namespace fs = std::filesystem;

namespace {

// A path under root as written from root, any other as it is
std::string shownPath(const fs::path& path, const fs::path& root) {
  const fs::path relative = path.lexically_normal().lexically_relative(root.lexically_normal());
  if (relative.empty() || *relative.begin() == "..")
    return path.string();
  return relative.string();
}

std::string joined(const std::vector<std::string>& items, const std::string& separator) {
  std::string text;
  for (const auto& item : items)
    text += (text.empty() ? "" : separator) + item;
  return text;
}

// One line per Liberty file: verdict, cells and area, or every reason it failed
std::string outcomeLine(const check::WrittenLibrary& library, const std::string& corner,
                        const check::MappingOutcome& outcome) {
  std::string line = (outcome.passed() ? "PASS " : "FAIL ") + library.label + " " + corner + ": ";
  if (!outcome.passed())
    return line + joined(outcome.failures, "; ");
  std::vector<std::string> counts;
  for (const auto& cellType : outcome.stat->cellTypes)
    counts.push_back(std::to_string(cellType.count) + " " + cellType.type);
  return line + std::to_string(outcome.stat->cellCount) + " cells mapped (" + joined(counts, ", ") + "), area " +
         formatNumber(*outcome.stat->chipArea);
}

}  // namespace

int runMappingCheck(const fs::path& root, const RunConfig& config) {
  const auto libraries = writtenLibraries(root, config);
  const check::MappingCheck mappingCheck({root / "synth" / "mapping.ys", root / "designs" / "mapping_sample.v",
                                          "mapping_sample"});
  const fs::path checkFolder = root / "build" / config.name / "checks";
  const fs::path logFolder = checkFolder / "mapping";
  fs::remove_all(logFolder);

  // For each Liberty file, one count row per cell of the Liberty and per unmapped cell type, and a total
  // row with the chip area
  CheckCsv csv({"library", "corner", "liberty", "cell", "count", "area", "unmapped", "warnings", "verdict",
                      "reason"});
  int checked = 0;
  int passed = 0;
  for (const auto& library : libraries) {
    for (const auto& corner : library.corners) {
      const auto outcome = mappingCheck.check(corner.liberty, logFolder / library.label, corner.name);
      std::cout << outcomeLine(library, corner.name, outcome) << std::endl;
      ++checked;
      passed += outcome.passed() ? 1 : 0;

      // Rows of the table
      const std::string liberty = shownPath(corner.liberty, root);
      const std::string unmapped = joined(outcome.unmappedCells, " ");
      const std::string warnings = outcome.log.empty() ? "" : std::to_string(outcome.warnings.size());
      const std::string verdict = outcome.passed() ? "PASS" : "FAIL";
      const std::string reason = joined(outcome.failures, "; ");
      std::vector<std::string> rowCells;
      if (outcome.stat && outcome.libertyCells) {
        for (const auto& cell : *outcome.libertyCells)
          rowCells.push_back(cell.name);
        rowCells.insert(rowCells.end(), outcome.unmappedCells.begin(), outcome.unmappedCells.end());
      } else if (outcome.stat) {
        for (const auto& cellType : outcome.stat->cellTypes)
          rowCells.push_back(cellType.type);
      }
      for (const auto& cell : rowCells)
        csv.addRow({library.label, corner.name, liberty, cell, std::to_string(outcome.count(cell)), "", unmapped,
                    warnings, verdict, reason});
      const std::string total = outcome.stat ? std::to_string(outcome.stat->cellCount) : "";
      const std::string area =
          outcome.stat && outcome.stat->chipArea ? CheckCsv::number(*outcome.stat->chipArea) : "";
      csv.addRow({library.label, corner.name, liberty, "total", total, area, unmapped, warnings, verdict, reason});
    }
  }
  csv.write(checkFolder / "mapping.csv");

  // Summary, last
  const bool allPassed = checked > 0 && passed == checked;
  std::cout << (allPassed ? "MAPPING PASS: " : "MAPPING FAIL: ") << passed << " of " << checked
            << " Liberty files mapped; table " << shownPath(checkFolder / "mapping.csv", root) << ", logs "
            << shownPath(logFolder, root) << std::endl;
  return allPassed ? 0 : 1;
}

}  // namespace tavlo
