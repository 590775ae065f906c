// ----------------------------------------------------------------------------
// CycleCheck.cpp
// Written cycle times against the Monte Carlo samples
// ----------------------------------------------------------------------------
#include "check/CycleCheck.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "check/LargestError.h"
#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "measure/Corner.h"
#include "variation/CycleTime.h"

namespace tavlo::check {

namespace {

const std::vector<std::string> kSampleColumns{"sample",       "seed",    "rise_delay_s",
                                              "fall_delay_s", "delay_s", "window_extensions"};
const std::vector<std::string> kCycleColumns{"samples", "mean_s", "sigma_s", "cycle_s"};

// One corner while its rows are read
struct CornerRows {
  std::map<int, double> delays;  // s, by sample
  bool closed = false;           // its cycle row has been read
  CycleCorner corner;
};

std::string lineName(const std::string& where, size_t row) { return where + ": line " + std::to_string(row + 2); }

void requireEmpty(const CsvTable& table, size_t row, const std::vector<std::string>& columns, const std::string& kind,
                  const std::string& where) {
  for (const auto& column : columns)
    if (!table.text(row, column).empty())
      throw Error(lineName(where, row) + ": a " + kind + " row holds " + column + " '" + table.text(row, column) + "'");
}

double positiveDelay(const CsvTable& table, size_t row, const std::string& column, const std::string& where) {
  double value = table.number(row, column);
  if (!(value > 0))
    throw Error(lineName(where, row) + " " + column + " is not a positive delay: '" + table.text(row, column) + "'");
  return value;
}

// Plan corners, sample count and no corner twice
void requirePlan(const CyclePlan& plan, const std::string& where) {
  if (plan.corners.empty())
    throw Error(where + ": the plan names no corner");
  if (plan.samples < 2)
    throw Error(where + ": the plan asks for " + std::to_string(plan.samples) + " samples, not two or more");
  for (const auto& corner : plan.corners)
    if (std::count(plan.corners.begin(), plan.corners.end(), corner) > 1)
      throw Error(where + ": the plan names corner " + corner + " twice");
}

void readSampleRow(const CsvTable& table, size_t row, const CyclePlan& plan, CornerRows& rows,
                   const std::string& where) {
  requireEmpty(table, row, kCycleColumns, "sample", where);
  if (rows.closed)
    throw Error(lineName(where, row) + ": a sample row of " + rows.corner.corner + " after its cycle row");

  // Sample and its seed
  int sample = table.count(row, "sample");
  double seed = table.number(row, "seed");
  if (seed != double(plan.seed + sample))
    throw Error(lineName(where, row) + ": sample " + std::to_string(sample) + " has seed '" + table.text(row, "seed") +
                "', not " + std::to_string(plan.seed + sample));

  // Delays, the larger edge kept
  double rise = positiveDelay(table, row, "rise_delay_s", where);
  double fall = positiveDelay(table, row, "fall_delay_s", where);
  double delay = positiveDelay(table, row, "delay_s", where);
  if (delay != std::max(rise, fall))
    throw Error(lineName(where, row) + ": delay_s is not the larger of rise_delay_s and fall_delay_s");
  table.count(row, "window_extensions");

  if (!rows.delays.emplace(sample, delay).second)
    throw Error(lineName(where, row) + ": sample " + std::to_string(sample) + " of " + rows.corner.corner +
                " is listed twice");
}

void readCycleRow(const CsvTable& table, size_t row, const CyclePlan& plan, CornerRows& rows,
                  const std::string& where) {
  requireEmpty(table, row, kSampleColumns, "cycle", where);
  const std::string& corner = rows.corner.corner;
  if (rows.closed)
    throw Error(lineName(where, row) + ": a second cycle row of " + corner);

  // Sample count, then samples 0..N-1 each once
  int samples = table.count(row, "samples");
  if (samples != plan.samples)
    throw Error(lineName(where, row) + ": " + corner + " has samples " + std::to_string(samples) + ", not the run's " +
                std::to_string(plan.samples));
  for (int sample = 0; sample < samples; ++sample)
    if (!rows.delays.count(sample))
      throw Error(lineName(where, row) + ": sample " + std::to_string(sample) + " of " + corner + " is missing");
  if (rows.delays.size() != size_t(samples))
    throw Error(lineName(where, row) + ": " + corner + " has " + std::to_string(rows.delays.size()) +
                " sample rows, not " + std::to_string(samples) + "; sample " +
                std::to_string(rows.delays.rbegin()->first) + " is past the last");

  rows.corner.samples = samples;
  rows.corner.mean = table.number(row, "mean_s");
  rows.corner.sigma = table.number(row, "sigma_s");
  rows.corner.cycle = table.number(row, "cycle_s");
  for (const auto& [sample, delay] : rows.delays)
    rows.corner.delays.push_back(delay);
  rows.closed = true;
}

}  // namespace

std::vector<CycleCorner> CycleCheck::readCycles(const std::filesystem::path& path, const CyclePlan& plan) {
  if (!std::filesystem::is_regular_file(path))
    throw Error("no cycle table " + path.string());
  return parseCycles(readTextFile(path), path.string(), plan);
}

std::vector<CycleCorner> CycleCheck::parseCycles(const std::string& text, const std::string& where,
                                                 const CyclePlan& plan) {
  requirePlan(plan, where);
  auto table = CsvTable::parse(text, where);
  table.requireColumns(variation::CycleTime::tableColumns());

  std::map<std::string, CornerRows> corners;
  for (const auto& corner : plan.corners)
    corners[corner].corner.corner = corner;
  for (size_t row = 0; row < table.rows().size(); ++row) {
    // Corner, named as its supply and temperature name it
    const std::string& corner = table.text(row, "corner");
    auto found = corners.find(corner);
    if (found == corners.end())
      throw Error(lineName(where, row) + ": corner '" + corner + "' is not one of [montecarlo]");
    double supply = table.number(row, "supply_v");
    double temperature = table.number(row, "temperature_c");
    if (measure::Corner::nameFor("tt", temperature, supply) != corner)
      throw Error(lineName(where, row) + ": supply_v and temperature_c do not name corner " + corner);

    const std::string& kind = table.text(row, "row");
    if (kind == "sample")
      readSampleRow(table, row, plan, found->second, where);
    else if (kind == "cycle")
      readCycleRow(table, row, plan, found->second, where);
    else
      throw Error(lineName(where, row) + ": row kind '" + kind + "' is not sample or cycle");
  }

  // Every corner closed by its cycle row
  std::vector<CycleCorner> result;
  for (const auto& corner : plan.corners) {
    const auto& rows = corners.at(corner);
    if (!rows.closed)
      throw Error(where + ": " + corner + " has " + std::to_string(rows.delays.size()) +
                  " sample rows and no cycle row");
    result.push_back(rows.corner);
  }
  return result;
}

double CycleCheck::recompute(const std::vector<double>& delays) {
  if (delays.size() < 2)
    throw Error("cycle check: a standard deviation needs two delays or more, not " + std::to_string(delays.size()));

  // Running mean and sum of squared deviations
  long double mean = 0;
  long double squares = 0;
  long count = 0;
  for (double delay : delays) {
    if (!std::isfinite(delay) || !(delay > 0))
      throw Error("cycle check: a chain delay is not a positive number");
    ++count;
    long double deviation = delay - mean;
    mean += deviation / count;
    squares += deviation * (delay - mean);
  }
  long double sigma = std::sqrt(squares / (count - 1));
  return double(mean + kSigmas * sigma);
}

std::vector<CycleComparison> CycleCheck::compare(const std::string& library, const std::vector<CycleCorner>& corners) {
  std::vector<CycleComparison> comparisons;
  for (const auto& corner : corners) {
    CycleComparison comparison;
    comparison.library = library;
    comparison.corner = corner.corner;
    comparison.samples = corner.samples;
    comparison.written = corner.cycle;
    comparison.recomputed = recompute(corner.delays);
    comparison.error = (comparison.written - comparison.recomputed) / comparison.recomputed;
    comparison.passed = std::fabs(comparison.error) <= kBound;
    comparisons.push_back(comparison);
  }
  return comparisons;
}

size_t CycleCheck::findWorst(const std::vector<CycleComparison>& comparisons) {
  return findLargestError(comparisons, "cycle");
}

}  // namespace tavlo::check
