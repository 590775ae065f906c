// ----------------------------------------------------------------------------
// ResultCacheTest.cpp
// Include scanning, file digests and the result cache
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <string>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/FileDigest.h"
#include "run/IncludeScanner.h"
#include "run/ResultCache.h"

#include "TemporaryFolder.h"

namespace fs = std::filesystem;
using tavlo::run::FileDigest;
using tavlo::run::IncludeScanner;
using tavlo::run::ResultCache;
using tavlo::test::TemporaryFolder;

namespace {

const std::string spiceinit = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n";

std::string keyOf(const std::string& deck, const fs::path& folder, const std::string& init = spiceinit) {
  return ResultCache::key(deck, init, "ngspice-45", IncludeScanner::scanDeck(deck, folder));
}

}  // namespace

TEST(FileDigestTest, KnownTextAndFile) {
  EXPECT_EQ(tavlo::run::sha256Hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  TemporaryFolder folder("result_cache");
  tavlo::writeTextFile(folder.path() / "a.txt", "abc");
  EXPECT_EQ(FileDigest::of(folder.path() / "a.txt"), tavlo::run::sha256Hex("abc"));
  EXPECT_THROW(FileDigest::of(folder.path() / "absent.txt"), tavlo::Error);
}

TEST(FileDigestTest, SameSizeRewriteInsideOneClockTickChangesTheDigest) {
  TemporaryFolder folder("result_cache");
  const auto file = folder.path() / "a.txt";
  tavlo::writeTextFile(file, "abc");
  const auto first = FileDigest::of(file);
  const auto time = fs::last_write_time(file);
  tavlo::writeTextFile(file, "abd");
  fs::last_write_time(file, time);
  EXPECT_NE(FileDigest::of(file), first);
}

TEST(IncludeScannerTest, FollowsIncludesRecursivelyEachFileOnce) {
  TemporaryFolder folder("result_cache");
  const auto& root = folder.path();
  tavlo::writeTextFile(root / "top.spice", ".include sub/leaf.spice\n.INC \"other.spice\"\n");
  tavlo::writeTextFile(root / "sub" / "leaf.spice", "* leaf\n.include '../other.spice' ; comment\n");
  tavlo::writeTextFile(root / "other.spice", ".include top.spice\nr1 a b 1k\n");
  const std::string deck = "* title .include nothing.spice\n.include " + (root / "top.spice").string() +
                           "\n.include top.spice\n.control\n.include nothing.spice\n.endc\n";
  const auto files = IncludeScanner::scanDeck(deck, root);
  const std::vector<fs::path> expected = {root / "top.spice", root / "sub" / "leaf.spice",
                                          root / "other.spice"};
  EXPECT_EQ(files, expected);
  EXPECT_EQ(IncludeScanner::scanFile(root / "sub" / "leaf.spice"),
            (std::vector<fs::path>{root / "other.spice", root / "top.spice"}));
}

TEST(IncludeScannerTest, LibFollowsOnlyItsSection) {
  TemporaryFolder folder("result_cache");
  const auto& root = folder.path();
  tavlo::writeTextFile(root / "models.lib", "* kit\n.lib tt\n.include tt.spice\n.endl tt\n"
                                            ".lib ss\n.include ss_absent.spice\n.endl ss\n");
  tavlo::writeTextFile(root / "tt.spice", ".lib models.lib ss_more\n");
  const std::string deck = "* title\n.lib \"" + (root / "models.lib").string() + "\" TT\n";
  EXPECT_THROW(IncludeScanner::scanDeck(deck, root), tavlo::Error);  // no section ss_more
  tavlo::writeTextFile(root / "tt.spice", "r1 a b 1k\n");
  const std::vector<fs::path> expected = {root / "models.lib", root / "tt.spice"};
  EXPECT_EQ(IncludeScanner::scanDeck(deck, root), expected);
  EXPECT_THROW(IncludeScanner::scanDeck("* title\n.lib models.lib ss\n", root), tavlo::Error);
  EXPECT_THROW(IncludeScanner::scanDeck("* title\n.lib models.lib ff\n", root), tavlo::Error);
}

TEST(IncludeScannerTest, MissingIncludeThrows) {
  TemporaryFolder folder("result_cache");
  EXPECT_THROW(IncludeScanner::scanDeck("* title\n.include absent.spice\n", folder.path()), tavlo::Error);
  tavlo::writeTextFile(folder.path() / "top.spice", ".include absent.spice\n");
  EXPECT_THROW(IncludeScanner::scanDeck("* title\n.include top.spice\n", folder.path()), tavlo::Error);
  EXPECT_THROW(IncludeScanner::scanFile(folder.path() / "absent.spice"), tavlo::Error);
}

TEST(IncludeScannerTest, GarbledCardThrows) {
  TemporaryFolder folder("result_cache");
  tavlo::writeTextFile(folder.path() / "a.spice", "");
  for (const char* deck : {"* t\n.include\n", "* t\n.include \"a.spice\n", "* t\n.include a.spice b.spice\n",
                           "* t\n.lib a.spice tt extra\n", "* t\n.endl\n", "* t\n.lib tt\n"})
    EXPECT_THROW(IncludeScanner::scanDeck(deck, folder.path()), tavlo::Error) << deck;
}

TEST(ResultCacheTest, KeyFollowsIncludedFiles) {
  TemporaryFolder folder("result_cache");
  const auto& root = folder.path();
  tavlo::writeTextFile(root / "cell.spice", ".include models/leaf.spice\n");
  tavlo::writeTextFile(root / "models" / "leaf.spice", "r1 a b 1k\n");
  const std::string deck = "* title\n.include " + (root / "cell.spice").string() + "\nv1 a 0 1\n.end\n";

  // Equal inputs
  const auto first = keyOf(deck, root);
  EXPECT_EQ(first.size(), 64u);
  EXPECT_EQ(keyOf(deck, root), first);

  // A directly included file
  tavlo::writeTextFile(root / "cell.spice", ".include models/leaf.spice\n* changed\n");
  const auto second = keyOf(deck, root);
  EXPECT_NE(second, first);

  // A file included by an included file, same size and same time
  const auto time = fs::last_write_time(root / "models" / "leaf.spice");
  tavlo::writeTextFile(root / "models" / "leaf.spice", "r1 a b 2k\n");
  fs::last_write_time(root / "models" / "leaf.spice", time);
  const auto third = keyOf(deck, root);
  EXPECT_NE(third, second);
  EXPECT_NE(third, first);

  // The .spiceinit text, the version and the deck text
  EXPECT_NE(keyOf(deck, root, spiceinit + "set ngbehavior=ps\n"), third);
  EXPECT_NE(ResultCache::key(deck, spiceinit, "ngspice-44", IncludeScanner::scanDeck(deck, root)), third);
  EXPECT_NE(keyOf(deck + "* more\n", root), third);
  EXPECT_EQ(keyOf(deck, root), third);
}

TEST(ResultCacheTest, StoresAndLoads) {
  TemporaryFolder folder("result_cache");
  const ResultCache cache(folder.path() / "cache");
  const auto key = tavlo::run::sha256Hex("deck");
  EXPECT_FALSE(cache.load(key).has_value());
  cache.store(key, "output\n");
  EXPECT_EQ(cache.load(key).value(), "output\n");
  EXPECT_TRUE(fs::exists(folder.path() / "cache" / (key + ".txt")));
  cache.store(key, "second\n");
  EXPECT_EQ(cache.load(key).value(), "second\n");
  EXPECT_EQ(std::distance(fs::directory_iterator(folder.path() / "cache"), fs::directory_iterator()), 1);
  EXPECT_THROW(cache.load("../escape"), tavlo::Error);
  EXPECT_THROW(cache.store(key.substr(1), "x"), tavlo::Error);
}
