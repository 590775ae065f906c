// ----------------------------------------------------------------------------
// LevelsCheck.cpp
// Input levels at the bench's pins against VOH and VOL
// ----------------------------------------------------------------------------
#include "check/LevelsCheck.h"

#include <cmath>

#include "check/LargestError.h"
#include "common/CsvTable.h"
#include "common/Error.h"

namespace tavlo::check {

std::vector<PinLevel> LevelsCheck::readLevels(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path,
                                      {"library", "cell", "corner", "supply_v", "temperature_c", "phase",
                                       "phase_name", "pin", "logic", "level_v"},
                                      "levels");
  std::vector<PinLevel> levels;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    PinLevel level;
    level.library = table.text(row, "library");
    level.cell = table.text(row, "cell");
    level.corner = table.text(row, "corner");
    level.voltage = table.number(row, "supply_v");
    level.temperature = table.number(row, "temperature_c");
    level.phase = table.count(row, "phase");
    level.phaseName = table.text(row, "phase_name");
    level.pin = table.text(row, "pin");
    const auto& logic = table.text(row, "logic");
    if (logic != "0" && logic != "1")
      throw Error(path.string() + ": line " + std::to_string(row + 2) + " logic is not 0 or 1");
    level.logic = logic == "1";
    level.level = table.number(row, "level_v");
    if (level.cell.empty() || level.pin.empty())
      throw Error(path.string() + ": line " + std::to_string(row + 2) + " names no cell or pin");
    levels.push_back(level);
  }
  return levels;
}

std::vector<LevelComparison> LevelsCheck::compare(const std::vector<PinLevel>& levels,
                                                  const margins::MarginTable& margins) {
  std::vector<LevelComparison> comparisons;
  for (const auto& level : levels) {
    const auto& row = margins.find(level.voltage, level.temperature);
    LevelComparison comparison;
    comparison.pin = level;
    comparison.expected = level.logic ? row.voh : row.vol;
    comparison.error = level.level - comparison.expected;
    comparison.passed = std::fabs(comparison.error) <= kBound;
    comparisons.push_back(comparison);
  }
  return comparisons;
}

size_t LevelsCheck::findWorst(const std::vector<LevelComparison>& comparisons) {
  return findLargestError(comparisons, "levels");
}

}  // namespace tavlo::check
