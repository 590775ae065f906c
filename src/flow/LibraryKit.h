// ----------------------------------------------------------------------------
// LibraryKit.h
// One library's kit data and prepared netlists
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "deck/StimulusPoint.h"
#include "flow/RunConfig.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LibertyHeader.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"

namespace tavlo {

// The kit's reference Liberty, its thresholds, the cell netlists and their preparation into the run's
// netlists folder, for the stages that simulate the kit's own cells
struct LibraryKit {
  const LibraryRequest* request = nullptr;
  kit::KitLocation location;
  std::shared_ptr<const kit::LibertyGroup> kitLibrary;
  kit::LibertyHeader header;
  deck::Thresholds thresholds;
  std::unique_ptr<netlist::SpiceLibrary> spice;
  std::unique_ptr<netlist::NetlistPreparer> preparer;

  // Throws for a library with given netlists, whose cells the kit data need not match
  static std::unique_ptr<LibraryKit> open(const LibraryRequest& request, const std::filesystem::path& runFolder);

  kit::KitCell readCell(const std::string& shortName) const;
  std::vector<std::string> ports(const std::string& shortName) const;

  // The prepared netlist as a deck in the run's worker folders includes it
  std::filesystem::path netlistInclude(const std::string& shortName, const std::filesystem::path& runFolder) const;
};

// The least input transition of a cell's kit timing tables, the slew pilot's first ramp
double kitLeastSlew(const kit::KitCell& cell);

}  // namespace tavlo
