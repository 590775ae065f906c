// ----------------------------------------------------------------------------
// SpiceRunnerTest.cpp
// Real ngspice runs of a small RC deck through the runner
// ----------------------------------------------------------------------------
#include <sched.h>

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <thread>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/NgspiceVersion.h"
#include "run/SpiceRunner.h"

#include "TemporaryFolder.h"

namespace fs = std::filesystem;
using tavlo::run::DeckJob;
using tavlo::run::SpiceRunner;
using tavlo::test::TemporaryFolder;

namespace {

// Two points of an RC step response; the circuit sits in an included file
std::string rcDeck(const fs::path& circuit) {
  return "* rc runner test\n"
         ".include " + circuit.string() + "\n"
         "v1 a 0 pwl(0 0 1n 1)\n"
         ".control\n"
         "tran 1n 5u\n"
         "meas tran t50 when v(b)=0.5 rise=1\n"
         "echo \"@ deck=rc point=0 t50=$&t50\"\n"
         "destroy all\n"
         "alter c1 2e-9\n"
         "tran 1n 10u\n"
         "meas tran t50 when v(b)=0.5 rise=1\n"
         "echo \"@ deck=rc point=1 t50=$&t50\"\n"
         "destroy all\n"
         ".endc\n"
         ".end\n";
}

// Crossing of 0.5 V for a 1 ns ramp into R C: R C ln 2 plus half the ramp
double expectedCrossing(double capacitance) {
  return 1e3 * capacitance * std::log(2.0) + 0.5e-9;
}

}  // namespace

TEST(SpiceRunnerTest, RunsParsesAndCaches) {
  TemporaryFolder folder("spice_runner");
  const auto circuit = folder.path() / "rc.spice";
  tavlo::writeTextFile(circuit, "r1 a b 1k\nc1 b 0 1n\n");
  SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 1);
  const std::vector<DeckJob> jobs = {{"rc", rcDeck(circuit), 2}};

  // First run simulates
  testing::internal::CaptureStderr();
  const auto first = runner.run(jobs, "test");
  const auto progress = testing::internal::GetCapturedStderr();
  EXPECT_NE(progress.find("[test] decks 1/1 (cached 0) "), std::string::npos) << progress;
  EXPECT_NE(progress.find(" s elapsed\n"), std::string::npos) << progress;
  ASSERT_EQ(first.size(), 1u);
  EXPECT_EQ(first[0].name, "rc");
  EXPECT_EQ(first[0].exitStatus, 0);
  EXPECT_FALSE(first[0].fromCache);
  EXPECT_FALSE(first[0].result.failed) << (first[0].result.errors.empty() ? "" : first[0].result.errors[0]);
  EXPECT_EQ(tavlo::readTextFile(folder.path() / "work" / "w0" / ".spiceinit"),
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n");
  EXPECT_EQ(tavlo::readTextFile(folder.path() / "work" / "w0" / "rc.sp"), jobs[0].text);
  EXPECT_EQ(tavlo::readTextFile(folder.path() / "work" / "w0" / "rc.out"), first[0].output);
  EXPECT_NE(first[0].output.find("Compatibility modes selected: hs a"), std::string::npos);
  const double point0 = first[0].result.points.at(0).value("t50");
  const double point1 = first[0].result.points.at(1).value("t50");
  EXPECT_NEAR(point0, expectedCrossing(1e-9), 1e-4 * expectedCrossing(1e-9));
  EXPECT_NEAR(point1, expectedCrossing(2e-9), 1e-4 * expectedCrossing(2e-9));

  // Second run comes from the cache
  testing::internal::CaptureStderr();
  const auto second = runner.run(jobs, "test");
  EXPECT_NE(testing::internal::GetCapturedStderr().find("[test] decks 1/1 (cached 1) "), std::string::npos);
  EXPECT_TRUE(second[0].fromCache);
  EXPECT_EQ(second[0].exitStatus, 0);
  EXPECT_EQ(second[0].output, first[0].output);
  EXPECT_EQ(second[0].result.points.at(0).value("t50"), point0);

  // A changed included file misses the cache
  tavlo::writeTextFile(circuit, "r1 a b 2k\nc1 b 0 1n\n");
  testing::internal::CaptureStderr();
  const auto third = runner.run(jobs, "test");
  testing::internal::GetCapturedStderr();
  EXPECT_FALSE(third[0].fromCache);
  EXPECT_NEAR(third[0].result.points.at(0).value("t50"), 2 * expectedCrossing(1e-9) - 0.5e-9,
              1e-4 * expectedCrossing(2e-9));
}

TEST(SpiceRunnerTest, FailedDecksKeepTheirOrderAndAreNotCached) {
  TemporaryFolder folder("spice_runner");
  const auto circuit = folder.path() / "rc.spice";
  tavlo::writeTextFile(circuit, "r1 a b 1k\nc1 b 0 1n\n");
  SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 2);
  const std::vector<DeckJob> jobs = {
      {"unknown_subcircuit", "* bad\nx1 a b nosuch\nv1 a 0 1\n.control\nop\n.endc\n.end\n", 1},
      {"missing_include", "* bad\n.include absent.spice\n.end\n", 1},
      {"rc", rcDeck(circuit), 2}};
  for (int round = 0; round < 2; ++round) {
    testing::internal::CaptureStderr();
    const auto outcomes = runner.run(jobs, "test");
    testing::internal::GetCapturedStderr();
    ASSERT_EQ(outcomes.size(), 3u);
    EXPECT_EQ(outcomes[0].name, "unknown_subcircuit");
    EXPECT_EQ(outcomes[0].exitStatus, 1);
    EXPECT_FALSE(outcomes[0].fromCache);
    EXPECT_TRUE(outcomes[0].result.failed);
    EXPECT_EQ(outcomes[0].result.errors.back(), "ngspice exited with status 1");
    EXPECT_TRUE(outcomes[0].result.points.at(0).failed);
    EXPECT_EQ(outcomes[1].name, "missing_include");
    EXPECT_EQ(outcomes[1].exitStatus, -1);
    EXPECT_TRUE(outcomes[1].result.failed);
    EXPECT_TRUE(outcomes[1].result.points.at(0).failed);
    EXPECT_EQ(outcomes[2].name, "rc");
    EXPECT_FALSE(outcomes[2].result.failed);
    EXPECT_EQ(outcomes[2].fromCache, round == 1);
  }
  EXPECT_TRUE(fs::exists(folder.path() / "work" / "w1" / ".spiceinit"));
}

TEST(SpiceRunnerTest, MissingNgspiceFailsTheDeck) {
  TemporaryFolder folder("spice_runner");
  const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  setenv("PATH", folder.path().c_str(), 1);
  SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 1);
  testing::internal::CaptureStderr();
  const auto outcomes = runner.run({{"rc_missing", "* rc\nr1 a 0 1k\n.end\n", 1}}, "test");
  testing::internal::GetCapturedStderr();
  setenv("PATH", path.c_str(), 1);
  EXPECT_TRUE(outcomes[0].result.failed);
  EXPECT_EQ(outcomes[0].exitStatus, -1);
  EXPECT_NE(outcomes[0].result.errors.back().find("ngspice cannot be executed"), std::string::npos);
}

TEST(SpiceRunnerTest, BadJobsThrow) {
  TemporaryFolder folder("spice_runner");
  SpiceRunner runner(folder.path() / "work", folder.path() / "cache", 0);
  EXPECT_EQ(runner.workers(), SpiceRunner::usableCores());
  EXPECT_THROW(runner.run({{"a", "* a\n.end\n", 1}, {"a", "* b\n.end\n", 1}}, "test"), tavlo::Error);
  EXPECT_THROW(runner.run({{"../a", "* a\n.end\n", 1}}, "test"), tavlo::Error);
  EXPECT_THROW(runner.run({{"", "* a\n.end\n", 1}}, "test"), tavlo::Error);
  EXPECT_THROW(runner.run({{"a", "* a\n.end\n", -1}}, "test"), tavlo::Error);
  EXPECT_TRUE(runner.run({}, "test").empty());
}

TEST(NgspiceVersionTest, NamesNgspice45) {
  EXPECT_NE(tavlo::run::ngspiceVersion().find("ngspice-45"), std::string::npos);
}

TEST(SpiceRunner, DefaultWorkersFollowTheAffinityMask) {
  cpu_set_t saved;
  ASSERT_EQ(sched_getaffinity(0, sizeof saved, &saved), 0);
  int first = 0;
  while (!CPU_ISSET(first, &saved))
    ++first;

  // One core allowed gives one worker
  cpu_set_t single;
  CPU_ZERO(&single);
  CPU_SET(first, &single);
  ASSERT_EQ(sched_setaffinity(0, sizeof single, &single), 0);
  int onOne = tavlo::run::SpiceRunner::usableCores();
  ASSERT_EQ(sched_setaffinity(0, sizeof saved, &saved), 0);
  EXPECT_EQ(onOne, 1);
  EXPECT_EQ(tavlo::run::SpiceRunner::usableCores(), CPU_COUNT(&saved));
}
