// ----------------------------------------------------------------------------
// RemcircCheck.cpp
// Chain samples with and without remcirc
// ----------------------------------------------------------------------------
#include "check/RemcircCheck.h"

#include "common/Error.h"
#include "common/TextTools.h"

namespace tavlo::check {

namespace {

const run::PointResult& requirePoint(const run::DeckResult& result, int point, const std::string& deck) {
  auto found = result.points.find(point);
  if (result.failed || found == result.points.end() || found->second.failed)
    throw Error("the deck " + deck + " has no result at point " + std::to_string(point));
  return found->second;
}

const std::string& requireField(const run::PointResult& point, const std::string& key) {
  auto found = point.fields.find(key);
  if (found == point.fields.end() || found->second.empty())
    throw Error("point " + std::to_string(point.point) + " echoes no " + key);
  point.value(key);
  return found->second;
}

}  // namespace

std::string RemcircCheck::withoutRemcirc(const std::string& deckText) {
  std::string text;
  int removed = 0;
  for (const auto& line : splitLines(deckText)) {
    if (trim(line, " \t\r") == "remcirc") {
      ++removed;
      continue;
    }
    text += line + "\n";
  }
  if (removed == 0)
    throw Error("the deck has no remcirc line to leave out");
  return text;
}

std::vector<RemcircComparison> RemcircCheck::compare(const run::DeckResult& with, const run::DeckResult& without,
                                                     int points) {
  if (points < 1)
    throw Error("no points to compare");
  std::vector<RemcircComparison> comparisons;
  for (int point = 0; point < points; ++point) {
    const auto& first = requirePoint(with, point, "with remcirc");
    const auto& second = requirePoint(without, point, "without remcirc");
    for (const char* key : {"sample", "seed"})
      if (requireField(first, key) != requireField(second, key))
        throw Error("point " + std::to_string(point) + " ran another " + key + " in the two decks");
    for (const char* quantity : {"rise_delay", "fall_delay"}) {
      RemcircComparison comparison{point, first.fields.at("sample"), quantity, requireField(first, quantity),
                                   requireField(second, quantity), false};
      comparison.passed = comparison.with == comparison.without;
      comparisons.push_back(comparison);
    }
  }
  return comparisons;
}

}  // namespace tavlo::check
