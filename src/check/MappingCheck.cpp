// ----------------------------------------------------------------------------
// MappingCheck.cpp
// Yosys maps one design onto one Liberty file
// ----------------------------------------------------------------------------
#include "check/MappingCheck.h"

#include <cmath>
#include <cstdio>
#include <map>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "kit/LibertyReader.h"

namespace tavlo::check {

namespace fs = std::filesystem;

namespace {

// The script quotes each path, so a path may hold spaces but no quote or line break
std::string scriptPath(const fs::path& path) {
  const std::string text = fs::absolute(path).lexically_normal().string();
  if (text.find_first_of("\"\n\r") != std::string::npos)
    throw Error("a Yosys script cannot quote the path " + text);
  return text;
}

}  // namespace

long MappingOutcome::count(const std::string& cellType) const {
  if (!stat)
    throw Error("no stat section to count " + cellType + " in");
  for (const auto& listed : stat->cellTypes)
    if (listed.type == cellType)
      return listed.count;
  return 0;
}

MappingCheck::MappingCheck(MappingDesign design, std::string yosysProgram)
    : design_(std::move(design)), yosysProgram_(std::move(yosysProgram)) {
  if (!fs::is_regular_file(design_.script))
    throw Error("no mapping script " + design_.script.string());
  if (!fs::is_regular_file(design_.design))
    throw Error("no mapping design " + design_.design.string());
  if (design_.top.empty() || design_.top.find_first_of(" \t\n\r\"") != std::string::npos)
    throw Error("'" + design_.top + "' is not a top module name");
}

std::string MappingCheck::scriptText(const fs::path& liberty) const {
  const auto scriptTemplate = deck::DeckTemplate::load(design_.script);
  return scriptTemplate.fill(
      {{"design", scriptPath(design_.design)}, {"top", design_.top}, {"liberty", scriptPath(liberty)}});
}

std::vector<LibertyCell> MappingCheck::readLibertyCells(const fs::path& liberty) {
  const auto library = kit::LibertyReader::readFile(liberty);
  if (library->type() != "library")
    throw library->error("the top-level group is " + library->type() + ", not library");
  std::vector<LibertyCell> cells;
  for (const auto* cell : library->findGroups("cell")) {
    if (cell->name().empty())
      throw cell->error("a cell group without a name");
    cells.push_back({cell->name(), cell->requireNumber("area")});
  }
  return cells;
}

MappingOutcome MappingCheck::check(const fs::path& liberty, const fs::path& workFolder,
                                   const std::string& name) const {
  MappingOutcome outcome;
  outcome.liberty = liberty;
  if (!fs::is_regular_file(liberty)) {
    outcome.failures.push_back("no Liberty file " + liberty.string());
    return outcome;
  }

  // Cells of the Liberty file
  try {
    outcome.libertyCells = readLibertyCells(liberty);
  } catch (const Error& error) {
    outcome.failures.push_back(std::string("Tavlo's Liberty reader: ") + error.what());
  }

  // Script and yosys run. TMPDIR is the system's short temporary folder, since abc hangs under a long one.
  fs::create_directories(workFolder);
  const fs::path script = workFolder / (name + ".ys");
  writeTextFile(script, scriptText(liberty));
  outcome.log = workFolder / (name + ".log");
  const auto process =
      run::runProcess({yosysProgram_, "-s", scriptPath(script)}, workFolder, outcome.log, {{"TMPDIR", P_tmpdir}});

  judge(outcome, process, design_.top);
  return outcome;
}

void MappingCheck::judge(MappingOutcome& outcome, const run::ProcessResult& process, const std::string& top) {
  auto& failures = outcome.failures;

  // Exit
  if (!process.started) {
    failures.push_back("yosys could not be started: " + process.startError);
    return;
  }
  YosysLog log(process.output);
  std::string errors;
  for (const auto& line : log.findErrors())
    errors += (errors.empty() ? ": " : " / ") + line;
  if (process.signal != 0)
    failures.push_back("yosys was ended by signal " + std::to_string(process.signal) + errors);
  else if (process.exitStatus != 0)
    failures.push_back("yosys exited with status " + std::to_string(process.exitStatus) + errors);

  // Warnings
  outcome.warnings = log.findWarnings();
  if (!outcome.warnings.empty())
    failures.push_back(std::to_string(outcome.warnings.size()) + " warning line" +
                       (outcome.warnings.size() == 1 ? "" : "s") + ", the first: " + outcome.warnings.front());

  // Stat section
  try {
    outcome.stat = log.findStatSection(top);
  } catch (const Error& error) {
    failures.push_back(error.what());
    return;
  }
  const StatSection& stat = *outcome.stat;
  if (stat.cellCount == 0)
    failures.push_back("no cell was mapped");

  // Cell types against the Liberty's cells; without them, against the areas that stat found
  std::map<std::string, double> areas;
  if (outcome.libertyCells)
    for (const auto& cell : *outcome.libertyCells)
      areas[cell.name] = cell.area;
  std::string unmapped;
  for (const auto& cellType : stat.cellTypes) {
    const bool known = outcome.libertyCells ? areas.count(cellType.type) > 0 : cellType.area.has_value();
    if (known)
      continue;
    outcome.unmappedCells.push_back(cellType.type);
    unmapped += (unmapped.empty() ? "" : ", ") + cellType.type + " x" + std::to_string(cellType.count);
  }
  if (!unmapped.empty())
    failures.push_back("unmapped cells: " + unmapped);

  // Chip area against the counts times the Liberty's areas; stat prints six decimals
  if (!stat.chipArea) {
    failures.push_back("stat printed no chip area");
  } else if (outcome.libertyCells) {
    double expected = 0;
    for (const auto& cellType : stat.cellTypes)
      if (areas.count(cellType.type))
        expected += cellType.count * areas[cellType.type];
    if (std::fabs(*stat.chipArea - expected) > 1e-6 * std::fabs(expected) + 5e-7)
      failures.push_back("chip area " + formatNumber(*stat.chipArea) + " is not the Liberty areas' sum " +
                         formatNumber(expected));
  }
}

}  // namespace tavlo::check
