// ----------------------------------------------------------------------------
// LibraryKit.cpp
// One library's kit data and prepared netlists
// ----------------------------------------------------------------------------
#include "flow/LibraryKit.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "common/Error.h"
#include "kit/LibertyReader.h"
#include "run/SpiceRunner.h"

namespace tavlo {

std::unique_ptr<LibraryKit> LibraryKit::open(const LibraryRequest& request, const std::filesystem::path& runFolder) {
  if (!request.netlists.empty())
    throw Error(request.label + ": the kit's cells are simulated here, not given netlists");
  auto kit = std::make_unique<LibraryKit>(LibraryKit{&request, kit::KitLocation::find(request.name), nullptr, {}, {},
                                                     nullptr, nullptr});
  kit->kitLibrary = kit::LibertyReader::readFile(kit->location.libertyFile(kit::KitLocation::kReferenceCorner));
  kit->header = kit::LibertyHeader::read(*kit->kitLibrary);
  kit->thresholds = deck::kitThresholds(kit->header);
  kit->spice = std::make_unique<netlist::SpiceLibrary>(kit->location.netlistFile(), kit->location.netlistForm());
  kit->preparer = std::make_unique<netlist::NetlistPreparer>(*kit->spice, runFolder / "netlists");
  return kit;
}

kit::KitCell LibraryKit::readCell(const std::string& shortName) const {
  return kit::KitCell::readCell(*kitLibrary, location.cellName(shortName), header);
}

std::vector<std::string> LibraryKit::ports(const std::string& shortName) const {
  return spice->subcircuit(location.cellName(shortName)).ports;
}

std::filesystem::path LibraryKit::netlistInclude(const std::string& shortName,
                                                 const std::filesystem::path& runFolder) const {
  return run::SpiceRunner::includePath(preparer->prepare(location.cellName(shortName)), runFolder / "work");
}

double kitLeastSlew(const kit::KitCell& cell) {
  double least = std::numeric_limits<double>::infinity();
  for (const auto& pin : cell.pins())
    for (const auto& timing : pin.timings)
      for (const auto& table : timing.tables)
        for (size_t axis = 0; axis < table.variables.size(); ++axis)
          if (table.variables[axis] == "input_net_transition") {
            const auto& index = axis == 0 ? table.index1 : table.index2;
            if (!index.empty())
              least = std::min(least, *std::min_element(index.begin(), index.end()));
          }
  if (!std::isfinite(least))
    throw Error(cell.name() + ": the kit gives no input transition index");
  return least;
}

}  // namespace tavlo
