// ----------------------------------------------------------------------------
// FailureStage.h
// tavlo failures: nominal chain and failure benches
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "flow/NominalChain.h"
#include "flow/RunConfig.h"
#include "kit/KitCell.h"
#include "variation/PhaseSequence.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

// One cell, check and supply
struct FailureRow {
  std::string cell;
  std::string check;
  std::string corner;
  double voltage = 0;
  double temperature = 0;
  bool passed = false;
  std::string firstFailingPhase;  // empty when it passed
  double worstMargin = 0;         // V
  std::string worstPhase;
  double phaseTime = 0;           // s
};

struct LibraryFailures {
  std::string library;
  std::vector<ChainResult> chains;
  std::vector<FailureRow> rows;
  std::filesystem::path table;
  std::filesystem::path levels;
};

struct FailureOutcome {
  std::vector<LibraryFailures> libraries;
  int decks = 0;
};

// Runs the nominal chain and the failure benches of every library's failure_cells at the corners of
// [failures], reading tables/margins.csv, which must exist and parse. Writes tables/chain_LIBRARY.csv,
// tables/failures_nominal_LIBRARY.csv and failures/levels_LIBRARY.csv.
FailureOutcome runFailureStage(const std::filesystem::path& root, const RunConfig& config, run::SpiceRunner& runner);

// Report section NUMBER: phase times and every check's verdict
std::string failureReportSection(const FailureOutcome& outcome, int number);

// The cell's bench sequence and output pin, from its kit Liberty
std::pair<variation::PhaseSequence, std::string> benchSequence(const kit::KitCell& cell);

// Column names of the levels file that the levels check reads
const std::vector<std::string>& levelColumns();

// Text that the report and the tables give for where the phase time comes from
extern const char* const kPhaseTimeSource;

}  // namespace tavlo
