// ----------------------------------------------------------------------------
// DriverShapeTable.cpp
// The driver shapes of a library, as CSV
// ----------------------------------------------------------------------------
#include "measure/DriverShapeTable.h"

#include <cmath>
#include <map>

#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::measure {

namespace {

const std::vector<std::string> kColumns{"corner", "edge", "transition_s", "level", "stage3", "stage4", "stage5"};
const std::array<const char*, 3> kStageColumns{"stage3", "stage4", "stage5"};

const DriverEdgeRecord& edgeOf(const DriverCorner& corner, bool rising) { return rising ? corner.rise : corner.fall; }

}  // namespace

deck::DriverWaveform DriverCorner::waveform() const {
  std::array<deck::DriverShape, 2> shapes;
  for (bool rising : {true, false}) {
    const auto& record = edgeOf(*this, rising);
    try {
      shapes[rising ? 0 : 1] = deck::DriverShape::fromStages(record.stages[0], record.stages[1], record.stages[2]);
    } catch (const std::exception& error) {
      throw Error(corner + " " + (rising ? "rise" : "fall") + ": " + error.what());
    }
  }
  return deck::DriverWaveform::shaped(shapes[0], shapes[1]);
}

double DriverCorner::fo4Slew(bool rising, double slewDerate) const {
  double transition = edgeOf(*this, rising).transition;
  if (!(transition > 0) || !(slewDerate > 0))
    throw Error(corner + ": the driver deck's " + (rising ? "rising" : "falling") +
                " transition or the slew derate is not positive");
  return transition / slewDerate;
}

std::string DriverShapeTable::text(const std::vector<DriverCorner>& corners) {
  const auto& levels = deck::DriverShape::levels();
  std::string result;
  for (size_t column = 0; column < kColumns.size(); ++column)
    result += (column ? "," : "") + kColumns[column];
  result += "\n";
  for (const auto& corner : corners) {
    if (corner.corner.find_first_of(",\"\n") != std::string::npos || corner.corner.empty())
      throw Error("corner name \"" + corner.corner + "\" cannot be written to the driver table");
    for (bool rising : {true, false}) {
      const auto& record = edgeOf(corner, rising);
      for (const auto& stage : record.stages)
        if (stage.size() != levels.size())
          throw Error(corner.corner + ": a driver stage has " + std::to_string(stage.size()) + " times, not " +
                      std::to_string(levels.size()));
      for (size_t level = 0; level < levels.size(); ++level) {
        result += corner.corner + "," + (rising ? "rise" : "fall") + "," + formatNumber(record.transition) + "," +
                  formatNumber(levels[level]);
        for (const auto& stage : record.stages)
          result += "," + formatNumber(stage[level]);
        result += "\n";
      }
    }
  }
  return result;
}

void DriverShapeTable::write(const std::vector<DriverCorner>& corners, const std::filesystem::path& path) {
  writeTextFile(path, text(corners));
}

std::vector<DriverCorner> DriverShapeTable::read(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path, kColumns, "driver shapes");
  const auto& levels = deck::DriverShape::levels();
  std::string where = path.string();

  // Rows by corner and edge, each level once
  struct Collected {
    std::map<bool, DriverEdgeRecord> edges;
    std::map<bool, std::vector<bool>> seen;
  };
  std::vector<std::string> order;
  std::map<std::string, Collected> collected;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    std::string corner = table.text(row, "corner");
    std::string edge = table.text(row, "edge");
    if (edge != "rise" && edge != "fall")
      throw Error(where + ": row " + std::to_string(row + 1) + " has edge \"" + edge + "\", not rise or fall");
    bool rising = edge == "rise";
    double level = table.number(row, "level");
    size_t index = 0;
    while (index < levels.size() && std::fabs(levels[index] - level) > 1e-12)
      ++index;
    if (index == levels.size())
      throw Error(where + ": row " + std::to_string(row + 1) + " has level " + formatNumber(level) +
                  ", which is not a shape level");
    if (!collected.count(corner))
      order.push_back(corner);
    auto& entry = collected[corner];
    auto& record = entry.edges[rising];
    auto& seen = entry.seen[rising];
    if (seen.empty()) {
      seen.assign(levels.size(), false);
      for (auto& stage : record.stages)
        stage.assign(levels.size(), 0);
      record.transition = table.number(row, "transition_s");
    } else if (table.number(row, "transition_s") != record.transition) {
      throw Error(where + ": " + corner + " " + edge + " gives two transitions");
    }
    if (seen[index])
      throw Error(where + ": " + corner + " " + edge + " gives level " + formatNumber(level) + " twice");
    seen[index] = true;
    for (size_t stage = 0; stage < kStageColumns.size(); ++stage)
      record.stages[stage][index] = table.number(row, kStageColumns[stage]);
  }

  // Every corner needs both edges at every level
  std::vector<DriverCorner> corners;
  for (const auto& name : order) {
    auto& entry = collected[name];
    DriverCorner corner;
    corner.corner = name;
    for (bool rising : {true, false}) {
      auto seen = entry.seen.find(rising);
      if (seen == entry.seen.end())
        throw Error(where + ": " + name + " has no " + (rising ? "rising" : "falling") + " edge");
      for (size_t index = 0; index < levels.size(); ++index)
        if (!seen->second[index])
          throw Error(where + ": " + name + " " + (rising ? "rise" : "fall") + " has no row for level " +
                      formatNumber(levels[index]));
      if (!(entry.edges[rising].transition > 0))
        throw Error(where + ": " + name + " " + (rising ? "rise" : "fall") + " has a transition that is not positive");
      (rising ? corner.rise : corner.fall) = entry.edges[rising];
    }
    corners.push_back(corner);
  }
  return corners;
}

const DriverCorner& DriverShapeTable::findCorner(const std::vector<DriverCorner>& corners, const std::string& corner) {
  for (const auto& entry : corners)
    if (entry.corner == corner)
      return entry;
  throw Error("the driver table has no corner " + corner);
}

}  // namespace tavlo::measure
