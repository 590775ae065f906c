// ----------------------------------------------------------------------------
// RunModelLibrary.h
// The run's model library, written and found
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

#include "flow/RunConfig.h"
#include "kit/RunModels.h"

namespace tavlo {

// Every drawn size that the run's decks instantiate: the netlists of every library's cells, failure cells and
// inv_1 (cut from the kit, or the given files), the ideal inverter's fixed devices and the device-spread
// devices. The ideal inverter's pfet, whose width the margins solver scans, keeps every bin in its own section.
kit::ModelRequest runModelRequest(const std::filesystem::path& root, const RunConfig& config);

// Writes build/RUN/models/ for the run
kit::RunModels writeRunModels(const std::filesystem::path& root, const RunConfig& config);

// build/RUN/models/models.lib, which must exist, as a deck in workFolder/wK/ includes it
std::filesystem::path runModelInclude(const std::filesystem::path& root, const std::string& runName,
                                      const std::filesystem::path& workFolder);

// Devices of a deck template with fixed sizes, and the devices whose width or length is a parameter
void addTemplateDevices(const std::string& templateText, const std::string& sourceName, kit::DeviceSizes& fixed,
                        std::vector<std::string>& scanned);

}  // namespace tavlo
