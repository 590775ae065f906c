// ----------------------------------------------------------------------------
// ReplayCheckTest.cpp
// Replay verdicts and the margin recount
// ----------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

#include "check/ReplayCheck.h"
#include "common/Error.h"
#include "common/TextFile.h"

using namespace tavlo;
using check::ReplayCheck;

namespace {

// Cases of inv_1 at 0.40 V: sample 0 passes, sample 1 fails output high at a level of 0.37 V
const std::filesystem::path cases = std::filesystem::path(TAVLO_SOURCE_DIR) / "tests" / "cases" / "replay";

std::filesystem::path scratch(const std::string& name) {
  auto folder = std::filesystem::temp_directory_path() / ("tavlo_replay_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  return folder / name;
}

// A copy of a case with one text replaced, which must occur
std::filesystem::path edited(const std::string& file, const std::string& from, const std::string& to,
                             const std::string& name) {
  std::string text = readTextFile(cases / file);
  auto place = text.find(from);
  EXPECT_NE(place, std::string::npos) << from;
  if (place != std::string::npos)
    text.replace(place, from.size(), to);
  auto path = scratch(name);
  writeTextFile(path, text);
  return path;
}

check::ReplayComparison compareFiles(const std::filesystem::path& loopedSamples,
                                     const std::filesystem::path& replayedSamples,
                                     const std::filesystem::path& loopedPhases,
                                     const std::filesystem::path& replayedPhases) {
  return ReplayCheck::compare(ReplayCheck::readVerdicts(loopedSamples), ReplayCheck::readVerdicts(replayedSamples),
                              ReplayCheck::readPhases(loopedPhases), ReplayCheck::readPhases(replayedPhases),
                              cases / "margins.csv");
}

check::ReplayComparison compareWith(const std::filesystem::path& loopedSamples,
                                    const std::filesystem::path& loopedPhases) {
  return compareFiles(loopedSamples, cases / "replay_samples.csv", loopedPhases, cases / "replay_phases.csv");
}

}  // namespace

TEST(ReplayCheck, IdenticalRunsPassWithAFailingSample) {
  auto comparison = compareWith(cases / "looped_samples.csv", cases / "looped_phases.csv");
  EXPECT_TRUE(comparison.passed()) << (comparison.misses.empty() ? "" : comparison.misses[0].what);
  EXPECT_EQ(comparison.verdicts, 4);
  EXPECT_EQ(comparison.phases, 4);
  EXPECT_EQ(comparison.samples, 2);
  EXPECT_LT(comparison.worstMargin, 1e-9);
}

// One verdict differs, in a passing and in a failing sample
TEST(ReplayCheck, OneDifferingSampleFails) {
  auto passToFail = compareFiles(cases / "looped_samples.csv",
                                 edited("replay_samples.csv", "0,20261,pass,,0.0145752037",
                                        "0,20261,fail,A=0,0.0145752037", "replay_pass_to_fail.csv"),
                                 cases / "looped_phases.csv", cases / "replay_phases.csv");
  EXPECT_FALSE(passToFail.passed());
  EXPECT_EQ(passToFail.differing, 1);
  auto failToPass = compareFiles(cases / "looped_samples.csv",
                                 edited("replay_samples.csv", "1,20262,fail,A=0,-0.0153637963",
                                        "1,20262,pass,,-0.0153637963", "replay_fail_to_pass.csv"),
                                 cases / "looped_phases.csv", cases / "replay_phases.csv");
  EXPECT_FALSE(failToPass.passed());
  EXPECT_EQ(failToPass.differing, 1);
}

TEST(ReplayCheck, ReplayedSampleMissingFromTheLoopedResultsFails) {
  auto looped = edited("looped_samples.csv", "inv_1,output high,tt_025C_0v40,0.4,1,20262,fail,A=0,-0.0153637963\n",
                       "", "looped_without_sample1.csv");
  auto comparison = compareWith(looped, cases / "looped_phases.csv");
  ASSERT_FALSE(comparison.passed());
  EXPECT_NE(comparison.misses[0].what.find("missing from the looped results"), std::string::npos);
}

TEST(ReplayCheck, GarbledOrMissingFilesThrow) {
  EXPECT_THROW(ReplayCheck::readVerdicts(edited("replay_samples.csv", ",pass,,0.01477792978", ",passed,,0.01477792978",
                                                "verdict_word.csv")),
               Error);
  EXPECT_THROW(ReplayCheck::readVerdicts(edited("replay_samples.csv", "0,20261,pass,,0.01477792978",
                                                "0,20261,pass,0.01477792978", "ragged.csv")),
               Error);
  EXPECT_THROW(ReplayCheck::readPhases(edited("replay_phases.csv", ",A=0,high,0.399939", ",A=0,up,0.399939",
                                              "expected_word.csv")),
               Error);
  EXPECT_THROW(ReplayCheck::readPhases(edited("replay_phases.csv", "0.399939", "0.39x", "level_text.csv")), Error);
  EXPECT_THROW(ReplayCheck::readVerdicts(scratch("absent.csv")), Error);
  auto twice = scratch("twice.csv");
  writeTextFile(twice, readTextFile(cases / "replay_samples.csv") +
                           "inv_1,output low,tt_025C_0v40,0.4,0,20261,pass,,0.01477792978\n");
  EXPECT_THROW(ReplayCheck::readVerdicts(twice), Error);
  EXPECT_THROW(ReplayCheck::findLevels(cases / "margins.csv", 0.45, 25), Error);
}

// A looped margin 1.1 mV off fails and 0.9 mV off passes, in a passing and a failing sample, rows in both orders
TEST(ReplayCheck, RecountJustPastOneMillivoltFailsInBothOrders) {
  struct Case {
    std::string from;
    std::string to;
    bool passes;
  };
  std::vector<Case> list{
      {"A=0,high,0.399939,0.0145752037,pass", "A=0,high,0.399939,0.0156752037,pass", false},
      {"A=0,high,0.399939,0.0145752037,pass", "A=0,high,0.399939,0.0154752037,pass", true},
      {"A=0,high,0.37,-0.0153637963,fail", "A=0,high,0.37,-0.0142637963,fail", false},
      {"A=0,high,0.37,-0.0153637963,fail", "A=0,high,0.37,-0.0144637963,fail", true}};
  int index = 0;
  for (const auto& entry : list) {
    auto changed = edited("looped_phases.csv", entry.from, entry.to, "margin_" + std::to_string(index) + ".csv");
    for (bool reverse : {false, true}) {
      // Rows reversed after the header
      std::string text = readTextFile(changed);
      auto ordered = scratch("ordered_" + std::to_string(index) + (reverse ? "_reverse" : "") + ".csv");
      if (reverse) {
        auto header = text.substr(0, text.find('\n') + 1);
        auto body = text.substr(header.size());
        std::vector<std::string> lines;
        size_t start = 0;
        while (start < body.size()) {
          size_t end = body.find('\n', start);
          lines.push_back(body.substr(start, end - start + 1));
          start = end + 1;
        }
        text = header;
        for (auto line = lines.rbegin(); line != lines.rend(); ++line)
          text += *line;
      }
      writeTextFile(ordered, text);
      auto comparison = compareWith(cases / "looped_samples.csv", ordered);
      EXPECT_EQ(comparison.passed(), entry.passes) << entry.to << (reverse ? " reversed" : "");
    }
    ++index;
  }
}

// A looped phase verdict against its margin's sign, for a passing and a failing sample
TEST(ReplayCheck, VerdictAgainstItsMarginSignFails) {
  auto dropped = compareWith(edited("looped_samples.csv", "1,20262,fail,A=0", "1,20262,pass,", "dropped_samples.csv"),
                             edited("looped_phases.csv", "0.37,-0.0153637963,fail", "0.37,-0.0153637963,pass",
                                    "dropped_phases.csv"));
  EXPECT_FALSE(dropped.passed());
  auto invented = compareWith(cases / "looped_samples.csv",
                              edited("looped_phases.csv", "0.399939,0.0145752037,pass", "0.399939,0.0145752037,fail",
                                     "invented_phases.csv"));
  EXPECT_FALSE(invented.passed());
}

// A judge with VOH and VOL exchanged fails the recount where no sample fails
TEST(ReplayCheck, ExchangedJudgeFailsWithoutAnyFailingSample) {
  // Sample 0 alone, whose phases all pass under both judges
  auto looped = edited("looped_phases.csv", "0.399939,0.0145752037,pass", "0.399939,0.3851605443,pass",
                       "exchanged_phases.csv");
  auto replayedSamples = edited("replay_samples.csv",
                                "inv_1,output low,tt_025C_0v40,0.4,1,20262,pass,,0.01477724862\n"
                                "inv_1,output high,tt_025C_0v40,0.4,1,20262,fail,A=0,-0.0153637963\n",
                                "", "replay_sample0.csv");
  auto replayedPhases = edited("replay_phases.csv",
                               "inv_1,output low,tt_025C_0v40,0.4,25,1,20262,1,A=1,low,1.20708e-06,0.01477724862,pass\n"
                               "inv_1,output high,tt_025C_0v40,0.4,25,1,20262,2,A=0,high,0.37,-0.0153637963,fail\n",
                               "", "replay_phases_sample0.csv");
  auto comparison = compareFiles(cases / "looped_samples.csv", replayedSamples, looped, replayedPhases);
  EXPECT_FALSE(comparison.passed());
  EXPECT_EQ(comparison.differing, 0);
}
