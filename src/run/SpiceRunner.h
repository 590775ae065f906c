// ----------------------------------------------------------------------------
// SpiceRunner.h
// Pool of ngspice workers with a result cache
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "run/ResultParser.h"

namespace tavlo::run {

struct DeckJob {
  std::string name;        // unique within one run, used as a file stem
  std::string text;        // complete ngspice input
  int expectedPoints = 0;  // points 0..expectedPoints-1 must each echo one result line
};

struct DeckOutcome {
  std::string name;
  std::string output;      // merged standard output and standard error of ngspice, or the cached copy
  int exitStatus = -1;     // exit code, 128 + signal number, or -1 if ngspice did not run
  bool fromCache = false;
  long peakMemoryKilobytes = 0;  // of the ngspice process; 0 from the cache
  double seconds = 0;            // wall time of the ngspice process; 0 from the cache
  DeckResult result;
};

// "deck NAME failed" with every error line of its output
std::string describeFailure(const DeckOutcome& outcome);

class SpiceRunner {
public:
  // workers <= 0 means every core that the process may run on
  SpiceRunner(std::filesystem::path workFolder, std::filesystem::path cacheFolder, int workers);

  // Runs every deck once, ngspice -b NAME.sp in workFolder/wK/, and returns the outcomes in the order of
  // jobs. A deck with a missing include, or whose ngspice cannot start, exits non-zero or is ended by a
  // signal, is a failed deck. Throws tavlo::Error for a duplicate or unusable name and for a failure of the
  // work folders or the cache.
  std::vector<DeckOutcome> run(const std::vector<DeckJob>& jobs, const std::string& stage);

  int workers() const { return workers_; }

  // A file as a deck in workFolder/wK/ includes it: relative to the worker folders, so that decks read the
  // same in any copy of the project, and so do their cache keys
  static std::filesystem::path includePath(const std::filesystem::path& file, const std::filesystem::path& workFolder);

  // Cores in the process's affinity mask
  static int usableCores();

  // The exact .spiceinit text of every worker folder
  static const std::string& spiceinitText();

private:
  std::filesystem::path workFolder_;
  std::filesystem::path cacheFolder_;
  int workers_;
};

}  // namespace tavlo::run
