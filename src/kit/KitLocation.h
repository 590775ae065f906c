// ----------------------------------------------------------------------------
// KitLocation.h
// Where the kit's files lie under $PDK_ROOT
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "netlist/SpiceLibrary.h"

namespace tavlo::kit {

// The only code that names kit paths
class KitLocation {
public:
  // The kit's typical Liberty corner, whose header and grids every run starts from and whose supply is the
  // slew reference
  static constexpr const char* kReferenceCorner = "tt_025C_1v80";

  // Reads $PDK_ROOT. Throws when it is unset, when the library is unknown, or when the netlist,
  // LEF or model library is missing.
  static KitLocation find(const std::string& libraryName);
  static std::vector<std::string> knownLibraries();  // sky130_fd_sc_hd, sky130_fd_sc_hdll

  const std::string& libraryName() const { return libraryName_; }
  const std::filesystem::path& pdkRoot() const { return pdkRoot_; }

  // Liberty file of a corner named as the kit names its files (tt_025C_1v80); throws when missing
  std::filesystem::path libertyFile(const std::string& cornerName) const;

  // Whether the kit ships a Liberty file of the corner. Decks at such a corner drive their inputs with the
  // kit's ramp, and the other corners with the library's FO4 driver shapes.
  bool shipsCorner(const std::string& cornerName) const;
  const std::filesystem::path& netlistFile() const { return netlistFile_; }
  netlist::NetlistForm netlistForm() const { return netlistForm_; }  // hdll ships CDL only
  const std::filesystem::path& lefFile() const { return lefFile_; }
  const std::filesystem::path& modelLibrary() const { return modelLibrary_; }

  // inv_1 <-> sky130_fd_sc_hd__inv_1
  std::string cellName(const std::string& shortName) const;
  std::string shortCellName(const std::string& cellName) const;

private:
  std::string libraryName_;
  std::filesystem::path pdkRoot_;
  std::filesystem::path libertyFolder_;
  std::string libertySuffix_;
  std::filesystem::path netlistFile_;
  netlist::NetlistForm netlistForm_ = netlist::NetlistForm::Spice;
  std::filesystem::path lefFile_;
  std::filesystem::path modelLibrary_;
};

}  // namespace tavlo::kit
