// ----------------------------------------------------------------------------
// IncludeLayersTest.cpp
// The order of folders that includes must follow
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/IncludeLayers.h"

using namespace tavlo;

namespace {

const std::filesystem::path kCases = TAVLO_TEST_CASES;

std::string describe(const std::vector<IncludeProblem>& problems) {
  std::string text;
  for (const auto& problem : problems)
    text += problem.file.string() + ":" + std::to_string(problem.line) + " " + problem.include + ": " +
            problem.reason + "\n";
  return text;
}

}  // namespace

// The project's own tree
TEST(IncludeLayers, SourceTreeFollowsTheOrder) {
  auto problems = IncludeLayers::findProblems(std::filesystem::path(TAVLO_SOURCE_DIR) / "src");
  EXPECT_TRUE(problems.empty()) << describe(problems);
}

TEST(IncludeLayers, IncludeDownwardPassesAndUpwardFails) {
  EXPECT_TRUE(IncludeLayers::findProblems(kCases / "layering" / "src").empty());
  auto problems = IncludeLayers::findProblems(kCases / "layering_up" / "src");
  ASSERT_EQ(problems.size(), 1u) << describe(problems);
  EXPECT_EQ(problems[0].file, std::filesystem::path("kit/Reader.h"));
  EXPECT_EQ(problems[0].line, 3);
  EXPECT_EQ(problems[0].include, "deck/Writer.h");
}

TEST(IncludeLayers, IncludeThatCannotBePlacedFails) {
  auto problems = IncludeLayers::findProblems(kCases / "layering_unknown" / "src");
  ASSERT_EQ(problems.size(), 1u) << describe(problems);
  EXPECT_NE(problems[0].reason.find("gadget"), std::string::npos);
  EXPECT_THROW(IncludeLayers::findProblems(kCases / "no_such_folder"), Error);
}

TEST(IncludeLayers, LayersInOrder) {
  EXPECT_LT(IncludeLayers::findLayer("common"), IncludeLayers::findLayer("netlist"));
  EXPECT_EQ(IncludeLayers::findLayer("run"), IncludeLayers::findLayer("liberty"));
  EXPECT_LT(IncludeLayers::findLayer("kit"), IncludeLayers::findLayer("deck"));
  EXPECT_EQ(IncludeLayers::findLayer("measure"), IncludeLayers::findLayer("margins"));
  EXPECT_LT(IncludeLayers::findLayer("variation"), IncludeLayers::findLayer("check"));
  EXPECT_LT(IncludeLayers::findLayer("flow"), IncludeLayers::findLayer("tavlo"));
  EXPECT_EQ(IncludeLayers::findLayer("gadget"), -1);
}
