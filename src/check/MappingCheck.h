// ----------------------------------------------------------------------------
// MappingCheck.h
// Yosys maps one design onto one Liberty file
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "check/YosysLog.h"
#include "run/ChildProcess.h"

namespace tavlo::check {

// The design and the Yosys script template that maps it
struct MappingDesign {
  std::filesystem::path script;  // synth/mapping.ys, with {{design}}, {{top}} and {{liberty}}
  std::filesystem::path design;  // designs/mapping_sample.v
  std::string top;               // mapping_sample
};

// One cell of a Liberty file, as Tavlo's own reader reads it
struct LibertyCell {
  std::string name;
  double area = 0;
};

struct MappingOutcome {
  std::filesystem::path liberty;
  std::filesystem::path log;                 // the yosys log; empty when the Liberty file is missing
  std::optional<std::vector<LibertyCell>> libertyCells;  // missing when the file could not be read
  std::optional<StatSection> stat;           // missing when the log holds no parsed stat section
  std::vector<std::string> unmappedCells;    // cell types of the stat section that the Liberty lacks
  std::vector<std::string> warnings;         // whole log lines
  std::vector<std::string> failures;         // reasons; none for a pass

  bool passed() const { return failures.empty(); }
  long count(const std::string& cellType) const;  // 0 for a type the stat section does not list
};

// A pass needs Tavlo's reader to read the Liberty file, yosys to exit 0, the top module's stat section to
// be parsed, at least one cell, every cell type to be a cell of the Liberty file, a chip area equal to the
// cell counts times the Liberty's areas, and no log line holding "warning" in any case.
class MappingCheck {
public:
  explicit MappingCheck(MappingDesign design, std::string yosysProgram = "yosys");

  // Runs yosys -s workFolder/NAME.ys with its log in workFolder/NAME.log. A missing Liberty file fails
  // without a yosys run.
  MappingOutcome check(const std::filesystem::path& liberty, const std::filesystem::path& workFolder,
                       const std::string& name) const;

  // Adds the verdict on one yosys run to outcome, judging cell types against outcome.libertyCells when
  // they were read and against the areas that stat found otherwise
  static void judge(MappingOutcome& outcome, const run::ProcessResult& process, const std::string& top);

  // Every cell group of a Liberty file; throws tavlo::Error when it cannot be read
  static std::vector<LibertyCell> readLibertyCells(const std::filesystem::path& liberty);

private:
  std::string scriptText(const std::filesystem::path& liberty) const;

  MappingDesign design_;
  std::string yosysProgram_;
};

}  // namespace tavlo::check
