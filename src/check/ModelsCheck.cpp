// ----------------------------------------------------------------------------
// ModelsCheck.cpp
// Echoed results with the kit's and the run's models
// ----------------------------------------------------------------------------
#include "check/ModelsCheck.h"

#include "common/Error.h"

namespace tavlo::check {

std::vector<ModelsComparison> ModelsCheck::compare(const std::string& deck, const run::DeckResult& kit,
                                                   const run::DeckResult& run, int points) {
  for (const auto& [side, result] : {std::pair{"kit", &kit}, {"run", &run}}) {
    if (result->failed) {
      std::string reason;
      for (const auto& line : result->errors)
        reason += (reason.empty() ? "" : "; ") + line;
      throw Error(deck + ": the deck on the " + side + " models failed: " + reason);
    }
  }
  std::vector<ModelsComparison> comparisons;
  for (int point = 0; point < points; ++point) {
    auto kitPoint = kit.points.find(point);
    auto runPoint = run.points.find(point);
    for (const auto& [side, found, result] :
         {std::tuple{"kit", kitPoint, &kit}, {"run", runPoint, &run}}) {
      if (found == result->points.end() || found->second.failed)
        throw Error(deck + ": point " + std::to_string(point) + " on the " + side + " models has no result (" +
                    (found == result->points.end() ? std::string("missing") : found->second.reason) + ")");
    }
    const auto& kitFields = kitPoint->second.fields;
    const auto& runFields = runPoint->second.fields;
    for (const auto& [field, text] : kitFields) {
      if (field == "deck")
        continue;
      auto other = runFields.find(field);
      if (other == runFields.end())
        throw Error(deck + ": point " + std::to_string(point) + " echoes " + field + " on the kit's models only");
      comparisons.push_back({deck, point, field, text, other->second});
    }
    for (const auto& [field, text] : runFields)
      if (field != "deck" && kitFields.count(field) == 0)
        throw Error(deck + ": point " + std::to_string(point) + " echoes " + field + " on the run's models only");
  }
  return comparisons;
}

bool ModelsCheck::judge(const std::vector<ModelsComparison>& comparisons) {
  if (comparisons.empty())
    return false;
  for (const auto& comparison : comparisons)
    if (!comparison.identical())
      return false;
  return true;
}

}  // namespace tavlo::check
