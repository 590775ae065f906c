// ----------------------------------------------------------------------------
// VariationModelsTest.cpp
// Variation model sections from the kit and made-up libraries
// ----------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "kit/KitLocation.h"
#include "run/SpiceRunner.h"
#include "variation/VariationModels.h"

#include "TemporaryFolder.h"

using namespace tavlo;
using test::TemporaryFolder;
using variation::Variation;
using variation::VariationModels;

namespace {

namespace fs = std::filesystem;

const std::string specialNfet = "sky130_fd_pr__special_nfet_01v8";

// The text between .lib NAME and .endl NAME, or "" when the section is absent
std::string sectionText(const std::string& text, const std::string& name) {
  auto start = text.find("\n.lib " + name + "\n");
  if (start == std::string::npos)
    return "";
  start += name.size() + 7;
  auto end = text.find(".endl " + name + "\n", start);
  return end == std::string::npos ? "" : text.substr(start, end - start);
}

// Includes of one section of a model library, read here line by line and resolved against its folder
std::vector<fs::path> sectionIncludes(const fs::path& library, const std::string& name) {
  std::vector<fs::path> files;
  bool inside = false;
  for (const auto& rawLine : splitLines(readTextFile(library))) {
    auto words = splitWords(trim(rawLine, " \t\r"));
    if (words.empty())
      continue;
    if (!inside) {
      inside = words[0] == ".lib" && words.size() == 2 && words[1] == name;
      continue;
    }
    if (words[0] == ".endl")
      break;
    if (words[0] == ".include")
      files.push_back(fs::canonical(library.parent_path() / words[1]));
  }
  return files;
}

bool holds(const std::vector<fs::path>& files, const fs::path& file) {
  return std::find(files.begin(), files.end(), file) != files.end();
}

// The message of the error that reading the library throws, or "no error"
std::string modelsError(const fs::path& library, const std::string& process = "tt",
                        const std::vector<std::string>& devices = VariationModels::cellLegacyDevices()) {
  try {
    VariationModels models(library, process, devices);
  } catch (const Error& error) {
    return error.what();
  }
  return "no error";
}

// A made-up model library: tt_mm with a shared file and a legacy file, mc with the shared file and its own
struct MadeUpLibrary {
  std::string mismatchSection =
      ".lib tt_mm\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.include shared.spice\n"
      ".include corners/legacy.spice\n.endl tt_mm\n";
  std::string globalSection =
      ".lib mc\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.param corner_factor=1\n.include shared.spice\n"
      ".include \"montecarlo.spice\"\n.endl mc\n";
  std::string legacyFile = ".include \"../" + specialNfet + "__tt.pm3.spice\"\n.include ../other__tt.spice\n";

  fs::path write(const fs::path& folder) const {
    fs::create_directories(folder / "corners");
    for (const std::string name : {"shared.spice", "montecarlo.spice", "other__tt.spice"})
      writeTextFile(folder / name, "* " + name + "\n");
    writeTextFile(folder / (specialNfet + "__tt.pm3.spice"), "* special nfet\n");
    writeTextFile(folder / "corners" / "legacy.spice", legacyFile);
    writeTextFile(folder / "models.lib", "* made-up model library\n\n" + mismatchSection + "\n" + globalSection);
    return folder / "models.lib";
  }
};

}  // namespace

// The kit's library

TEST(VariationModels, KitSectionsSetTheirSwitches) {
  auto kit = kit::KitLocation::find("sky130_fd_sc_hd");
  VariationModels models(kit.modelLibrary(), "tt", VariationModels::cellLegacyDevices());
  EXPECT_EQ(models.sectionName(Variation::Both), "tt_mc");
  EXPECT_EQ(models.sectionName(Variation::Global), "tt_mc_global");
  EXPECT_EQ(models.sectionName(Variation::Mismatch), "tt_mc_mismatch");
  auto text = models.text();
  struct Switches {
    std::string section;
    std::string mismatch;
    std::string global;
  };
  for (const auto& expected : {Switches{"tt_mc", "1", "1"}, Switches{"tt_mc_global", "0", "1"},
                               Switches{"tt_mc_mismatch", "1", "0"}}) {
    auto section = sectionText(text, expected.section);
    ASSERT_FALSE(section.empty()) << expected.section << " is missing or not closed in\n" << text;
    EXPECT_NE(section.find(".param MC_MM_SWITCH=" + expected.mismatch + "\n"), std::string::npos) << section;
    EXPECT_NE(section.find(".param MC_PR_SWITCH=" + expected.global + "\n"), std::string::npos) << section;
    EXPECT_NE(section.find(".param mismatch_factor=1\n"), std::string::npos) << section;
    EXPECT_EQ(section.find(".param MC_MM_SWITCH=" + std::string(expected.mismatch == "1" ? "0" : "1")),
              std::string::npos)
        << section;
    EXPECT_EQ(std::count(section.begin(), section.end(), '\n'),
              long(5 + models.includes().size()))
        << section;
  }
  EXPECT_EQ(text.find(".lib tt_mm"), std::string::npos);
  EXPECT_EQ(text.find("\n.lib mc\n"), std::string::npos);
}

TEST(VariationModels, KitIncludesAreTheMcSectionAndTheSpecialNfet) {
  auto kit = kit::KitLocation::find("sky130_fd_sc_hd");
  VariationModels models(kit.modelLibrary(), "tt", VariationModels::cellLegacyDevices());
  const auto& includes = models.includes();
  auto mcIncludes = sectionIncludes(kit.modelLibrary(), "mc");
  ASSERT_FALSE(mcIncludes.empty());
  for (const auto& file : mcIncludes)
    EXPECT_TRUE(holds(includes, file)) << file;
  EXPECT_EQ(includes.size(), mcIncludes.size() + 2);

  // The special nfet's two files, and no other file of tt_mm's own
  for (const std::string& name : {specialNfet + "__tt.pm3.spice", specialNfet + "__mismatch.corner.spice"}) {
    auto found = std::find_if(includes.begin(), includes.end(),
                              [&](const fs::path& file) { return file.filename() == name; });
    ASSERT_NE(found, includes.end()) << name;
    EXPECT_TRUE(fs::is_regular_file(*found)) << *found;
  }
  EXPECT_FALSE(holds(includes, fs::canonical(kit.modelLibrary().parent_path() / "corners" / "tt.spice")));
  for (const auto& file : sectionIncludes(kit.modelLibrary(), "tt_mm")) {
    if (!holds(mcIncludes, file)) {
      EXPECT_FALSE(holds(includes, file)) << file;
    }
  }

  // Each include once, written as an absolute path
  for (const auto& file : includes) {
    EXPECT_EQ(std::count(includes.begin(), includes.end(), file), 1) << file;
    EXPECT_NE(models.text().find(".include \"" + file.string() + "\"\n"), std::string::npos) << file;
  }
}

TEST(VariationModels, OtherProcessOrUnknownDeviceThrows) {
  auto kit = kit::KitLocation::find("sky130_fd_sc_hd");
  EXPECT_NE(modelsError(kit.modelLibrary(), "ff").find("not ff"), std::string::npos);
  auto message = modelsError(kit.modelLibrary(), "tt", {"sky130_fd_pr__nodevice_01v8"});
  EXPECT_NE(message.find("defines sky130_fd_pr__nodevice_01v8"), std::string::npos) << message;
}

// Made-up libraries

TEST(VariationModels, MadeUpLibraryReadsItsOwnFiles) {
  TemporaryFolder folder("variation_models_good");
  auto library = MadeUpLibrary().write(folder.path());
  VariationModels models(library, "tt", VariationModels::cellLegacyDevices());
  EXPECT_EQ(models.includes(),
            (std::vector<fs::path>{folder.path() / "shared.spice", folder.path() / "montecarlo.spice",
                                   folder.path() / (specialNfet + "__tt.pm3.spice")}));
  auto section = sectionText(models.text(), "tt_mc_global");
  EXPECT_NE(section.find(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.param corner_factor=1\n"), std::string::npos)
      << section;
}

TEST(VariationModels, MadeUpLibraryMissingSectionThrows) {
  TemporaryFolder folder("variation_models_sections");
  MadeUpLibrary withoutMismatch;
  withoutMismatch.mismatchSection = "";
  auto message = modelsError(withoutMismatch.write(folder.path() / "no_tt_mm"));
  EXPECT_NE(message.find("has no section tt_mm"), std::string::npos) << message;

  MadeUpLibrary withoutGlobal;
  withoutGlobal.globalSection = "";
  message = modelsError(withoutGlobal.write(folder.path() / "no_mc"));
  EXPECT_NE(message.find("has no section mc"), std::string::npos) << message;

  MadeUpLibrary withoutSwitch;
  withoutSwitch.globalSection = ".lib mc\n.param MC_PR_SWITCH=1\n.include shared.spice\n.endl mc\n";
  message = modelsError(withoutSwitch.write(folder.path() / "no_switch"));
  EXPECT_NE(message.find("does not set MC_MM_SWITCH"), std::string::npos) << message;
}

TEST(VariationModels, MadeUpLibraryMissingIncludeThrows) {
  TemporaryFolder folder("variation_models_includes");
  MadeUpLibrary inSection;
  inSection.globalSection = ".lib mc\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.include missing.spice\n.endl mc\n";
  auto message = modelsError(inSection.write(folder.path() / "section"));
  EXPECT_NE(message.find("missing.spice, which does not exist"), std::string::npos) << message;

  MadeUpLibrary inLegacyFile;
  inLegacyFile.legacyFile = ".include ../" + specialNfet + "__tt.pm3.spice\n.include ../missing_legacy.spice\n";
  message = modelsError(inLegacyFile.write(folder.path() / "legacy"));
  EXPECT_NE(message.find("missing_legacy.spice, which does not exist"), std::string::npos) << message;
}

TEST(VariationModels, MadeUpLibraryForeignCardThrows) {
  TemporaryFolder folder("variation_models_cards");
  MadeUpLibrary withOption;
  withOption.globalSection =
      ".lib mc\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.option scale=1e-6\n.include shared.spice\n.endl mc\n";
  auto message = modelsError(withOption.write(folder.path() / "option"));
  EXPECT_NE(message.find("should not hold, in mc: .option scale=1e-6"), std::string::npos) << message;

  MadeUpLibrary withModel;
  withModel.mismatchSection = ".lib tt_mm\n.model extra nmos\n.include shared.spice\n.endl tt_mm\n";
  message = modelsError(withModel.write(folder.path() / "model"));
  EXPECT_NE(message.find("should not hold, in tt_mm: .model extra nmos"), std::string::npos) << message;
}

// A section that the file ends inside is garbled, as a section cut short would be
TEST(VariationModels, MadeUpLibraryUnclosedSectionThrows) {
  TemporaryFolder folder("variation_models_unclosed");
  MadeUpLibrary unclosed;
  unclosed.globalSection = ".lib mc\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n.include shared.spice\n";
  EXPECT_NE(modelsError(unclosed.write(folder.path())), "no error");
}

// ngspice

// Both kinds of nfet under tt_mc in one deck. The parser fails a deck on any redefinition warning, so a
// deck that passes defines each subcircuit once. The nfet_01v8 is 0.65 um wide, since the kit bins it from
// 0.42 um and ngspice finds no model for 0.36 um.
TEST(VariationModelsSimulation, BothNfetsRunUnderTtMc) {
  TemporaryFolder folder("variation_models_ngspice");
  auto kit = kit::KitLocation::find("sky130_fd_sc_hd");
  VariationModels models(kit.modelLibrary(), "tt", VariationModels::cellLegacyDevices());
  writeTextFile(folder.path() / "models.lib", models.text());
  auto work = folder.path() / "work";
  run::SpiceRunner runner(work, folder.path() / "cache", 1);

  std::string text = "* variation models check\n";
  text += ".lib \"" + run::SpiceRunner::includePath(folder.path() / "models.lib", work).string() + "\" " +
          models.sectionName(Variation::Both) + "\n";
  text += ".option gmin=1e-15\n.temp 25\nvg g 0 0.6\n";
  text += "vn n 0 0.6\nxn n g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
  text += "vs s 0 0.6\nxs s g 0 0 " + specialNfet + " w=0.36 l=0.15\n";
  text += ".control\nop\nlet nfet = -i(vn)\nlet special = -i(vs)\n";
  text += "echo \"@ deck=models_check point=0 nfet=$&nfet special=$&special\"\nquit\n.endc\n.end\n";
  auto outcome = runner.run({{"models_check", text, 1}}, "test").at(0);
  ASSERT_FALSE(outcome.result.failed) << outcome.output;
  EXPECT_EQ(lowerCase(outcome.output).find("redefinition"), std::string::npos) << outcome.output;
  EXPECT_GT(outcome.result.points.at(0).value("nfet"), 0) << outcome.output;
  EXPECT_GT(outcome.result.points.at(0).value("special"), 0) << outcome.output;
}
