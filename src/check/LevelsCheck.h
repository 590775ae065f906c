// ----------------------------------------------------------------------------
// LevelsCheck.h
// Input levels at the bench's pins against VOH and VOL
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "margins/MarginTable.h"

namespace tavlo::check {

// One input pin sampled at one phase's end of a failure bench
struct PinLevel {
  std::string library;
  std::string cell;
  std::string corner;
  double voltage = 0;
  double temperature = 0;
  int phase = 0;
  std::string phaseName;
  std::string pin;
  bool logic = false;
  double level = 0;  // V
};

struct LevelComparison {
  PinLevel pin;
  double expected = 0;  // V, VOH for a 1 and VOL for a 0
  double error = 0;     // V, measured less expected
  bool passed = false;
};

// A level passes when it lies within 1 mV of the ideal inverter's VOH (logic 1) or VOL (logic 0) at its
// supply and temperature, taken from the margins table.
class LevelsCheck {
public:
  static constexpr double kBound = 1e-3;  // V

  // Strict read of failures/levels_LIBRARY.csv; a missing, empty or garbled file throws
  static std::vector<PinLevel> readLevels(const std::filesystem::path& path);

  static std::vector<LevelComparison> compare(const std::vector<PinLevel>& levels, const margins::MarginTable& margins);

  // Index of the comparison with the largest error magnitude; throws on an empty list
  static size_t findWorst(const std::vector<LevelComparison>& comparisons);
};

}  // namespace tavlo::check
