// ----------------------------------------------------------------------------
// StaCheckRoot.h
// Made-up project root for checks that run OpenSTA
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <sstream>
#include <string>
#include <utility>

#include <gtest/gtest.h>

#include "flow/RunConfig.h"
#include "flow/RunModelLibrary.h"

#include "TemporaryFolder.h"

namespace tavlo::test {

// A fresh project root holding the source tree's sta/path_delay.tcl, and the run configuration that a check
// reads there. The test writes the rest of the root and the configuration.
class StaCheckRoot {
public:
  using Check = int (*)(const std::filesystem::path& root, const RunConfig& config);

  explicit StaCheckRoot(const std::string& stem) : folder_(stem) {
    const std::filesystem::path source = std::filesystem::path(TAVLO_SOURCE_DIR) / "sta" / "path_delay.tcl";
    std::filesystem::create_directories(path() / "sta");
    std::filesystem::copy_file(source, path() / "sta" / "path_delay.tcl");
  }

  const std::filesystem::path& path() const { return folder_.path(); }
  RunConfig& config() { return config_; }

  // Exit status and standard output of the check on this root
  std::pair<int, std::string> runCheck(Check check) const {
    ::testing::internal::CaptureStdout();
    int status = check(path(), config_);
    return {status, ::testing::internal::GetCapturedStdout()};
  }

private:
  TemporaryFolder folder_;
  RunConfig config_;
};

// The run's model library of a made-up root, as tavlo run writes it before any deck: the root gets the source
// tree's ideal inverter template, whose devices the library holds too
inline void writeRunModels(const std::filesystem::path& root, const RunConfig& config) {
  std::filesystem::create_directories(root / "templates");
  std::filesystem::copy_file(std::filesystem::path(TAVLO_SOURCE_DIR) / "templates" / "ideal_inverter.sp",
                             root / "templates" / "ideal_inverter.sp",
                             std::filesystem::copy_options::overwrite_existing);
  tavlo::writeRunModels(root, config);
}

// The last line of a check's output
inline std::string lastLine(const std::string& text) {
  std::istringstream stream(text);
  std::string line, last;
  while (std::getline(stream, line))
    last = line;
  return last;
}

}  // namespace tavlo::test
