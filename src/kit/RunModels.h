// ----------------------------------------------------------------------------
// RunModels.h
// The run's model library from the kit's
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "kit/DeviceModelFile.h"

namespace tavlo::kit {

// Drawn sizes by device, device names as the netlists give them
using DeviceSizes = std::map<std::string, std::vector<DrawnSize>>;

// Adds every kit device card (sky130_fd_pr__...) of a netlist file to sizes; throws on a card without w= or l=
void addNetlistSizes(const std::string& netlistText, const std::string& sourceName, DeviceSizes& sizes);

// What a run's decks instantiate
struct ModelRequest {
  std::filesystem::path kitLibrary;    // the kit's combined model library
  std::vector<std::string> processes;  // tt
  DeviceSizes fixed;                   // every drawn size of the run's netlists and benches
  DeviceSizes scanFixed;               // the fixed devices of decks that scan a device's width
  std::vector<std::string> scanned;    // devices whose sizes are not fixed in advance
  bool monteCarlo = false;             // tt_mc, tt_mc_global and tt_mc_mismatch too
};

// build/RUN/models/: models.lib with a section per process that holds the kit section's parameters and
// parameter files and, in place of its device files, devices.spice: each device that the run instantiates,
// with only the bins that hold one of its drawn sizes, boundaries kept. A device that the continuous files do
// not define comes whole from the kit's legacy files of that device. PROCESS_scan holds devices_scan.spice,
// where the scanned devices keep every bin. With monteCarlo, tt_mc (both switches), tt_mc_global and
// tt_mc_mismatch take the mc section's parameters and every include in its order, devices.spice in place of
// its device files. The files that include others stay there, since montecarlo.spice draws the global
// parameters, and leaving it out or moving it changes every sample. Every generated file says in its first
// line that it is generated and from which kit file.
class RunModels {
public:
  static RunModels write(const ModelRequest& request, const std::filesystem::path& folder);

  const std::filesystem::path& library() const { return library_; }
  static std::string scanSection(const std::string& process) { return process + "_scan"; }

private:
  std::filesystem::path library_;
};

}  // namespace tavlo::kit
