// ----------------------------------------------------------------------------
// RunConfigTest.cpp
// Tests of run configurations and their written libraries
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <climits>
#include <filesystem>
#include <string>

#include <unistd.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "flow/RunConfig.h"
#include "flow/WrittenLibraries.h"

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
  for (const std::string extra : {"label = 3\n", "label = \"a/b\"\n", "label = \"\"\n", "netlists = 3\n",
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
  for (const std::string extra :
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

// Monte Carlo

TEST(RunConfig, SampleRunsFiftyMonteCarloSamplesAt0v40) {
  auto config = RunConfig::read(sourceFolder / "runs" / "sample.toml");
  ASSERT_TRUE(config.monteCarlo.has_value());
  const auto& request = *config.monteCarlo;
  EXPECT_EQ(request.seed, 20261);
  EXPECT_EQ(request.samples, 50);
  EXPECT_EQ(request.temperature, 25);
  EXPECT_EQ(request.supplies, (std::vector<double>{0.4}));
  EXPECT_EQ(request.libraries, (std::vector<std::string>{"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}));
  EXPECT_EQ(request.cornerNames(), (std::vector<std::string>{"tt_025C_0v40"}));
  EXPECT_EQ(request.replay, 10);
}

TEST(RunConfig, MonteCarloRunCoversTheWholeGrid) {
  auto config = RunConfig::read(sourceFolder / "runs" / "montecarlo.toml");
  ASSERT_TRUE(config.monteCarlo.has_value());
  const auto& request = *config.monteCarlo;
  EXPECT_EQ(request.seed, 20261);
  EXPECT_EQ(request.samples, 200);
  EXPECT_EQ(request.replay, 200);
  EXPECT_EQ(request.temperature, 25);
  ASSERT_EQ(request.supplies.size(), 10u);
  EXPECT_EQ(request.supplies.front(), 0.4);
  EXPECT_EQ(request.supplies.back(), 0.625);
  EXPECT_EQ(request.libraries, (std::vector<std::string>{"sky130_fd_sc_hd", "sky130_fd_sc_hdll"}));
  auto corners = request.cornerNames();
  EXPECT_EQ(corners.front(), "tt_025C_0v40");
  EXPECT_EQ(corners.back(), "tt_025C_0v625");
}

namespace {

// Both kit libraries with failure cells, margins at 25 C, and a [montecarlo] of the given keys
std::string monteCarloConfig(const std::string& keys,
                             const std::string& margins = "[margins]\ntemperatures = [25]\n") {
  return "name = \"t\"\n"
         "[[library]]\nname = \"sky130_fd_sc_hd\"\nlimits = \"x.toml\"\nfailure_cells = [\"inv_1\"]\n"
         "[[library]]\nname = \"sky130_fd_sc_hdll\"\nlimits = \"x.toml\"\nfailure_cells = [\"inv_1\"]\n"
         "[[library]]\nname = \"sky130_fd_sc_hd\"\nlabel = \"given\"\nnetlists = \"build/extracted\"\n"
         "limits = \"x.toml\"\ncells = [\"inv_1\"]\ncorners = [\"tt_025C_1v80\"]\n" +
         margins + "[montecarlo]\n" + keys;
}

std::string monteCarloKeys(const std::string& seed, const std::string& samples, const std::string& temperature,
                           const std::string& supplies, const std::string& libraries) {
  return "seed = " + seed + "\nsamples = " + samples + "\ntemperature = " + temperature + "\nsupplies = " + supplies +
         "\nlibraries = " + libraries + "\n";
}

const std::string bothLibraries = "[\"sky130_fd_sc_hd\", \"sky130_fd_sc_hdll\"]";

// The message of the error that reading throws, or "no error"
std::string readError(const std::string& name, const std::string& text) {
  ConfigFile file(name, text);
  try {
    RunConfig::read(file.path());
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

}  // namespace

TEST(RunConfig, MonteCarloAtEachLimit) {
  ConfigFile file("montecarlo_limits",
                  monteCarloConfig(monteCarloKeys("1", "2", "25", "[0.625, 0.4]", "[\"sky130_fd_sc_hdll\"]")));
  auto request = *RunConfig::read(file.path()).monteCarlo;
  EXPECT_EQ(request.seed, 1);
  EXPECT_EQ(request.samples, 2);
  EXPECT_EQ(request.supplies, (std::vector<double>{0.625, 0.4}));
  EXPECT_EQ(request.libraries, (std::vector<std::string>{"sky130_fd_sc_hdll"}));
  EXPECT_EQ(request.replay, 2);

  // Replay of one sample and of every sample
  ConfigFile one("montecarlo_replay_one",
                 monteCarloConfig(monteCarloKeys("1", "2", "25", "[0.4]", bothLibraries) + "replay = 1\n"));
  EXPECT_EQ(RunConfig::read(one.path()).monteCarlo->replay, 1);
  ConfigFile every("montecarlo_replay_every",
                   monteCarloConfig(monteCarloKeys("1", "2", "25", "[0.4]", bothLibraries) + "replay = 2\n"));
  EXPECT_EQ(RunConfig::read(every.path()).monteCarlo->replay, 2);

  // The last seed INT_MAX
  ConfigFile highest("montecarlo_highest",
                     monteCarloConfig(monteCarloKeys(std::to_string(INT_MAX - 1), "2", "25", "[0.4]", bothLibraries)));
  EXPECT_EQ(RunConfig::read(highest.path()).monteCarlo->seed, INT_MAX - 1);
}

// Each case names the text that its message must hold
TEST(RunConfig, GarbledMonteCarloThrowsNamingTheCause) {
  const std::string good = "[0.4]";
  struct Case {
    std::string name;
    std::string text;
    std::string cause;
  };
  std::vector<Case> cases{
      {"zero_samples", monteCarloConfig(monteCarloKeys("20261", "0", "25", good, bothLibraries)), "samples is 0"},
      {"one_sample", monteCarloConfig(monteCarloKeys("20261", "1", "25", good, bothLibraries)), "samples is 1"},
      {"negative_seed", monteCarloConfig(monteCarloKeys("-1", "50", "25", good, bothLibraries)), "seed is -1"},
      {"seed_past_int_max",
       monteCarloConfig(monteCarloKeys(std::to_string(INT_MAX - 1), "3", "25", good, bothLibraries)),
       "seed plus samples passes 2147483647"},
      {"seed_past_int_max_alone",
       monteCarloConfig(monteCarloKeys(std::to_string(1LL + INT_MAX), "2", "25", good, bothLibraries)),
       "seed is 2147483648"},
      {"fractional_seed", monteCarloConfig(monteCarloKeys("20261.5", "50", "25", good, bothLibraries)),
       "seed must be a whole number"},
      {"quoted_seed", monteCarloConfig(monteCarloKeys("\"20261\"", "50", "25", good, bothLibraries)),
       "seed must be a whole number"},
      {"unknown_library",
       monteCarloConfig(monteCarloKeys("20261", "50", "25", good, "[\"sky130_fd_sc_hd\", \"nokit\"]")),
       "unknown library nokit"},
      {"library_twice",
       monteCarloConfig(monteCarloKeys("20261", "50", "25", good, "[\"sky130_fd_sc_hdll\", \"sky130_fd_sc_hdll\"]")),
       "library sky130_fd_sc_hdll is listed twice"},
      {"given_netlists", monteCarloConfig(monteCarloKeys("20261", "50", "25", good, "[\"given\"]")),
       "library given has given netlists"},
      {"supply_off_grid", monteCarloConfig(monteCarloKeys("20261", "50", "25", "[0.41]", bothLibraries)),
       "supply 0.41 V is not on the grid"},
      {"supply_twice", monteCarloConfig(monteCarloKeys("20261", "50", "25", "[0.4, 0.45, 0.4]", bothLibraries)),
       "supply 0.4 V is listed twice"},
      {"temperature_not_in_margins", monteCarloConfig(monteCarloKeys("20261", "50", "125", good, bothLibraries)),
       "temperature 125 C is not one of [margins]"},
      {"no_margins", monteCarloConfig(monteCarloKeys("20261", "50", "25", good, bothLibraries), ""),
       "needs [margins]"},
      {"replay_past_samples",
       monteCarloConfig(monteCarloKeys("20261", "50", "25", good, bothLibraries) + "replay = 51\n"),
       "replay is 51, more than the 50 samples"},
      {"replay_zero", monteCarloConfig(monteCarloKeys("20261", "50", "25", good, bothLibraries) + "replay = 0\n"),
       "replay is 0"},
      {"unknown_key", monteCarloConfig(monteCarloKeys("20261", "50", "25", good, bothLibraries) + "sample = 3\n"),
       "unknown key sample"}};
  for (const auto& entry : cases) {
    auto message = readError("montecarlo_" + entry.name, entry.text);
    EXPECT_NE(message.find("[montecarlo]"), std::string::npos) << entry.name << ": " << message;
    EXPECT_NE(message.find(entry.cause), std::string::npos) << entry.name << ": " << message;
  }
}

// ngspice ignores `setseed 0` with a warning, which fails no deck, so sample 0 would run on whatever seed
// the simulator held
TEST(RunConfig, MonteCarloSeedZeroThrows) {
  auto message =
      readError("montecarlo_seed_zero", monteCarloConfig(monteCarloKeys("0", "50", "25", "[0.4]", bothLibraries)));
  EXPECT_NE(message.find("seed is 0"), std::string::npos) << message;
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
