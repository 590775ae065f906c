// ----------------------------------------------------------------------------
// NetlistTest.cpp
// Tests of the kit netlist reader and cell cutter
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "common/Error.h"
#include "common/TextFile.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"

#include "TemporaryFolder.h"

namespace {

using tavlo::Error;
using tavlo::netlist::NetlistPreparer;
using tavlo::netlist::SpiceLibrary;
using tavlo::test::TemporaryFolder;

const std::filesystem::path casesFolder = std::filesystem::path(TAVLO_TEST_CASES) / "netlist";

std::filesystem::path kitNetlistPath() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root)
    throw Error("PDK_ROOT is not set");
  return std::filesystem::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

const SpiceLibrary& kitLibrary() {
  static const SpiceLibrary library(kitNetlistPath());
  return library;
}

int countCardsNaming(const std::vector<std::string>& cards, const std::string& device) {
  int count = 0;
  for (const auto& card : cards)
    count += card.find(device) != std::string::npos ? 1 : 0;
  return count;
}

// Reader

TEST(SpiceLibrary, KitInverterAndNand) {
  const auto& kit = kitLibrary();
  const auto& inverter = kit.subcircuit("sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(inverter.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(inverter.cards.size(), 2u);
  EXPECT_EQ(inverter.cards[0], "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u");

  const auto& nand = kit.subcircuit("sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(nand.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(nand.cards.size(), 4u);
  EXPECT_EQ(countCardsNaming(nand.cards, "sky130_fd_pr__pfet_01v8_hvt"), 2);
  EXPECT_EQ(countCardsNaming(nand.cards, "sky130_fd_pr__nfet_01v8"), 2);
}

TEST(SpiceLibrary, KitHeaderContinuationJoinsPorts) {
  const auto& cell = kitLibrary().subcircuit("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16");
  EXPECT_EQ(cell.ports,
            (std::vector<std::string>{"A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

TEST(SpiceLibrary, LookupIgnoresCase) {
  const auto& kit = kitLibrary();
  ASSERT_NE(kit.find("SKY130_FD_SC_HD__INV_1"), nullptr);
  EXPECT_EQ(kit.find("SKY130_FD_SC_HD__INV_1")->name, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(kit.find("nokit__inv_1"), nullptr);
}

TEST(SpiceLibrary, MissingSubcircuitNamesTheFile) {
  try {
    kitLibrary().subcircuit("nokit__inv_1");
    FAIL() << "no error for a missing subcircuit";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("sky130_fd_sc_hd.spice"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("nokit__inv_1"), std::string::npos) << error.what();
  }
}

TEST(SpiceLibrary, CaseFileCommentsAndContinuations) {
  SpiceLibrary library(casesFolder / "hierarchy.spice");
  ASSERT_EQ(library.subcircuits().size(), 4u);
  const auto& leaf = library.subcircuit("leaf_inv");
  ASSERT_EQ(leaf.cards.size(), 2u);
  EXPECT_EQ(leaf.cards[0], "XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u");
  const auto& pair = library.subcircuit("buffer_pair");
  EXPECT_EQ(pair.name, "Buffer_Pair");
  EXPECT_EQ(pair.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
  EXPECT_EQ(library.subcircuit("top_cell").cards[2], "Xthird b OUT VDD VSS buffer_pair");
}

TEST(SpiceLibrary, SubcircuitText) {
  auto library =
      SpiceLibrary::fromText(".subckt one A Y\nX1 A Y\n+ two\n.ends\n.subckt two A Y\n.ends\n", "text");
  EXPECT_EQ(library.subcircuit("one").text(), ".subckt one A Y\nX1 A Y two\n.ends\n");
  EXPECT_EQ(library.subcircuit("two").text(), ".subckt two A Y\n.ends\n");
}

TEST(SpiceLibrary, TruncatedCaseThrows) {
  try {
    SpiceLibrary library(casesFolder / "truncated.spice");
    FAIL() << "no error for a .subckt without .ends";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cut_short has no .ends"), std::string::npos) << error.what();
  }
}

TEST(SpiceLibrary, MissingFileThrows) {
  EXPECT_THROW(SpiceLibrary(casesFolder / "absent.spice"), Error);
}

TEST(SpiceLibrary, GarbledTextThrows) {
  const std::vector<std::string> garbled = {
      "",
      "* comments only\n\n",
      "X1 A B sub\n",                                            // card outside a subcircuit
      ".include models.lib\n.subckt one A\n.ends\n",             // control card outside
      ".subckt one A\n.ends\n.end\n",                            // .end outside
      ".ends\n",                                                 // .ends outside
      "+ A B\n.subckt one A\n.ends\n",                           // continuation first
      ".subckt one A\n.subckt two B\n.ends\n.ends\n",            // nested
      ".subckt one A\n.ends\n.subckt ONE B\n.ends\n",            // defined twice
      ".subckt one A\n.ends two\n",                              // .ends names another
      ".subckt one A\n.ends one extra\n",                        // .ends with extra field
      ".subckt\n.ends\n",                                        // no name
      ".subckt one A W=1\n.ends\n",                              // parameters
      ".subckt one A params: W=1\n.ends\n",                      // parameters
      ".subckt one A\n.param W=1\n.ends\n",                      // control card inside
      ".subckt one A\n$ note\n.ends\n",                          // unknown card
  };
  for (const auto& text : garbled)
    EXPECT_THROW(SpiceLibrary::fromText(text, "garbled"), Error) << text;
}

TEST(SpiceLibrary, EndsMayNameItsSubcircuitInAnyCase) {
  auto library = SpiceLibrary::fromText(".subckt One A\nR1 A 0 1k\n.ENDS one\n", "text");
  EXPECT_EQ(library.subcircuit("one").cards.size(), 1u);
}

// Device sizes

TEST(DeviceSize, KitCardsAsWritten) {
  auto size = tavlo::netlist::parseDeviceSize("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u");
  EXPECT_DOUBLE_EQ(size.width, 0.65);
  EXPECT_DOUBLE_EQ(size.length, 0.15);
  size = tavlo::netlist::parseDeviceSize("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt L=300000u W=1e+06u");
  EXPECT_DOUBLE_EQ(size.width, 1.0);
  EXPECT_DOUBLE_EQ(size.length, 0.3);
}

TEST(DeviceSize, Suffixes) {
  using tavlo::netlist::parseSpiceNumber;
  EXPECT_DOUBLE_EQ(parseSpiceNumber("2"), 2.0);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3f"), 3e-15);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3p"), 3e-12);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3n"), 3e-9);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3U"), 3e-6);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3m"), 3e-3);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3k"), 3e3);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3Meg"), 3e6);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3g"), 3e9);
  EXPECT_DOUBLE_EQ(parseSpiceNumber("3t"), 3e12);
  for (const std::string text : {"", "u", "1uu", "1x", "1e", "inf", "nan", "1e999"})
    EXPECT_THROW(parseSpiceNumber(text), Error) << text;
}

TEST(DeviceSize, MissingRepeatedOrGarbledSizesThrow) {
  using tavlo::netlist::parseDeviceSize;
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=650000u"), Error);
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 l=150000u"), Error);
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=1u w=2u l=1u"), Error);
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=650000q l=150000u"), Error);
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=650000u l=0"), Error);
  EXPECT_THROW(parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=-1u l=150000u"), Error);
}

TEST(DeviceSize, SmallestPositiveLengthIsAccepted) {
  auto size = tavlo::netlist::parseDeviceSize("X0 D G S B sky130_fd_pr__nfet_01v8 w=1u l=1e-300");
  EXPECT_DOUBLE_EQ(size.length, 1e-300);
}

// Cutting

TEST(NetlistPreparer, KitInverterAndNandCutCleanly) {
  TemporaryFolder folder("netlist_kit");
  NetlistPreparer preparer(kitLibrary(), folder.path());
  for (const std::string cell : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}) {
    auto path = preparer.prepare(cell);
    EXPECT_EQ(path, folder.path() / (cell + ".spice"));
    std::string text = tavlo::readTextFile(path);
    EXPECT_EQ(text.rfind("* " + cell + " cut from the kit netlist by tavlo\n", 0), 0u) << text;

    // The cut reads back as the kit's one subcircuit, cards unchanged
    SpiceLibrary cut(path);
    ASSERT_EQ(cut.subcircuits().size(), 1u);
    const auto& original = kitLibrary().subcircuit(cell);
    EXPECT_EQ(cut.subcircuits()[0].name, original.name);
    EXPECT_EQ(cut.subcircuits()[0].ports, original.ports);
    EXPECT_EQ(cut.subcircuits()[0].cards, original.cards);
  }
}

TEST(NetlistPreparer, KitNandDeviceSizes) {
  NetlistPreparer preparer(kitLibrary(), std::filesystem::temp_directory_path());
  auto cut = SpiceLibrary::fromText(preparer.cut("sky130_fd_sc_hd__nand2_1"), "cut");
  int pfets = 0;
  for (const auto& card : cut.subcircuit("sky130_fd_sc_hd__nand2_1").cards) {
    auto size = tavlo::netlist::parseDeviceSize(card);
    EXPECT_DOUBLE_EQ(size.length, 0.15) << card;
    if (card.find("sky130_fd_pr__pfet") != std::string::npos) {
      ++pfets;
      EXPECT_DOUBLE_EQ(size.width, 1.0) << card;
      EXPECT_NE(card.find(" l=150000u"), std::string::npos) << card;
    } else {
      EXPECT_DOUBLE_EQ(size.width, 0.65) << card;
    }
  }
  EXPECT_EQ(pfets, 2);
}

TEST(NetlistPreparer, KitHierarchicalCellChildrenFirst) {
  NetlistPreparer preparer(kitLibrary(), std::filesystem::temp_directory_path());
  auto cut = SpiceLibrary::fromText(preparer.cut("sky130_fd_sc_hd__macro_sparecell"), "cut");
  std::vector<std::string> names;
  for (const auto& subcircuit : cut.subcircuits())
    names.push_back(subcircuit.name);
  EXPECT_EQ(names, (std::vector<std::string>{"sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__inv_2",
                                             "sky130_fd_sc_hd__nor2_2", "sky130_fd_sc_hd__conb_1",
                                             "sky130_fd_sc_hd__macro_sparecell"}));
}

TEST(NetlistPreparer, CaseFileDepthFirstEachOnce) {
  SpiceLibrary library(casesFolder / "hierarchy.spice");
  TemporaryFolder folder("netlist_case");
  NetlistPreparer preparer(library, folder.path());
  auto path = preparer.prepare("TOP_CELL");
  EXPECT_EQ(path.filename(), "top_cell.spice");
  auto expected = tavlo::readTextFile(casesFolder / "hierarchy_top_cell.expected.spice");
  EXPECT_EQ(tavlo::readTextFile(path), expected);
}

TEST(NetlistPreparer, LeafCellCutsAlone) {
  SpiceLibrary library(casesFolder / "hierarchy.spice");
  NetlistPreparer preparer(library, std::filesystem::temp_directory_path());
  auto cut = SpiceLibrary::fromText(preparer.cut("leaf_inv"), "cut");
  ASSERT_EQ(cut.subcircuits().size(), 1u);
  EXPECT_EQ(cut.subcircuits()[0].name, "leaf_inv");
}

TEST(NetlistPreparer, UnknownInstanceThrows) {
  SpiceLibrary library(casesFolder / "unknown_instance.spice");
  TemporaryFolder folder("netlist_unknown");
  NetlistPreparer preparer(library, folder.path());
  try {
    preparer.prepare("uses_missing");
    FAIL() << "no error for an unknown subcircuit";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("missing_cell"), std::string::npos) << error.what();
  }
  EXPECT_FALSE(std::filesystem::exists(folder.path() / "uses_missing.spice"));
  EXPECT_NO_THROW(preparer.cut("leaf_inv"));
}

TEST(NetlistPreparer, UnknownCellThrows) {
  NetlistPreparer preparer(kitLibrary(), std::filesystem::temp_directory_path());
  EXPECT_THROW(preparer.prepare("nokit__inv_1"), Error);
}

TEST(NetlistPreparer, SelfInstantiationThrows) {
  auto library = SpiceLibrary::fromText(
      ".subckt one A\nX1 A two\n.ends\n.subckt two A\nX1 A one\n.ends\n", "loop");
  NetlistPreparer preparer(library, std::filesystem::temp_directory_path());
  EXPECT_THROW(preparer.cut("one"), Error);
}

TEST(NetlistPreparer, InstanceWithoutSubcircuitNameThrows) {
  auto library = SpiceLibrary::fromText(".subckt one A\nX1\n.ends\n", "bare");
  NetlistPreparer preparer(library, std::filesystem::temp_directory_path());
  EXPECT_THROW(preparer.cut("one"), Error);
}

TEST(NetlistPreparer, InstanceParametersAreSkipped) {
  auto library = SpiceLibrary::fromText(
      ".subckt one A\nX1 A two m=2\n.ends\n.subckt two A\nR1 A 0 1k\n.ends\n", "params");
  NetlistPreparer preparer(library, std::filesystem::temp_directory_path());
  auto cut = SpiceLibrary::fromText(preparer.cut("one"), "cut");
  EXPECT_EQ(cut.subcircuits().size(), 2u);
}

}  // namespace
