// ----------------------------------------------------------------------------
// KitLocation.cpp
// Where the kit's files lie under $PDK_ROOT
// ----------------------------------------------------------------------------
#include "kit/KitLocation.h"

#include <cstdlib>
#include <fstream>

#include "common/Error.h"

namespace tavlo::kit {

namespace {

const char* const hdLibrary = "sky130_fd_sc_hd";
const char* const hdllLibrary = "sky130_fd_sc_hdll";

std::filesystem::path requireFile(const std::filesystem::path& path, const std::string& what) {
  if (!std::filesystem::is_regular_file(path))
    throw Error("missing " + what + ": " + path.string());
  return path;
}

// True when the file holds a MACRO of the library, found line by line
bool holdsLibraryMacros(const std::filesystem::path& path, const std::string& libraryName) {
  std::ifstream stream(path);
  if (!stream)
    throw Error("cannot read " + path.string());
  const std::string marker = "MACRO " + libraryName + "__";
  std::string line;
  while (std::getline(stream, line))
    if (line.compare(0, marker.size(), marker) == 0)
      return true;
  if (stream.bad())
    throw Error("read error on " + path.string());
  return false;
}

// The hdll kit ships its cells' MACROs in a merged LEF; a library LEF of the usual name is taken
// only when the merged one is missing or holds no MACRO of the library.
std::filesystem::path findHdllLef(const std::filesystem::path& folder) {
  const std::filesystem::path candidates[] = {folder / "sky130_fd_sc_hdll_merged.lef",
                                              folder / "sky130_fd_sc_hdll.lef"};
  for (const auto& candidate : candidates)
    if (std::filesystem::is_regular_file(candidate) && holdsLibraryMacros(candidate, hdllLibrary))
      return candidate;
  throw Error("no LEF with sky130_fd_sc_hdll MACROs in " + folder.string());
}

bool isCornerName(const std::string& name) {
  if (name.empty())
    return false;
  for (char c : name)
    if (!((c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9') || c == '_'))
      return false;
  return true;
}

}  // namespace

std::vector<std::string> KitLocation::knownLibraries() {
  return {hdLibrary, hdllLibrary};
}

KitLocation KitLocation::find(const std::string& libraryName) {
  if (libraryName != hdLibrary && libraryName != hdllLibrary)
    throw Error("unknown kit library \"" + libraryName + "\"; known libraries are " + hdLibrary + " and " +
                hdllLibrary);
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root)
    throw Error("PDK_ROOT is not set");
  if (!std::filesystem::is_directory(root))
    throw Error("PDK_ROOT is not a folder: " + std::string(root));

  KitLocation location;
  location.libraryName_ = libraryName;
  location.pdkRoot_ = root;
  location.modelLibrary_ =
      requireFile(location.pdkRoot_ / "sky130A/libs.tech/combined/sky130.lib.spice", "device model library");
  if (libraryName == hdLibrary) {
    const auto reference = location.pdkRoot_ / "sky130A/libs.ref/sky130_fd_sc_hd";
    location.libertyFolder_ = reference / "lib";
    location.libertySuffix_ = ".lib";
    location.netlistFile_ = requireFile(reference / "spice/sky130_fd_sc_hd.spice", "kit netlist");
    location.lefFile_ = requireFile(reference / "lef/sky130_fd_sc_hd.lef", "kit LEF");
  } else {
    const auto reference = location.pdkRoot_ / "sky130_fd_sc_hdll";
    location.libertyFolder_ = reference / "nldm";
    location.libertySuffix_ = ".lib.gz";
    location.netlistFile_ = requireFile(reference / "cdl/sky130_fd_sc_hdll.cdl", "kit netlist");
    location.netlistForm_ = netlist::NetlistForm::Cdl;
    location.lefFile_ = findHdllLef(reference / "lef");
  }
  if (!std::filesystem::is_directory(location.libertyFolder_))
    throw Error("missing kit Liberty folder: " + location.libertyFolder_.string());
  return location;
}

std::filesystem::path KitLocation::libertyFile(const std::string& cornerName) const {
  if (!isCornerName(cornerName))
    throw Error("not a corner name: \"" + cornerName + "\"");
  return requireFile(libertyFolder_ / (libraryName_ + "__" + cornerName + libertySuffix_),
                     "kit Liberty file of corner " + cornerName);
}

bool KitLocation::shipsCorner(const std::string& cornerName) const {
  if (!isCornerName(cornerName))
    throw Error("not a corner name: \"" + cornerName + "\"");
  return std::filesystem::is_regular_file(libertyFolder_ / (libraryName_ + "__" + cornerName + libertySuffix_));
}

std::string KitLocation::cellName(const std::string& shortName) const {
  if (shortName.empty() || shortName.find("__") != std::string::npos)
    throw Error("not a short cell name: \"" + shortName + "\" (expected a name such as inv_1)");
  return libraryName_ + "__" + shortName;
}

std::string KitLocation::shortCellName(const std::string& cellName) const {
  const std::string prefix = libraryName_ + "__";
  if (cellName.size() <= prefix.size() || cellName.compare(0, prefix.size(), prefix) != 0)
    throw Error("cell " + cellName + " is not in library " + libraryName_);
  return cellName.substr(prefix.size());
}

}  // namespace tavlo::kit
