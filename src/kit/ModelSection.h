// ----------------------------------------------------------------------------
// ModelSection.h
// One section of the kit's model library
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace tavlo::kit {

// A .lib NAME ... .endl section: its parameters in order and its includes, each resolved against the
// library's folder
struct ModelSection {
  std::string name;
  std::vector<std::pair<std::string, std::string>> parameters;
  std::vector<std::filesystem::path> includes;  // canonical

  // Throws on a missing section, a section without .endl, a missing include or a card that a model
  // section should not hold
  static ModelSection read(const std::filesystem::path& library, const std::string& name);
};

// The files that a set of legacy corner files include, one level down, whose names start with DEVICE__ (the
// kit's .pm3 and .corner files of one device); throws when there is none
std::vector<std::filesystem::path> findLegacyDeviceFiles(const std::vector<std::filesystem::path>& legacyFiles,
                                                         const std::string& device);

// What a file that a section includes holds
enum class ModelFileKind {
  Parameters,  // parameters and options only
  Devices,     // device subcircuits
  Includes     // includes of other files, with or without parameters, as the legacy corner files and the
               // mc section's montecarlo.spice are
};
ModelFileKind classifyModelFile(const std::filesystem::path& file);

// A section's text: .lib NAME, its parameters, its includes (each as given) and .endl NAME
std::string sectionText(const std::string& name, const std::vector<std::pair<std::string, std::string>>& parameters,
                        const std::vector<std::string>& includes);

}  // namespace tavlo::kit
