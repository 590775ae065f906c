// ----------------------------------------------------------------------------
// RunModelsTest.cpp
// Bin filter, device sizes and the run's model library
// ----------------------------------------------------------------------------
#include <algorithm>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "flow/RunModelLibrary.h"
#include "kit/DeviceModelFile.h"
#include "kit/RunModels.h"

#include "TemporaryFolder.h"

using namespace tavlo;

namespace {

const std::filesystem::path kCases = std::filesystem::path(TAVLO_TEST_CASES) / "models";
const char* kNfet = "sky130_fd_pr__nfet_01v8";

// Names of the model cards that a pruned subcircuit kept, in its order
std::vector<std::string> keptModels(const std::string& text) {
  std::vector<std::string> names;
  for (const auto& line : splitLines(text)) {
    auto words = splitWords(line);
    if (words.size() >= 2 && words[0] == ".model")
      names.push_back(words[1]);
  }
  return names;
}

// The device file's text with the nfet's four model cards in reverse order
std::string reversedBins(const std::string& text) {
  auto lines = splitLines(text);
  std::vector<std::vector<std::string>> cards;
  std::vector<std::string> before, after;
  bool inModels = false, done = false;
  for (const auto& line : lines) {
    if (!done && line.rfind(".model nmodel", 0) == 0) {
      inModels = true;
      cards.push_back({line});
    } else if (inModels && !done && line.rfind("+", 0) == 0) {
      cards.back().push_back(line);
    } else {
      if (inModels)
        done = true;
      (inModels ? after : before).push_back(line);
    }
  }
  std::reverse(cards.begin(), cards.end());
  std::string result;
  for (const auto& line : before)
    result += line + "\n";
  for (const auto& card : cards)
    for (const auto& line : card)
      result += line + "\n";
  for (const auto& line : after)
    result += line + "\n";
  return result;
}

std::vector<std::string> sorted(std::vector<std::string> names) {
  std::sort(names.begin(), names.end());
  return names;
}

}  // namespace

// Bin filter

TEST(DeviceModelFile, KeepsBinsOnEitherBoundaryAndDropsThoseOneNanometreAway) {
  std::string text = readTextFile(kCases / "devices.spice");
  for (const auto& file : {kit::DeviceModelFile::parse(text, "as written"),
                           kit::DeviceModelFile::parse(reversedBins(text), "reversed")}) {
    SCOPED_TRACE(file.sourceName());
    EXPECT_EQ(file.binCount(kNfet), 4);

    // 0.65 um is wmax of nmodel.0 and wmin of nmodel.1; 0.15 um is lmin of both
    EXPECT_EQ(sorted(keptModels(file.prunedSubcircuit(kNfet, {{0.65, 0.15}}))),
              (std::vector<std::string>{"nmodel.0", "nmodel.1"}));

    // 1 nm past a width boundary, each way
    EXPECT_EQ(keptModels(file.prunedSubcircuit(kNfet, {{0.651, 0.15}})), (std::vector<std::string>{"nmodel.1"}));
    EXPECT_EQ(keptModels(file.prunedSubcircuit(kNfet, {{0.649, 0.15}})), (std::vector<std::string>{"nmodel.0"}));

    // 1 nm past a length boundary, each way
    EXPECT_EQ(keptModels(file.prunedSubcircuit(kNfet, {{0.5, 0.181}})), (std::vector<std::string>{"nmodel.3"}));
    EXPECT_EQ(keptModels(file.prunedSubcircuit(kNfet, {{0.5, 0.179}})), (std::vector<std::string>{"nmodel.0"}));
    EXPECT_EQ(sorted(keptModels(file.prunedSubcircuit(kNfet, {{0.5, 0.18}}))),
              (std::vector<std::string>{"nmodel.0", "nmodel.3"}));
  }
}

TEST(DeviceModelFile, PrunedSubcircuitKeepsItsOtherCards) {
  auto file = kit::DeviceModelFile::read(kCases / "devices.spice");
  std::string pruned = file.prunedSubcircuit(kNfet, {{2.0, 0.15}});
  EXPECT_EQ(pruned.rfind(".subckt sky130_fd_pr__nfet_01v8", 0), 0u) << pruned;
  EXPECT_NE(pruned.find("Mnfet d g s b nmodel l={l} w={w} nf={nf}\n+ ad=0"), std::string::npos) << pruned;
  EXPECT_NE(pruned.find(".ends sky130_fd_pr__nfet_01v8"), std::string::npos);
  EXPECT_EQ(pruned.find("comment"), std::string::npos);
  EXPECT_EQ(keptModels(pruned), (std::vector<std::string>{"nmodel.2"}));

  // A card without bin limits stays whatever the size
  EXPECT_EQ(keptModels(file.prunedSubcircuit("sky130_fd_pr__res_generic_nd", {{5, 5}})),
            (std::vector<std::string>{"unbinned"}));
  EXPECT_EQ(keptModels(file.wholeSubcircuit(kNfet)).size(), 4u);
}

TEST(DeviceModelFile, SizeWithoutBinFailsNamingTheDevice) {
  auto file = kit::DeviceModelFile::read(kCases / "devices.spice");
  try {
    file.prunedSubcircuit(kNfet, {{0.65, 0.15}, {0.36, 0.15}});
    ADD_FAILURE() << "a width below every bin was accepted";
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find(kNfet), std::string::npos) << message;
    EXPECT_NE(message.find("W 0.36 um"), std::string::npos) << message;
  }
  EXPECT_THROW(file.prunedSubcircuit("sky130_fd_pr__nfet_01v8_lvt", {{0.65, 0.15}}), Error);
}

TEST(DeviceModelFile, GarbledFilesFail) {
  for (const char* name : {"garbled_no_ends.spice", "garbled_partial_limits.spice", "garbled_limit.spice",
                           "no_such_file.spice"}) {
    SCOPED_TRACE(name);
    EXPECT_THROW(kit::DeviceModelFile::read(kCases / name), Error);
  }
  EXPECT_THROW(kit::DeviceModelFile::parse("+ level = 54\n", "continuation first"), Error);
  EXPECT_THROW(kit::DeviceModelFile::parse(".subckt a d\n.ends a\n.subckt A d\n.ends A\n", "twice"), Error);
}

// Device sizes of netlists and templates

TEST(RunModels, NetlistSizesPerFingerAndKitDevicesOnly) {
  kit::DeviceSizes sizes;
  kit::addNetlistSizes(".subckt cell a y vgnd vpwr\n"
                       "X0 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                       "X1 vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2\n"
                       "X2 y a vgnd other_subcircuit\n"
                       "X3 vgnd a y vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       ".ends cell\n",
                       "cell", sizes);
  ASSERT_EQ(sizes.size(), 2u);
  ASSERT_EQ(sizes.at("sky130_fd_pr__nfet_01v8").size(), 1u);
  EXPECT_DOUBLE_EQ(sizes.at("sky130_fd_pr__nfet_01v8")[0].width, 0.65);
  EXPECT_DOUBLE_EQ(sizes.at("sky130_fd_pr__nfet_01v8")[0].length, 0.15);
  EXPECT_DOUBLE_EQ(sizes.at("sky130_fd_pr__pfet_01v8_hvt")[0].width, 1.0);
  EXPECT_THROW(kit::addNetlistSizes(".subckt c a\nX0 a a a a sky130_fd_pr__nfet_01v8 w=1\n.ends c\n", "c", sizes),
               Error);
}

TEST(RunModels, TemplateDevicesWithAParameterSizeAreScanned) {
  kit::DeviceSizes fixed;
  std::vector<std::string> scanned;
  addTemplateDevices("xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                     "xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15\n"
                     "vdd vdd 0 {{vdd}}\n",
                     "template", fixed, scanned);
  ASSERT_EQ(fixed.size(), 1u);
  EXPECT_DOUBLE_EQ(fixed.at("sky130_fd_pr__nfet_01v8")[0].width, 0.65);
  EXPECT_EQ(scanned, (std::vector<std::string>{"sky130_fd_pr__pfet_01v8_hvt"}));
}

// The run's model library

TEST(RunModels, WritesSectionsOnTheRunsDevicesAndNamesItsSource) {
  test::TemporaryFolder folder("tavlo_run_models");
  kit::ModelRequest request;
  request.kitLibrary = kCases / "kit.lib.spice";
  request.processes = {"tt"};
  request.fixed = {{kNfet, {{0.65, 0.15}}}, {"sky130_fd_pr__special_nfet_01v8", {{0.36, 0.15}}}};
  request.scanFixed = {{kNfet, {{0.65, 0.15}}}};
  request.scanned = {"sky130_fd_pr__pfet_01v8_hvt"};
  request.monteCarlo = true;
  auto models = kit::RunModels::write(request, folder.path());

  // Each generated file names the kit file it came from in its first line
  std::string library = readTextFile(models.library());
  std::string devices = readTextFile(folder.path() / "devices.spice");
  std::string scan = readTextFile(folder.path() / "devices_scan.spice");
  std::string kitName = request.kitLibrary.string();
  for (const auto* text : {&library, &devices, &scan}) {
    auto first = splitLines(*text).at(0);
    EXPECT_EQ(first.rfind("* Generated by tavlo from the kit's " + kitName, 0), 0u) << first;
  }
  EXPECT_NE(splitLines(devices).at(0).find("devices.spice"), std::string::npos);

  // The run's devices, pruned; the scanned pfet whole in the scan file only
  EXPECT_EQ(sorted(keptModels(devices)), (std::vector<std::string>{"nmodel.0", "nmodel.1"}));
  EXPECT_EQ(devices.find("sky130_fd_pr__pfet_01v8_hvt"), std::string::npos);
  EXPECT_EQ(sorted(keptModels(scan)), (std::vector<std::string>{"nmodel.0", "nmodel.1", "pmodel.0", "pmodel.1"}));

  // tt: parameters, the run's devices and the legacy device, not the corner file or the other device
  auto section = [&](const std::string& name) {
    auto begin = library.find(".lib " + name + "\n");
    auto end = library.find(".endl " + name + "\n");
    EXPECT_NE(begin, std::string::npos) << name;
    return begin == std::string::npos ? std::string() : library.substr(begin, end - begin);
  };
  std::string tt = section("tt");
  EXPECT_NE(tt.find("parameters_tt.spice\""), std::string::npos) << tt;
  EXPECT_NE(tt.find(".include \"devices.spice\""), std::string::npos) << tt;
  EXPECT_NE(tt.find("sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"), std::string::npos) << tt;
  EXPECT_EQ(tt.find("corner_tt.spice"), std::string::npos) << tt;
  EXPECT_EQ(tt.find("other_device"), std::string::npos) << tt;
  EXPECT_NE(section("tt_scan").find(".include \"devices_scan.spice\""), std::string::npos);

  // Monte Carlo sections keep the mc section's includes in order, with the switches of each
  std::string both = section("tt_mc");
  auto parameters = both.find("parameters_tt.spice");
  auto generated = both.find("\"devices.spice\"");
  auto draws = both.find("montecarlo.spice");
  EXPECT_LT(parameters, generated);
  EXPECT_LT(generated, draws);
  EXPECT_NE(draws, std::string::npos);
  EXPECT_NE(both.find(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=1"), std::string::npos) << both;
  EXPECT_NE(section("tt_mc_global").find(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1"), std::string::npos);
  EXPECT_NE(section("tt_mc_mismatch").find(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0"), std::string::npos);
}

TEST(RunModels, DeviceWithoutBinOrDefinitionFails) {
  test::TemporaryFolder folder("tavlo_run_models_fail");
  kit::ModelRequest request;
  request.kitLibrary = kCases / "kit.lib.spice";
  request.processes = {"tt"};
  request.fixed = {{kNfet, {{0.3, 0.15}}}};
  EXPECT_THROW(kit::RunModels::write(request, folder.path()), Error);
  request.fixed = {{"sky130_fd_pr__nfet_05v0_nvt", {{1, 0.5}}}};
  EXPECT_THROW(kit::RunModels::write(request, folder.path()), Error);
  request.fixed.clear();
  EXPECT_THROW(kit::RunModels::write(request, folder.path()), Error);
  request.fixed = {{kNfet, {{0.65, 0.15}}}};
  request.processes = {"ss"};
  EXPECT_THROW(kit::RunModels::write(request, folder.path()), Error);
}
