// ----------------------------------------------------------------------------
// CdlCardTest.cpp
// Tests of CDL conversion to the kit models' form
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitLocation.h"
#include "netlist/CdlCard.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"

namespace {

using tavlo::Error;
using tavlo::netlist::convertCdlCard;
using tavlo::netlist::NetlistForm;
using tavlo::netlist::NetlistPreparer;
using tavlo::netlist::SpiceLibrary;
using tavlo::netlist::stripCdlComment;

const std::filesystem::path casesFolder = std::filesystem::path(TAVLO_TEST_CASES) / "netlist";

// Cards

TEST(CdlCard, MosfetBecomesKitSubcircuitInstance) {
  EXPECT_EQ(convertCdlCard("MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 "
                           "topography=normal area=0.063 perim=1.14"),
            "XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28");
}

TEST(CdlCard, PrefixedModelKeepsItsName) {
  EXPECT_EQ(convertCdlCard("MN2 Y G VSS VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 TOPOGRAPHY=normal"),
            "XMN2 Y G VSS VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15");
}

TEST(CdlCard, SizesInMetresAreWrittenInMicrometres) {
  EXPECT_EQ(convertCdlCard("MP1 Y A VDD VDD pfet_01v8_hvt w=0.84e-6 l=150n"),
            "XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15");
}

TEST(CdlCard, NfetNarrowerThanItsBinsTakesTheSpecialModel) {
  EXPECT_EQ(convertCdlCard("MI652 M0 clkneg net96 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1"),
            "XMI652 M0 clkneg net96 VNB sky130_fd_pr__special_nfet_01v8 m=1 w=0.36 l=0.15 mult=1");
  EXPECT_EQ(convertCdlCard("MI652 M0 clkneg net96 VNB nfet_01v8 w=0.36e-6 l=0.15e-6"),
            "XMI652 M0 clkneg net96 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15");
  EXPECT_EQ(convertCdlCard("MI654 net96 m1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15"),
            "XMI654 net96 m1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15");
  EXPECT_EQ(convertCdlCard("MI17 M0 clkneg net53 VPB pfet_01v8_hvt m=1 w=0.36 l=0.18"),
            "XMI17 M0 clkneg net53 VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.36 l=0.18");
}

TEST(CdlCard, DiodeKeepsAreaAndPerimeter) {
  EXPECT_EQ(convertCdlCard("DD1 VSS A diode_pw2nd_05v5 area=0.4347 perim=2.64"),
            "XDD1 VSS A sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64");
}

TEST(CdlCard, OtherCardsPassUnchanged) {
  EXPECT_EQ(convertCdlCard("XSUB Y VDD VSS cdl_leaf"), "XSUB Y VDD VSS cdl_leaf");
  EXPECT_EQ(convertCdlCard("R1 Y VSS 1k"), "R1 Y VSS 1k");
  EXPECT_EQ(convertCdlCard("MX1 D G S B some_other_model w=1 l=1"), "MX1 D G S B some_other_model w=1 l=1");
}

TEST(CdlCard, CardWithoutModelThrows) {
  EXPECT_THROW(convertCdlCard("MN1 w=0.42 l=0.15"), Error);
}

TEST(CdlCard, GarbledSizeThrows) {
  EXPECT_THROW(convertCdlCard("MN1 Y A VSS VSS nfet_01v8 w=0.4x2 l=0.15"), Error);
}

TEST(CdlCard, CommentsAndBracketedNames) {
  EXPECT_EQ(stripCdlComment("MN1 Y A VSS VSS nfet_01v8 w=1 $ pull-down"), "MN1 Y A VSS VSS nfet_01v8 w=1");
  EXPECT_EQ(stripCdlComment("MP1 Y A VDD VDD $[pfet_01v8_hvt] w=1"), "MP1 Y A VDD VDD pfet_01v8_hvt w=1");
  EXPECT_EQ(stripCdlComment("$ a whole comment line"), "");
  EXPECT_EQ(stripCdlComment("R1 a$b c 1k"), "R1 a$b c 1k");
}

// Libraries

TEST(CdlLibrary, CaseFileEveryForm) {
  auto library = SpiceLibrary::fromText(tavlo::readTextFile(casesFolder / "cdl_forms.cdl"), "cdl_forms.cdl",
                                        NetlistForm::Cdl);
  const auto& cell = library.subcircuit("cdl_forms");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
  ASSERT_EQ(cell.cards.size(), 5u);
  EXPECT_EQ(cell.cards[0], "XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1");
  EXPECT_EQ(cell.cards[1],
            "XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt m=1 w=0.84 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28");
  EXPECT_EQ(cell.cards[2], "XDD1 VSS A sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64");
  EXPECT_EQ(cell.cards[3], "XSUB Y VDD VSS cdl_leaf");
  EXPECT_EQ(cell.cards[4], "R1 Y VSS 1k");
}

TEST(CdlLibrary, SpiceFormLeavesCardsAlone) {
  auto library = SpiceLibrary::fromText(".subckt c A Y\nMN1 Y A 0 0 nfet_01v8 w=1 l=1 area=2\n.ends\n", "c.spice");
  EXPECT_EQ(library.subcircuit("c").cards[0], "MN1 Y A 0 0 nfet_01v8 w=1 l=1 area=2");
}

TEST(CdlLibrary, GarbledCardNamesItsLine) {
  try {
    SpiceLibrary::fromText(".SUBCKT c A Y\nMN1 w=1 l=1\n.ENDS\n", "bad.cdl", NetlistForm::Cdl);
    FAIL() << "a card with no model was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("bad.cdl:2"), std::string::npos) << error.what();
  }
}

TEST(CdlLibrary, KitNandCutsToHandWrittenNetlist) {
  auto location = tavlo::kit::KitLocation::find("sky130_fd_sc_hdll");
  ASSERT_EQ(location.netlistForm(), NetlistForm::Cdl);
  SpiceLibrary kit(location.netlistFile(), location.netlistForm());
  NetlistPreparer preparer(kit, std::filesystem::temp_directory_path());
  EXPECT_EQ(preparer.cut("sky130_fd_sc_hdll__nand2_1"),
            tavlo::readTextFile(casesFolder / "hdll_nand2_1.expected.spice"));
}

TEST(CdlLibrary, KitHdStaysSpice) {
  EXPECT_EQ(tavlo::kit::KitLocation::find("sky130_fd_sc_hd").netlistForm(), NetlistForm::Spice);
}

}  // namespace
