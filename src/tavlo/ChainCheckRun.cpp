// ----------------------------------------------------------------------------
// ChainCheckRun.cpp
// tavlo check chain on one run's nominal chains
// ----------------------------------------------------------------------------
#include "tavlo/ChainCheckRun.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include "check/ChainCheck.h"
#include "check/CheckCsv.h"
#include "check/PathLiberty.h"
#include "check/StaPathReport.h"
#include "check/TimedPath.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitLocation.h"
#include "measure/Corner.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr const char* kInverter = "inv_1";
constexpr const char* kScript = "sta/path_delay.tcl";

std::string percent(double fraction) {
  char text[32];
  std::snprintf(text, sizeof text, "%.2f%%", 100 * fraction);
  return text;
}

std::string seconds(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.4e s", value);
  return text;
}

bool nearlyEqual(double first, double second) {
  return std::fabs(first - second) <= 1e-9 * std::max(std::fabs(first), std::fabs(second));
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

// One library's chain in its own cell names, written for OpenSTA, and its ngspice table
struct LibraryChain {
  std::string inverter;
  check::StructuralDesign design;
  fs::path verilog;
  std::vector<check::ChainRow> rows;
};

// OpenSTA on the chain at one corner, against that corner's row
std::vector<check::ChainComparison> compareCorner(const fs::path& root, const fs::path& runFolder,
                                                  const LibraryRequest& request, const std::string& corner,
                                                  const LibraryChain& chain) {
  // Table row and Liberty header at the corner
  const auto& row = check::ChainCheck::findRow(chain.rows, corner);
  auto named = measure::Corner::parse(corner);
  if (!nearlyEqual(row.voltage, named.voltage) || !nearlyEqual(row.temperature, named.temperature))
    throw Error("the chain table's row for " + corner + " gives " + formatNumber(row.voltage) + " V and " +
                formatNumber(row.temperature) + " C");
  fs::path libertyFile = request.libertyFile(runFolder, corner);
  auto liberty = check::PathLiberty::read(libertyFile, {chain.inverter}, chain.inverter);
  if (!nearlyEqual(liberty.voltage(), named.voltage) || !nearlyEqual(liberty.temperature(), named.temperature))
    throw Error(libertyFile.filename().string() + " gives " + formatNumber(liberty.voltage()) + " V and " +
                formatNumber(liberty.temperature()) + " C, not the corner's");
  check::ChainCheck::requireThresholds(liberty.thresholds(), libertyFile.string());
  check::TimedPath path(chain.design, liberty.cells());
  if (!path.outputRises(true) || path.outputRises(false))
    throw Error(libertyFile.filename().string() + ": the chain's output edge is not its input's");

  // OpenSTA. The table does not give the chain's input ramp (the failure stage sets it from its FO4 pilot),
  // so the input transition is the mean of the last stage's rise and fall transitions; over 50 stages it
  // moves only the first stages' delays. The last stage's four loads are instances, so the port's load is 0.
  check::StaPathRequest staRequest;
  staRequest.script = root / kScript;
  staRequest.liberty = libertyFile;
  staRequest.verilog = chain.verilog;
  staRequest.top = chain.design.name();
  staRequest.input = path.input();
  staRequest.output = path.output();
  staRequest.inputSlew = check::ChainCheck::inputSlew(row) / liberty.thresholds().slewDerate / liberty.timeScale();
  staRequest.outputLoad = 0;
  staRequest.log = runFolder / "checks" / "chain" / (request.label + "_" + corner + ".sta.txt");
  auto sta = check::StaPathReport::run(staRequest);
  return check::ChainCheck::compare(request.label, row, sta, liberty.thresholds().slewDerate);
}

}  // namespace

int runChainCheck(const fs::path& root, const RunConfig& config) {
  fs::path runFolder = root / "build" / config.name;
  fs::path csvFile = runFolder / "checks" / "chain.csv";
  std::vector<std::string> problems;
  std::vector<check::ChainComparison> comparisons;

  // Every library with failure_cells at each corner of [failures] that it also wrote a Liberty file for;
  // a library or corner that fails is a problem, and the rest go on
  try {
    fs::remove(csvFile);
    if (!config.failures)
      throw Error(config.name + ": the run configuration has no [failures], so it has no chain to compare");
    for (const auto& request : config.libraries) {
      if (request.failureCells.empty())
        continue;
      std::vector<std::string> corners;
      for (const auto& corner : config.failures->corners)
        if (contains(request.corners, corner) && contains(request.cells, kInverter))
          corners.push_back(corner);
      if (corners.empty()) {
        std::cout << request.label << ": no inv_1 Liberty file at a corner of [failures], not compared\n";
        continue;
      }

      LibraryChain chain;
      try {
        chain.inverter = kit::KitLocation::find(request.name).cellName(kInverter);
        chain.design = check::ChainCheck::design(chain.inverter);
        chain.verilog = runFolder / "checks" / "chain" / (request.label + ".v");
        writeTextFile(chain.verilog, chain.design.text());
        chain.rows = check::ChainCheck::readTable(runFolder / "tables" / ("chain_" + request.label + ".csv"));
      } catch (const std::exception& error) {
        problems.push_back(request.label + ": " + error.what());
        continue;
      }
      for (const auto& corner : corners) {
        try {
          auto compared = compareCorner(root, runFolder, request, corner, chain);
          comparisons.insert(comparisons.end(), compared.begin(), compared.end());
        } catch (const std::exception& error) {
          problems.push_back(request.label + " " + corner + ": " + error.what());
        }
      }
    }
  } catch (const std::exception& error) {
    problems.push_back(error.what());
  }

  if (comparisons.empty() && problems.empty())
    problems.push_back("no chain was timed by OpenSTA and compared");

  // Lines, table and verdict
  check::ChainVerdict verdict;
  try {
    verdict = check::ChainCheck::judge(comparisons);
    check::CheckCsv csv({"library", "corner", "edge", "input_slew_s", "sta_delay_s", "spice_delay_s",
                         "delay_error_pct", "sta_slew_s", "spice_slew_s", "slew_error_pct", "bound_pct", "verdict"});
    for (const auto& comparison : comparisons) {
      std::cout << (comparison.passed() ? "PASS " : "FAIL ") << comparison.library << " " << comparison.corner
                << " " << comparison.edge << ": delay STA " << seconds(comparison.staDelay) << ", ngspice "
                << seconds(comparison.spiceDelay) << ", error " << percent(comparison.delayError()) << "; end slew STA "
                << seconds(comparison.staSlew) << ", ngspice " << seconds(comparison.spiceSlew) << ", error "
                << percent(comparison.slewError()) << " (input slew " << seconds(comparison.inputSlew) << ")\n";
      csv.addRow({comparison.library, comparison.corner, comparison.edge, check::CheckCsv::number(comparison.inputSlew),
                  check::CheckCsv::number(comparison.staDelay), check::CheckCsv::number(comparison.spiceDelay),
                  check::CheckCsv::number(100 * comparison.delayError()), check::CheckCsv::number(comparison.staSlew),
                  check::CheckCsv::number(comparison.spiceSlew), check::CheckCsv::number(100 * comparison.slewError()),
                  check::CheckCsv::number(100 * check::ChainCheck::kBound), comparison.passed() ? "pass" : "fail"});
    }
    csv.write(csvFile);
  } catch (const std::exception& error) {
    problems.push_back(error.what());
    verdict.passed = false;
  }
  for (const auto& problem : problems)
    std::cout << "could not run: " << problem << "\n";

  // Summary, last
  std::string summary = "no chain was timed by OpenSTA and compared";
  if (verdict.worstDelay && verdict.worstSlew) {
    const auto& delay = comparisons[*verdict.worstDelay];
    const auto& slew = comparisons[*verdict.worstSlew];
    summary = "worst delay error " + percent(verdict.worstDelayError) + " at " + delay.library + " " + delay.corner +
              " " + delay.edge + ", worst end slew error " + percent(verdict.worstSlewError) + " at " + slew.library +
              " " + slew.corner + " " + slew.edge + ", bound " + percent(check::ChainCheck::kBound) + ", " +
              std::to_string(comparisons.size()) + " rows" +
              (problems.empty() ? "" : ", " + std::to_string(problems.size()) + " could not run");
  }
  std::cout << summary << "\n";
  bool passed = verdict.passed && problems.empty();
  std::cout << (passed ? "chain check PASS" : "chain check FAIL") << std::endl;
  if (!problems.empty())
    return 2;
  return passed ? 0 : 1;
}

}  // namespace tavlo
