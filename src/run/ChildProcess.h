// ----------------------------------------------------------------------------
// ChildProcess.h
// Runs one program without a shell and keeps its output
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace tavlo::run {

struct ProcessResult {
  bool started = false;      // false if the program could not be executed
  std::string startError;    // why it could not be executed
  std::string output;        // standard output and standard error merged
  int exitStatus = -1;       // exit code, or 128 + signal number
  int signal = 0;            // signal that ended the program, 0 if it exited
  long peakMemoryKilobytes = 0;  // largest resident set of the program, as wait4 reports it
  double seconds = 0;        // wall time from start to exit, reported and never a limit
};

// Variables set in the child's environment, each over any inherited variable of the same name
using EnvironmentSettings = std::vector<std::pair<std::string, std::string>>;

// Runs arguments[0] (looked up in PATH) in workingFolder with standard input from /dev/null and waits for it.
// Standard output and standard error share one pipe, as `>FILE 2>&1` would, which keeps the order of the
// program's writes. When outputFile is not empty the output is also written there as it arrives. The child
// inherits this process's environment with the settings applied.
ProcessResult runProcess(const std::vector<std::string>& arguments,
                         const std::filesystem::path& workingFolder,
                         const std::filesystem::path& outputFile,
                         const EnvironmentSettings& environment = {});

}  // namespace tavlo::run
