// ----------------------------------------------------------------------------
// TemporaryFolder.h
// Fresh test folder, removed at the end
// ----------------------------------------------------------------------------
#pragma once

#include <unistd.h>

#include <atomic>
#include <filesystem>
#include <string>
#include <system_error>

namespace tavlo::test {

// A fresh folder tavlo_STEM_PID_N under the system's temporary folder, where N counts the folders that this
// process made, so that no two tests or workers share one. Its path is canonical, and it is removed with
// everything in it at the end of the test.
class TemporaryFolder {
public:
  explicit TemporaryFolder(const std::string& stem) {
    static std::atomic<int> counter{0};
    path_ = std::filesystem::temp_directory_path() /
            ("tavlo_" + stem + "_" + std::to_string(::getpid()) + "_" + std::to_string(counter++));
    std::filesystem::remove_all(path_);
    std::filesystem::create_directories(path_);
    path_ = std::filesystem::canonical(path_);
  }
  ~TemporaryFolder() {
    std::error_code error;
    std::filesystem::remove_all(path_, error);
  }
  TemporaryFolder(const TemporaryFolder&) = delete;
  TemporaryFolder& operator=(const TemporaryFolder&) = delete;

  const std::filesystem::path& path() const { return path_; }

private:
  std::filesystem::path path_;
};

}  // namespace tavlo::test
