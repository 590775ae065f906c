// ----------------------------------------------------------------------------
// RunConfigTest.cpp
// Tests of run configurations and their written libraries
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include <unistd.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "tavlo/RunConfig.h"
#include "tavlo/WrittenLibraries.h"

namespace {

using tavlo::Error;
using tavlo::RunConfig;

const std::filesystem::path sourceFolder = TAVLO_SOURCE_DIR;

// One configuration file in the system's temporary folder, removed at the end of the test
class ConfigFile {
public:
  ConfigFile(const std::string& name, const std::string& text)
      : path_(std::filesystem::temp_directory_path() /
              ("tavlo-config-test-" + std::to_string(getpid()) + "-" + name + ".toml")) {
    tavlo::writeTextFile(path_, text);
  }
  ~ConfigFile() { std::filesystem::remove(path_); }
  const std::filesystem::path& path() const { return path_; }

private:
  std::filesystem::path path_;
};

std::string library(const std::string& extra) {
  return "[[library]]\nname = \"sky130_fd_sc_hd\"\ncells = [\"inv_1\"]\ncorners = [\"tt_025C_1v80\"]\n"
         "limits = \"signoff/sample_hd.limits.toml\"\n" + extra;
}

// Reading

TEST(RunConfig, SampleHasThreeLibrariesWithTheirLabels) {
  auto config = RunConfig::read(sourceFolder / "runs" / "sample.toml");
  EXPECT_EQ(config.name, "sample");
  ASSERT_EQ(config.libraries.size(), 3u);
  EXPECT_EQ(config.libraries[0].label, "sky130_fd_sc_hd");
  EXPECT_TRUE(config.libraries[0].netlists.empty());
  EXPECT_EQ(config.libraries[1].label, "sky130_fd_sc_hdll");
  EXPECT_EQ(config.libraries[2].name, "sky130_fd_sc_hd");
  EXPECT_EQ(config.libraries[2].label, "sky130_fd_sc_hd_extracted");
  EXPECT_EQ(config.libraries[2].netlists, std::filesystem::path("build/extracted"));
  EXPECT_EQ(config.libraries[2].libertyFile("build/sample", "tt_025C_1v80"),
            std::filesystem::path("build/sample/lib/sky130_fd_sc_hd_extracted/tt_025C_1v80.lib"));
}

TEST(RunConfig, LabelDefaultsToTheName) {
  ConfigFile file("default", "name = \"t\"\n" + library(""));
  EXPECT_EQ(RunConfig::read(file.path()).libraries[0].label, "sky130_fd_sc_hd");
}

TEST(RunConfig, TwoLibrariesWritingOneFolderThrow) {
  ConfigFile file("twice", "name = \"t\"\n" + library("") + library(""));
  EXPECT_THROW(RunConfig::read(file.path()), Error);
  ConfigFile labelled("labelled", "name = \"t\"\n" + library("") + library("label = \"other\"\n"));
  EXPECT_EQ(RunConfig::read(labelled.path()).libraries.size(), 2u);
}

TEST(RunConfig, GarbledKeysThrow) {
  for (const std::string& extra : {"label = 3\n", "label = \"a/b\"\n", "label = \"\"\n", "netlists = 3\n",
                                   "netlists = \"\"\n", "cell = [\"inv_1\"]\n"}) {
    ConfigFile file("garbled", "name = \"t\"\n" + library(extra));
    EXPECT_THROW(RunConfig::read(file.path()), Error) << extra;
  }
  ConfigFile broken("broken", "name = \"t\"\n[[library]\n");
  EXPECT_THROW(RunConfig::read(broken.path()), Error);
  EXPECT_THROW(RunConfig::read("no_such_run.toml"), Error);
}

TEST(RunConfig, UnknownKitLibraryThrowsWhenListed) {
  ConfigFile file("nokit", "name = \"t\"\n[[library]]\nname = \"nokit\"\ncells = [\"inv_1\"]\n"
                           "corners = [\"tt_025C_1v80\"]\nlimits = \"x.toml\"\n");
  auto config = RunConfig::read(file.path());
  EXPECT_THROW(tavlo::writtenLibraries(sourceFolder, config), Error);
}

TEST(RunConfig, SampleRunsMarginsAndFailures) {
  auto config = RunConfig::read(sourceFolder / "runs" / "sample.toml");
  ASSERT_TRUE(config.margins.has_value());
  EXPECT_EQ(config.margins->temperatures, (std::vector<double>{25, 125}));
  ASSERT_TRUE(config.failures.has_value());
  EXPECT_EQ(config.failures->corners, (std::vector<std::string>{"tt_025C_0v40", "tt_025C_0v60"}));
  EXPECT_EQ(config.libraries[0].failureCells, (std::vector<std::string>{"inv_1", "nand2_1", "dlxtp_1", "dlxtn_1"}));
  EXPECT_EQ(config.libraries[1].failureCells, (std::vector<std::string>{"inv_1", "nand2_1", "dlxtn_1"}));
  EXPECT_TRUE(config.libraries[2].failureCells.empty());
}

TEST(RunConfig, LibraryWithOnlyFailureCells) {
  ConfigFile file("failures_only", "name = \"t\"\n[[library]]\nname = \"sky130_fd_sc_hd\"\nlimits = \"x.toml\"\n"
                                   "failure_cells = [\"inv_1\"]\n[margins]\ntemperatures = [25]\n"
                                   "[failures]\ncorners = [\"tt_025C_0v40\"]\n");
  auto config = RunConfig::read(file.path());
  EXPECT_TRUE(config.libraries[0].cells.empty());
  EXPECT_TRUE(config.libraries[0].corners.empty());
  EXPECT_TRUE(tavlo::writtenLibraries(sourceFolder, config).empty());
}

TEST(RunConfig, GarbledMarginsAndFailuresThrow) {
  for (const std::string& extra :
       {"[margins]\ntemperatures = []\n", "[margins]\ntemperatures = [\"hot\"]\n",
        "[margins]\ntemperatures = [25]\nsupplies = [0.4]\n", "[failures]\ncorners = [\"tt_025C_0v40\"]\n",
        "[margins]\ntemperatures = [25]\n[failures]\ncorners = []\n", "margins = 3\n"}) {
    ConfigFile file("garbled_stage", "name = \"t\"\n" + extra + library(""));
    EXPECT_THROW(RunConfig::read(file.path()), Error) << extra;
  }
  ConfigFile cellsOnly("cells_only", "name = \"t\"\n[[library]]\nname = \"sky130_fd_sc_hd\"\nlimits = \"x\"\n"
                                     "cells = [\"inv_1\"]\n");
  EXPECT_THROW(RunConfig::read(cellsOnly.path()), Error);
  ConfigFile neither("neither", "name = \"t\"\n[[library]]\nname = \"sky130_fd_sc_hd\"\nlimits = \"x\"\n");
  EXPECT_THROW(RunConfig::read(neither.path()), Error);
}

// Written libraries

TEST(WrittenLibraries, KitAndGivenNetlists) {
  auto config = RunConfig::read(sourceFolder / "runs" / "sample.toml");
  auto libraries = tavlo::writtenLibraries("project", config);
  ASSERT_EQ(libraries.size(), 3u);
  EXPECT_EQ(libraries[1].netlists.at("sky130_fd_sc_hdll__nand2_1"),
            std::filesystem::path("project/build/sample/netlists/sky130_fd_sc_hdll__nand2_1.spice"));
  EXPECT_EQ(libraries[2].netlists.at("sky130_fd_sc_hd__inv_1"),
            std::filesystem::path("project/build/extracted/sky130_fd_sc_hd__inv_1.spice"));
  EXPECT_EQ(libraries[2].corners.at(0).liberty,
            std::filesystem::path("project/build/sample/lib/sky130_fd_sc_hd_extracted/tt_025C_1v80.lib"));
  EXPECT_EQ(libraries[0].cells, (std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                                                          "sky130_fd_sc_hd__buf_1"}));
}

}  // namespace
