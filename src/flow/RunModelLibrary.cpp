// ----------------------------------------------------------------------------
// RunModelLibrary.cpp
// The run's model library, written and found
// ----------------------------------------------------------------------------
#include "flow/RunModelLibrary.h"

#include <algorithm>
#include <set>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "kit/KitLocation.h"
#include "measure/Corner.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"
#include "variation/DeviceSpread.h"

namespace tavlo {

namespace fs = std::filesystem;

namespace {

constexpr const char* kInverter = "inv_1";
constexpr const char* kIdealInverterTemplate = "templates/ideal_inverter.sp";

void addUnique(std::vector<std::string>& names, const std::string& name) {
  if (std::find(names.begin(), names.end(), name) == names.end())
    names.push_back(name);
}

}  // namespace

void addTemplateDevices(const std::string& templateText, const std::string& sourceName, kit::DeviceSizes& fixed,
                        std::vector<std::string>& scanned) {
  std::string netlist;
  for (const auto& rawLine : splitLines(templateText)) {
    auto line = trim(rawLine, " \t\r");
    auto words = splitWords(line);
    if (words.size() < 2 || lowerCase(words[0].substr(0, 1)) != "x")
      continue;
    std::string device;
    bool parameterSize = false;
    for (const auto& word : words) {
      if (netlist::isKitDevice(word))
        device = lowerCase(word);
      auto key = lowerCase(word.substr(0, 2));
      if ((key == "w=" || key == "l=") && word.find('{') != std::string::npos)
        parameterSize = true;
    }
    if (device.empty())
      continue;
    if (parameterSize)
      addUnique(scanned, device);
    else
      netlist += line + "\n";
  }
  kit::addNetlistSizes(".subckt template_devices\n" + netlist + ".ends\n", sourceName, fixed);
}

kit::ModelRequest runModelRequest(const fs::path& root, const RunConfig& config) {
  kit::ModelRequest request;
  fs::path runFolder = root / "build" / config.name;
  std::set<std::string> processes;
  for (const auto& library : config.libraries) {
    auto location = kit::KitLocation::find(library.name);
    if (request.kitLibrary.empty())
      request.kitLibrary = location.modelLibrary();
    else if (request.kitLibrary != location.modelLibrary())
      throw Error(config.name + ": the libraries of the run do not share one model library");
    for (const auto& corner : library.corners)
      processes.insert(measure::Corner::parse(corner).process);

    // Cells, failure cells and inv_1, as the stages prepare or include them
    std::vector<std::string> cells = library.cells;
    for (const auto& cell : library.failureCells)
      addUnique(cells, cell);
    addUnique(cells, kInverter);
    if (library.netlists.empty()) {
      netlist::SpiceLibrary spice(location.netlistFile(), location.netlistForm());
      netlist::NetlistPreparer preparer(spice, runFolder / "netlists");
      for (const auto& cell : cells) {
        std::string name = location.cellName(cell);
        kit::addNetlistSizes(preparer.cut(name), name, request.fixed);
      }
    } else {
      for (const auto& cell : cells) {
        fs::path file = root / library.netlists / (location.cellName(cell) + ".spice");
        kit::addNetlistSizes(readTextFile(file), file.string(), request.fixed);
      }
    }
  }
  if (request.kitLibrary.empty())
    throw Error(config.name + ": the run configuration names no library");
  if (config.monteCarlo)
    processes.insert("tt");
  request.processes.assign(processes.begin(), processes.end());

  // The ideal inverter, whose pfet width is scanned, and the device-spread devices
  addTemplateDevices(readTextFile(root / kIdealInverterTemplate), kIdealInverterTemplate, request.scanFixed,
                     request.scanned);
  for (const auto& device : variation::DeviceSpread::devices())
    kit::addNetlistSizes(".subckt spread\nx1 d g s b " + device.model + " w=" + formatNumber(device.width) +
                             " l=" + formatNumber(device.length) + "\n.ends\n",
                         "device spread", request.fixed);
  for (const auto& [device, sizes] : request.scanFixed)
    for (const auto& size : sizes)
      kit::addNetlistSizes(".subckt scan\nx1 d g s b " + device + " w=" + formatNumber(size.width) + " l=" +
                               formatNumber(size.length) + "\n.ends\n",
                           "ideal inverter", request.fixed);
  request.monteCarlo = config.monteCarlo.has_value();
  return request;
}

kit::RunModels writeRunModels(const fs::path& root, const RunConfig& config) {
  return kit::RunModels::write(runModelRequest(root, config), root / "build" / config.name / "models");
}

fs::path runModelInclude(const fs::path& root, const std::string& runName, const fs::path& workFolder) {
  fs::path file = root / "build" / runName / "models" / "models.lib";
  if (!fs::is_regular_file(file))
    throw Error(file.string() + " does not exist: the run's model library is written by tavlo run");
  return run::SpiceRunner::includePath(file, workFolder);
}

}  // namespace tavlo
