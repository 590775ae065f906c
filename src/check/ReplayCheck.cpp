// ----------------------------------------------------------------------------
// ReplayCheck.cpp
// Replayed samples against the looped failure pass
// ----------------------------------------------------------------------------
#include "check/ReplayCheck.h"

#include <cmath>
#include <set>

#include "common/CsvTable.h"
#include "common/Error.h"

namespace tavlo::check {

namespace {

std::string lineName(const std::filesystem::path& path, size_t row) {
  return path.string() + ": line " + std::to_string(row + 2);
}

bool verdictText(const CsvTable& table, size_t row, const std::filesystem::path& path) {
  const auto& text = table.text(row, "verdict");
  if (text != "pass" && text != "fail")
    throw Error(lineName(path, row) + ": verdict is '" + text + "', neither pass nor fail");
  return text == "pass";
}

std::string keyName(const VerdictKey& key) {
  return std::get<0>(key) + " " + std::get<1>(key) + " at " + std::get<2>(key) + ", sample " +
         std::to_string(std::get<3>(key));
}

std::string keyName(const PhaseKey& key) {
  return std::get<0>(key) + " at " + std::get<1>(key) + ", sample " + std::to_string(std::get<2>(key)) +
         ", phase " + std::to_string(std::get<3>(key));
}

}  // namespace

std::map<VerdictKey, ReplayVerdict> ReplayCheck::readVerdicts(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path,
                                      {"cell", "check", "corner", "supply_v", "sample", "seed", "verdict",
                                       "first_failing_phase", "least_margin_v"},
                                      "sample verdicts");
  std::map<VerdictKey, ReplayVerdict> verdicts;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    VerdictKey key{table.text(row, "cell"), table.text(row, "check"), table.text(row, "corner"),
                   table.count(row, "sample")};
    ReplayVerdict verdict{table.count(row, "seed"), verdictText(table, row, path)};
    if (!verdicts.insert({key, verdict}).second)
      throw Error(lineName(path, row) + ": " + keyName(key) + " is listed twice");
  }
  return verdicts;
}

std::map<PhaseKey, ReplayPhase> ReplayCheck::readPhases(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path,
                                      {"cell", "check", "corner", "supply_v", "temperature_c", "sample", "seed",
                                       "phase", "phase_name", "expected", "level_v", "margin_v", "verdict"},
                                      "phases");
  std::map<PhaseKey, ReplayPhase> phases;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    PhaseKey key{table.text(row, "cell"), table.text(row, "corner"), table.count(row, "sample"),
                 table.count(row, "phase")};
    const auto& expected = table.text(row, "expected");
    if (expected != "high" && expected != "low")
      throw Error(lineName(path, row) + ": expected is '" + expected + "', neither high nor low");
    ReplayPhase phase;
    phase.check = table.text(row, "check");
    phase.supply = table.number(row, "supply_v");
    phase.temperature = table.number(row, "temperature_c");
    phase.seed = table.count(row, "seed");
    phase.outputHigh = expected == "high";
    phase.level = table.number(row, "level_v");
    phase.margin = table.number(row, "margin_v");
    phase.passed = verdictText(table, row, path);
    if (!phases.insert({key, phase}).second)
      throw Error(lineName(path, row) + ": " + keyName(key) + " is listed twice");
  }
  return phases;
}

std::pair<double, double> ReplayCheck::findLevels(const std::filesystem::path& margins, double supply,
                                                  double temperature) {
  auto table = CsvTable::read(margins);
  for (size_t row = 0; row < table.rows().size(); ++row)
    if (std::fabs(table.number(row, "supply_v") - supply) < 1e-4 &&
        std::fabs(table.number(row, "temperature_c") - temperature) < 1e-2) {
      double vol = table.number(row, "vol_v");
      double voh = table.number(row, "voh_v");
      if (!(voh > vol))
        throw Error(margins.string() + ": line " + std::to_string(row + 2) + " has VOH at or below VOL");
      return {vol, voh};
    }
  throw Error(margins.string() + " holds no levels at " + std::to_string(supply) + " V and " +
              std::to_string(temperature) + " C");
}

ReplayComparison ReplayCheck::compare(const std::map<VerdictKey, ReplayVerdict>& looped,
                                      const std::map<VerdictKey, ReplayVerdict>& replayed,
                                      const std::map<PhaseKey, ReplayPhase>& loopedPhases,
                                      const std::map<PhaseKey, ReplayPhase>& replayedPhases,
                                      const std::filesystem::path& margins) {
  ReplayComparison comparison;
  std::set<int> samples;

  // Verdict by verdict
  for (const auto& [key, verdict] : replayed) {
    ++comparison.verdicts;
    samples.insert(std::get<3>(key));
    auto found = looped.find(key);
    if (found == looped.end()) {
      comparison.misses.push_back({keyName(key) + " is replayed but missing from the looped results"});
      continue;
    }
    if (found->second.seed != verdict.seed)
      comparison.misses.push_back({keyName(key) + " ran on seed " + std::to_string(found->second.seed) +
                                   " looped and " + std::to_string(verdict.seed) + " replayed"});
    if (found->second.passed != verdict.passed) {
      ++comparison.differing;
      comparison.misses.push_back({keyName(key) + " " + (found->second.passed ? "passed" : "failed") +
                                   " looped and " + (verdict.passed ? "passed" : "failed") + " replayed"});
    }
  }
  comparison.samples = int(samples.size());

  // Margins recounted from the replay's raw levels
  std::map<std::pair<double, double>, std::pair<double, double>> levels;
  std::map<VerdictKey, bool> recountedChecks;
  for (const auto& [key, replay] : replayedPhases) {
    ++comparison.phases;
    auto found = loopedPhases.find(key);
    if (found == loopedPhases.end()) {
      comparison.misses.push_back({keyName(key) + " is replayed but missing from the looped phases"});
      continue;
    }
    const auto& loop = found->second;
    if (loop.outputHigh != replay.outputHigh || loop.check != replay.check)
      comparison.misses.push_back({keyName(key) + " expects another output or check looped than replayed"});
    auto place = levels.find({replay.supply, replay.temperature});
    if (place == levels.end())
      place = levels.insert({{replay.supply, replay.temperature},
                             findLevels(margins, replay.supply, replay.temperature)})
                  .first;
    auto [vol, voh] = place->second;
    double recounted = replay.outputHigh ? replay.level - voh : vol - replay.level;
    bool recountedPass = replay.outputHigh ? recounted >= 0 : recounted > 0;
    double difference = std::fabs(loop.margin - recounted);
    comparison.worstMargin = std::max(comparison.worstMargin, difference);
    if (!(difference <= kMarginBound))
      comparison.misses.push_back({keyName(key) + ": looped margin " + std::to_string(1e3 * loop.margin) +
                                   " mV against " + std::to_string(1e3 * recounted) + " mV recounted"});
    if (loop.passed != recountedPass)
      comparison.misses.push_back({keyName(key) + ": looped verdict " + (loop.passed ? "pass" : "fail") +
                                   " against a recounted margin of " + std::to_string(1e3 * recounted) + " mV"});
    VerdictKey checkKey{std::get<0>(key), replay.check, std::get<1>(key), std::get<2>(key)};
    auto entry = recountedChecks.insert({checkKey, true}).first;
    entry->second = entry->second && recountedPass;
  }

  // Each looped check verdict against its recounted phases
  for (const auto& [key, pass] : recountedChecks) {
    auto found = looped.find(key);
    if (found == looped.end())
      comparison.misses.push_back({keyName(key) + " has recounted phases but no looped verdict"});
    else if (found->second.passed != pass)
      comparison.misses.push_back({keyName(key) + ": looped verdict " + (found->second.passed ? "pass" : "fail") +
                                   " against recounted phases that " + (pass ? "all pass" : "do not all pass")});
  }
  return comparison;
}

}  // namespace tavlo::check
