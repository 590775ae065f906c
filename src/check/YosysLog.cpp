// ----------------------------------------------------------------------------
// YosysLog.cpp
// Warnings and the stat section of one Yosys log
// ----------------------------------------------------------------------------
#include "check/YosysLog.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo::check {

namespace {

[[noreturn]] void failSection(const std::string& message) {
  throw Error("stat section: " + message);
}

double parseNumber(const std::string& text, const std::string& line) {
  errno = 0;
  char* end = nullptr;
  const double value = std::strtod(text.c_str(), &end);
  if (text.empty() || end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
    failSection("'" + text + "' is not a number in '" + line + "'");
  return value;
}

long parseCount(const std::string& text, const std::string& line) {
  errno = 0;
  char* end = nullptr;
  const long value = std::strtol(text.c_str(), &end, 10);
  if (text.empty() || end != text.c_str() + text.size() || errno != 0 || value < 0)
    failSection("'" + text + "' is not a count in '" + line + "'");
  return value;
}

// A table area, printed to about five significant digits, against the chip area
bool sameTableArea(double table, double chip) {
  return std::fabs(table - chip) <= 1e-4 * std::fabs(chip) + 5e-7;
}

}  // namespace

YosysLog::YosysLog(const std::string& text) {
  std::stringstream stream(text);
  std::string line;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    lines_.push_back(line);
  }
}

std::vector<std::string> YosysLog::findWarnings() const {
  std::vector<std::string> warnings;
  for (const auto& line : lines_)
    if (lowerCase(line).find("warning") != std::string::npos)
      warnings.push_back(trim(line, " \t\r"));
  return warnings;
}

std::vector<std::string> YosysLog::findErrors() const {
  std::vector<std::string> errors;
  for (size_t index = 0; index < lines_.size(); ++index) {
    if (lines_[index].rfind("ERROR", 0) == 0)
      errors.push_back(trim(lines_[index], " \t\r"));
    if (lines_[index].rfind("** cmd error", 0) == 0 && index > 0)
      errors.push_back(trim(lines_[index - 1], " \t\r"));
  }
  return errors;
}

StatSection YosysLog::findStatSection(const std::string& module) const {
  static const std::regex topStat(R"(\d+\. Printing statistics\.)");
  static const std::regex anyHeader(R"(\d+(\.\d+)*\. .*)");
  static const std::regex warningSummary(R"(Warnings: \d+ unique messages?, \d+ total)");
  static const std::regex moduleHeader(R"(=== (.+) ===)");
  static const std::regex countRow(R"((\d+)\s+(\S.*))");
  static const std::regex areaRow(R"((\d+)\s+(\S+)\s+(\S.*))");
  static const std::regex unknownArea(R"(Area for cell type \\?(\S+) is unknown!)");
  static const std::regex chipArea(R"(Chip area for module '\\?(.+)': (\S+))");
  static const std::regex sequentialArea(R"(of which used for sequential elements: \S+ \(\S+%\))");
  static const std::set<std::string> countNames = {"wires",      "wire bits",   "public wires",
                                                   "public wire bits", "ports", "port bits",
                                                   "memories",   "memory bits", "processes"};

  // The one top-level stat command
  std::vector<size_t> starts;
  for (size_t index = 0; index < lines_.size(); ++index)
    if (std::regex_match(lines_[index], topStat))
      starts.push_back(index);
  if (starts.empty())
    failSection("the log holds no top-level stat section");
  if (starts.size() > 1)
    failSection("the log holds " + std::to_string(starts.size()) + " top-level stat sections, not one");

  // Its lines, up to the next command, the warning summary or the end of the script
  size_t end = starts.front() + 1;
  while (end < lines_.size() && !std::regex_match(lines_[end], anyHeader) &&
         !std::regex_match(lines_[end], warningSummary) && lines_[end].rfind("End of script.", 0) != 0)
    ++end;
  if (end == lines_.size())
    failSection("the log ends inside the stat section");

  // Legend, count rows, cell type rows, then area lines
  enum class Part { BeforeModule, Legend, Counts, CellTypes, Areas };
  Part part = Part::BeforeModule;
  StatSection section;
  bool areaColumn = false;
  std::optional<double> cellsArea;
  std::set<std::string> unknownTypes;
  for (size_t index = starts.front() + 1; index < end; ++index) {
    const std::string text = trim(lines_[index], " \t\r");
    std::smatch match;
    if (text.empty()) {
      if (part == Part::CellTypes)
        part = Part::Areas;
      continue;
    }
    if (std::regex_match(text, match, moduleHeader)) {
      if (part != Part::BeforeModule)
        failSection("a second module table, " + match[1].str() + ", follows " + section.module);
      section.module = match[1];
      if (section.module != module)
        failSection("the table is of module " + section.module + ", not " + module);
      part = Part::Legend;
      continue;
    }
    if (part == Part::BeforeModule)
      failSection("unparsed line before the module table: '" + text + "'");

    // Column legend: a second column when the Liberty gave any area
    if (part == Part::Legend && (text[0] == '+' || text[0] == '|')) {
      areaColumn = areaColumn || text.find("Local Area") != std::string::npos;
      continue;
    }
    if (part == Part::Legend)
      part = Part::Counts;

    // Count rows, the cells row and cell type rows
    if (part == Part::Counts || part == Part::CellTypes) {
      if (!std::regex_match(text, match, areaColumn ? areaRow : countRow))
        failSection("unparsed row: '" + text + "'");
      const long count = parseCount(match[1], text);
      const std::string area = areaColumn ? match[2].str() : "-";
      const std::string name = match[areaColumn ? 3 : 2];
      if (part == Part::Counts && name == "cells") {
        section.cellCount = count;
        if (area != "-")
          cellsArea = parseNumber(area, text);
        part = Part::CellTypes;
      } else if (part == Part::Counts) {
        if (!countNames.count(name) || area != "-")
          failSection("unparsed count row: '" + text + "'");
      } else {
        if (name.find_first_of(" \t") != std::string::npos)
          failSection("unparsed cell type row: '" + text + "'");
        StatCellType cellType{name, count, std::nullopt};
        if (area != "-")
          cellType.area = parseNumber(area, text);
        section.cellTypes.push_back(cellType);
      }
      continue;
    }

    // Area lines
    if (std::regex_match(text, match, unknownArea) && !section.chipArea) {
      unknownTypes.insert(match[1]);
      continue;
    }
    if (std::regex_match(text, match, chipArea)) {
      if (section.chipArea)
        failSection("a second chip area line: '" + text + "'");
      if (match[1] != module)
        failSection("the chip area is of module " + match[1].str() + ", not " + module);
      section.chipArea = parseNumber(match[2], text);
      continue;
    }
    if (section.chipArea && std::regex_match(text, sequentialArea))
      continue;
    failSection("unparsed line: '" + text + "'");
  }

  // Every part present
  if (section.module.empty())
    failSection("no table of module " + module);
  if (part != Part::Areas)
    failSection("the table of " + module + " has no cells row or ends without a blank line");
  if (areaColumn != section.chipArea.has_value())
    failSection(areaColumn ? "a table with an area column and no chip area line"
                           : "a chip area line under a table without an area column");

  // Sums: the table's areas carry about five significant digits, the chip area six decimals
  long countSum = 0;
  double areaSum = 0;
  std::set<std::string> seen;
  for (const auto& cellType : section.cellTypes) {
    if (!seen.insert(cellType.type).second)
      failSection("cell type " + cellType.type + " is listed twice");
    if (cellType.count == 0)
      failSection("cell type " + cellType.type + " is listed with no cells");
    if (cellType.area.has_value() == (unknownTypes.count(cellType.type) > 0))
      failSection("cell type " + cellType.type + " has an area that the unknown-area lines contradict");
    countSum += cellType.count;
    areaSum += cellType.area.value_or(0);
  }
  for (const auto& type : unknownTypes)
    if (!seen.count(type))
      failSection("unknown area of cell type " + type + ", which the table does not list");
  if (countSum != section.cellCount)
    failSection("the cells row gives " + std::to_string(section.cellCount) + " cells and the cell types add up to " +
                std::to_string(countSum));
  if (cellsArea && !sameTableArea(*cellsArea, *section.chipArea))
    failSection("the cells row area " + formatNumber(*cellsArea) + " differs from the chip area " +
                formatNumber(*section.chipArea));
  if (section.chipArea && !sameTableArea(areaSum, *section.chipArea))
    failSection("the cell type areas add up to " + formatNumber(areaSum) + ", not to the chip area " +
                formatNumber(*section.chipArea));
  return section;
}

}  // namespace tavlo::check
