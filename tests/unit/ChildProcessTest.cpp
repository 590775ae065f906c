// ----------------------------------------------------------------------------
// ChildProcessTest.cpp
// Environment settings of a child process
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

}  // namespace
}  // namespace tavlo::run
