// ----------------------------------------------------------------------------
// WrittenLibraries.cpp
// What a run configuration's libraries left in build/RUN
// ----------------------------------------------------------------------------
#include "flow/WrittenLibraries.h"

#include "kit/KitLocation.h"

namespace tavlo {

std::vector<check::WrittenLibrary> writtenLibraries(const std::filesystem::path& root, const RunConfig& config) {
  std::filesystem::path runFolder = root / "build" / config.name;
  std::vector<check::WrittenLibrary> libraries;
  for (const auto& request : config.libraries) {
    if (request.cells.empty())
      continue;
    auto location = kit::KitLocation::find(request.name);
    check::WrittenLibrary library;
    library.label = request.label;
    library.kitLibrary = request.name;
    library.models = runFolder / "models" / "models.lib";
    for (const auto& corner : request.corners)
      library.corners.push_back({corner, request.libertyFile(runFolder, corner)});
    for (const auto& shortName : request.cells) {
      std::string cell = location.cellName(shortName);
      library.cells.push_back(cell);
      library.netlists[cell] = request.netlists.empty() ? runFolder / "netlists" / (cell + ".spice")
                                                        : root / request.netlists / (cell + ".spice");
    }
    libraries.push_back(library);
  }
  return libraries;
}

}  // namespace tavlo
