// ----------------------------------------------------------------------------
// RunModels.cpp
// The run's model library from the kit's
// ----------------------------------------------------------------------------
#include "kit/RunModels.h"

#include <algorithm>
#include <set>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "kit/ModelSection.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"

namespace tavlo::kit {

namespace fs = std::filesystem;

namespace {

constexpr const char* kDevices = "devices.spice";
constexpr const char* kScanDevices = "devices_scan.spice";
constexpr const char* kMismatchSwitch = "MC_MM_SWITCH";
constexpr const char* kGlobalSwitch = "MC_PR_SWITCH";

// One section of the kit, each include with what it holds, in the section's order
struct SortedSection {
  ModelSection section;
  std::vector<std::pair<fs::path, ModelFileKind>> files;

  std::vector<fs::path> filesOf(ModelFileKind kind) const {
    std::vector<fs::path> chosen;
    for (const auto& [file, fileKind] : files)
      if (fileKind == kind)
        chosen.push_back(file);
    return chosen;
  }
};

SortedSection sortSection(const fs::path& library, const std::string& name) {
  SortedSection sorted{ModelSection::read(library, name), {}};
  for (const auto& file : sorted.section.includes)
    sorted.files.push_back({file, classifyModelFile(file)});
  return sorted;
}

// A section's includes with the device files replaced by one generated file where the first of them was. With
// keepIncludes, files that include others stay, so that a Monte Carlo section draws its random numbers in the
// kit's order; without, they are left out, and legacy devices come from the files they include.
std::vector<std::string> sectionIncludes(const SortedSection& sorted, const std::string& devices, bool keepIncludes) {
  std::vector<std::string> includes;
  bool placed = false;
  for (const auto& [file, kind] : sorted.files) {
    if (kind == ModelFileKind::Devices) {
      if (!placed)
        includes.push_back(devices);
      placed = true;
    } else if (kind == ModelFileKind::Parameters || keepIncludes) {
      includes.push_back(file.string());
    }
  }
  if (!placed)
    throw Error("section " + sorted.section.name + " includes no device file");
  return includes;
}

// Subcircuits of the devices that the continuous files define, first definition first, and the devices they lack
struct DeviceText {
  std::string text;
  std::set<fs::path> sources;
  std::vector<std::string> missing;
};

DeviceText deviceText(const std::vector<fs::path>& deviceFiles, const DeviceSizes& fixed,
                      const std::vector<std::string>& whole) {
  std::vector<DeviceModelFile> files;
  for (const auto& file : deviceFiles)
    files.push_back(DeviceModelFile::read(file));
  DeviceText result;
  auto take = [&](const std::string& device, const std::vector<DrawnSize>* sizes) {
    for (const auto& file : files) {
      if (!file.defines(device))
        continue;
      result.text += sizes ? file.prunedSubcircuit(device, *sizes) : file.wholeSubcircuit(device);
      result.sources.insert(file.sourceName());
      return;
    }
    result.missing.push_back(device);
  };
  for (const auto& [device, sizes] : fixed)
    if (std::find(whole.begin(), whole.end(), device) == whole.end())
      take(device, &sizes);
  for (const auto& device : whole)
    take(device, nullptr);
  return result;
}

std::string sourcesText(const std::set<fs::path>& sources) {
  std::string text;
  for (const auto& source : sources)
    text += (text.empty() ? "" : ", ") + source.string();
  return text.empty() ? "no kit file" : text;
}

}  // namespace

void addNetlistSizes(const std::string& netlistText, const std::string& sourceName, DeviceSizes& sizes) {
  auto library = netlist::SpiceLibrary::fromText(netlistText, sourceName);
  for (const auto& subcircuit : library.subcircuits())
    for (const auto& card : subcircuit.cards) {
      auto fields = netlist::splitFields(card);
      if (fields.empty() || (lowerCase(fields[0].substr(0, 1)) != "x" && lowerCase(fields[0].substr(0, 1)) != "m"))
        continue;
      std::string device;
      double fingers = 1;
      for (size_t index = fields.size(); index-- > 1;) {
        auto equals = fields[index].find('=');
        if (equals == std::string::npos) {
          device = fields[index];
          break;
        }
        if (lowerCase(fields[index].substr(0, equals)) == "nf")
          fingers = netlist::parseSpiceNumber(fields[index].substr(equals + 1));
      }
      if (!netlist::isKitDevice(device))
        continue;
      if (!(fingers >= 1))
        throw Error(sourceName + ": a device card gives nf below 1: " + card);
      auto size = netlist::parseDeviceSize(card);
      auto& list = sizes[lowerCase(device)];
      DrawnSize drawn{size.width / fingers, size.length};
      bool known = std::any_of(list.begin(), list.end(), [&](const DrawnSize& other) {
        return other.width == drawn.width && other.length == drawn.length;
      });
      if (!known)
        list.push_back(drawn);
    }
}

RunModels RunModels::write(const ModelRequest& request, const fs::path& folder) {
  if (request.processes.empty())
    throw Error("the run's model library needs a process");
  if (request.fixed.empty())
    throw Error("the run's model library needs the run's devices");

  // Devices of the run and of the scanning decks, from the first process's device files
  auto first = sortSection(request.kitLibrary, request.processes.front());
  auto deviceFiles = first.filesOf(ModelFileKind::Devices);
  auto fixed = deviceText(deviceFiles, request.fixed, {});
  auto scan = deviceText(deviceFiles, request.scanFixed, request.scanned);
  std::string header = "* Generated by tavlo from the kit's " + request.kitLibrary.string() + " (devices from ";
  writeTextFile(folder / kDevices, header + sourcesText(fixed.sources) + "): the run's devices, only the bins that "
                "hold their drawn sizes\n" + fixed.text);
  writeTextFile(folder / kScanDevices, header + sourcesText(scan.sources) + "): the width scan's devices, the "
                "scanned ones with every bin\n" + scan.text);

  // One section per process, and one for its width scan
  std::string library = "* Generated by tavlo from the kit's " + request.kitLibrary.string() +
                        ": its process sections with the run's devices alone\n";
  for (const auto& process : request.processes) {
    auto sorted = process == first.section.name ? first : sortSection(request.kitLibrary, process);
    for (const auto& file : sorted.filesOf(ModelFileKind::Devices))
      if (std::find(deviceFiles.begin(), deviceFiles.end(), file) == deviceFiles.end())
        throw Error("section " + process + " includes device file " + file.string() + ", which section " +
                    first.section.name + " does not");
    for (const auto& [devices, name, missing] :
         {std::tuple{kDevices, process, &fixed.missing}, {kScanDevices, scanSection(process), &scan.missing}}) {
      auto includes = sectionIncludes(sorted, devices, false);
      for (const auto& device : *missing)
        for (const auto& file : findLegacyDeviceFiles(sorted.filesOf(ModelFileKind::Includes), device))
          includes.push_back(file.string());
      library += "\n" + sectionText(name, sorted.section.parameters, includes);
    }
  }

  // Monte Carlo sections on the mc section's parameters and the same device files
  if (request.monteCarlo) {
    auto global = sortSection(request.kitLibrary, "mc");
    auto mismatch = sortSection(request.kitLibrary, "tt_mm");
    for (const auto& [name, mismatchOn, globalOn] :
         {std::tuple{"tt_mc", true, true}, {"tt_mc_global", false, true}, {"tt_mc_mismatch", true, false}}) {
      auto parameters = global.section.parameters;
      for (const char* key : {kMismatchSwitch, kGlobalSwitch}) {
        auto found = std::find_if(parameters.begin(), parameters.end(),
                                  [&](const auto& pair) { return pair.first == key; });
        if (found == parameters.end())
          throw Error(request.kitLibrary.string() + ": section mc does not set " + key);
        found->second = std::string(key) == kMismatchSwitch ? (mismatchOn ? "1" : "0") : (globalOn ? "1" : "0");
      }
      auto includes = sectionIncludes(global, kDevices, true);
      for (const auto& device : fixed.missing)
        for (const auto& file : findLegacyDeviceFiles(mismatch.filesOf(ModelFileKind::Includes), device))
          includes.push_back(file.string());
      library += "\n" + sectionText(name, parameters, includes);
    }
  }

  RunModels models;
  models.library_ = folder / "models.lib";
  writeTextFile(models.library_, library);
  return models;
}

}  // namespace tavlo::kit
