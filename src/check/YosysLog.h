// ----------------------------------------------------------------------------
// YosysLog.h
// Warnings and the stat section of one Yosys log
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace tavlo::check {

// One cell type of a stat section. The area is missing where stat printed '-': the Liberty has no such cell.
struct StatCellType {
  std::string type;
  long count = 0;
  std::optional<double> area;
};

// What `stat -liberty` printed for one module. Where no cell type has an area, stat prints neither an area
// column nor a chip area.
struct StatSection {
  std::string module;
  long cellCount = 0;
  std::optional<double> chipArea;
  std::vector<StatCellType> cellTypes;  // in the order printed
};

// The log of one `yosys -s` run, standard output and standard error merged
class YosysLog {
public:
  explicit YosysLog(const std::string& text);

  // Every line that holds "warning" in any case, trimmed
  std::vector<std::string> findWarnings() const;

  // Lines that begin with ERROR, and the line before each "** cmd error" with which ABC aborts its script,
  // which gives ABC's reason
  std::vector<std::string> findErrors() const;

  // The one stat section of a top-level stat command, which must list module alone. Throws tavlo::Error
  // when the section is missing, repeated, cut short, names another module, holds a line it does not
  // parse, or whose cell count or areas disagree with the sums of its cell types.
  StatSection findStatSection(const std::string& module) const;

private:
  std::vector<std::string> lines_;
};

}  // namespace tavlo::check
