// ----------------------------------------------------------------------------
// ChildProcessTest.cpp
// Environment, memory and time of a child process
// ----------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "run/ChildProcess.h"

namespace tavlo::run {
namespace {

// env prints the child's whole environment, one NAME=VALUE line each
std::string childEnvironment(const EnvironmentSettings& settings) {
  const auto result = runProcess({"env"}, std::filesystem::current_path(), {}, settings);
  if (!result.started || result.exitStatus != 0)
    throw Error("env did not run: " + result.startError + result.output);
  return "\n" + result.output;
}

TEST(ChildProcessTest, SettingReplacesInheritedVariable) {
  ASSERT_EQ(setenv("TAVLO_TEST_SETTING", "inherited", 1), 0);
  ASSERT_EQ(setenv("TAVLO_TEST_KEPT", "kept", 1), 0);

  const std::string set = childEnvironment({{"TAVLO_TEST_SETTING", "set"}, {"TAVLO_TEST_ADDED", "added"}});
  EXPECT_NE(set.find("\nTAVLO_TEST_SETTING=set\n"), std::string::npos) << set;
  EXPECT_EQ(set.find("TAVLO_TEST_SETTING=inherited"), std::string::npos) << set;
  EXPECT_NE(set.find("\nTAVLO_TEST_KEPT=kept\n"), std::string::npos) << set;
  EXPECT_NE(set.find("\nTAVLO_TEST_ADDED=added\n"), std::string::npos) << set;

  const std::string inherited = childEnvironment({});
  EXPECT_NE(inherited.find("\nTAVLO_TEST_SETTING=inherited\n"), std::string::npos) << inherited;
  EXPECT_EQ(inherited.find("TAVLO_TEST_ADDED"), std::string::npos) << inherited;

  unsetenv("TAVLO_TEST_SETTING");
  unsetenv("TAVLO_TEST_KEPT");
}

TEST(ChildProcessTest, SettingWithoutNameThrows) {
  EXPECT_THROW(childEnvironment({{"", "value"}}), Error);
  EXPECT_THROW(childEnvironment({{"A=B", "value"}}), Error);
}

// A child that holds 200 MB reports at least that much and more than one that holds nothing
TEST(ChildProcessTest, PeakMemoryFollowsWhatTheChildHolds) {
  const auto folder = std::filesystem::current_path();
  const auto large = runProcess({"python3", "-c", "block = bytearray(200 * 1000 * 1000); block[::4096] = b'x' * len(block[::4096])"},
                                folder, {});
  const auto small = runProcess({"python3", "-c", "pass"}, folder, {});
  ASSERT_TRUE(large.started && small.started) << large.startError << small.startError;
  ASSERT_EQ(large.exitStatus, 0) << large.output;
  EXPECT_GE(large.peakMemoryKilobytes, 200 * 1000 * 1000 / 1024);
  EXPECT_LT(large.peakMemoryKilobytes, 400 * 1000 * 1000 / 1024);
  EXPECT_LT(small.peakMemoryKilobytes, 100 * 1000 * 1000 / 1024);
  EXPECT_GT(small.peakMemoryKilobytes, 0);
  EXPECT_GT(large.seconds, 0);
}

}  // namespace
}  // namespace tavlo::run
