// ----------------------------------------------------------------------------
// VariationModels.cpp
// Model sections with mismatch and global variation
// ----------------------------------------------------------------------------
#include "variation/VariationModels.h"

#include <algorithm>
#include <map>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo::variation {

namespace fs = std::filesystem;

namespace {

constexpr const char* kMismatchSwitch = "MC_MM_SWITCH";
constexpr const char* kGlobalSwitch = "MC_PR_SWITCH";

struct Section {
  std::vector<std::pair<std::string, std::string>> parameters;
  std::vector<fs::path> includes;  // canonical
};

std::string unquoted(const std::string& text) {
  if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
    return text.substr(1, text.size() - 2);
  return text;
}

// The included file of an .include card, resolved against the including file's folder
fs::path includedFile(const std::vector<std::string>& words, const fs::path& including, const std::string& line) {
  if (words.size() != 2)
    throw Error(including.string() + ": garbled include card: " + line);
  fs::path file = unquoted(words[1]);
  if (file.is_relative())
    file = including.parent_path() / file;
  if (!fs::exists(file))
    throw Error(including.string() + " includes " + file.string() + ", which does not exist");
  return fs::canonical(file);
}

// One .lib NAME ... .endl section of the kit's model library
Section readSection(const std::string& text, const fs::path& library, const std::string& name) {
  Section section;
  bool inside = false;
  bool found = false;
  bool closed = false;
  for (const auto& rawLine : splitLines(text)) {
    auto line = trim(rawLine, " \t\r");
    if (line.empty() || line[0] == '*')
      continue;
    auto words = splitWords(line);
    auto keyword = lowerCase(words[0]);
    if (!inside) {
      if (keyword == ".lib" && words.size() == 2 && words[1] == name)
        inside = found = true;
      continue;
    }
    if (keyword == ".endl") {
      if (words.size() > 2 || (words.size() == 2 && words[1] != name))
        throw Error(library.string() + ": section " + name + " ends with " + line);
      closed = true;
      break;
    }
    if (keyword == ".param") {
      auto assignment = line.substr(words[0].size());
      auto equals = assignment.find('=');
      if (equals == std::string::npos)
        throw Error(library.string() + ": garbled parameter card in section " + name + ": " + line);
      section.parameters.push_back({trim(assignment.substr(0, equals)), trim(assignment.substr(equals + 1))});
    } else if (keyword == ".include" || keyword == ".inc") {
      section.includes.push_back(includedFile(words, library, line));
    } else {
      throw Error(library.string() + ": card that a model section should not hold, in " + name + ": " + line);
    }
  }
  if (!found)
    throw Error(library.string() + " has no section " + name);
  if (!closed)
    throw Error(library.string() + ": section " + name + " has no .endl");
  return section;
}

bool holds(const std::vector<fs::path>& files, const fs::path& file) {
  return std::find(files.begin(), files.end(), file) != files.end();
}

}  // namespace

const std::vector<std::string>& VariationModels::cellLegacyDevices() {
  static const std::vector<std::string> devices{"sky130_fd_pr__special_nfet_01v8"};
  return devices;
}

VariationModels::VariationModels(const fs::path& kitModelLibrary, const std::string& process,
                                 const std::vector<std::string>& legacyDevices)
    : process_(process) {
  if (process != "tt")
    throw Error("the kit's mc section varies the tt process only, not " + process);
  auto text = readTextFile(kitModelLibrary);
  auto mismatch = readSection(text, kitModelLibrary, process + "_mm");
  auto global = readSection(text, kitModelLibrary, "mc");

  // Parameters of mc, whose two switches each section sets
  parameters_ = global.parameters;
  for (const char* name : {kMismatchSwitch, kGlobalSwitch}) {
    auto found = std::find_if(parameters_.begin(), parameters_.end(), [&](const auto& pair) { return pair.first == name; });
    if (found == parameters_.end())
      throw Error(kitModelLibrary.string() + ": section mc does not set " + name);
  }

  // Every include of mc, then what only tt_mm holds among the shared model files
  includes_ = global.includes;
  std::vector<fs::path> legacyFiles;
  for (const auto& file : mismatch.includes)
    if (!holds(includes_, file))
      legacyFiles.push_back(file);

  // Legacy devices from tt_mm's own files, one include level down
  for (const auto& device : legacyDevices) {
    std::vector<fs::path> deviceFiles;
    for (const auto& legacy : legacyFiles)
      for (const auto& rawLine : splitLines(readTextFile(legacy))) {
        auto line = trim(rawLine, " \t\r");
        auto words = splitWords(line);
        if (words.empty() || (lowerCase(words[0]) != ".include" && lowerCase(words[0]) != ".inc"))
          continue;
        auto file = includedFile(words, legacy, line);
        if (file.filename().string().rfind(device + "__", 0) == 0 && !holds(deviceFiles, file))
          deviceFiles.push_back(file);
      }
    if (deviceFiles.empty())
      throw Error(kitModelLibrary.string() + ": no legacy file of section " + process + "_mm defines " + device);
    for (const auto& file : deviceFiles)
      includes_.push_back(file);
  }
}

std::string VariationModels::sectionName(Variation variation) const {
  switch (variation) {
    case Variation::Both:
      return process_ + "_mc";
    case Variation::Global:
      return process_ + "_mc_global";
    case Variation::Mismatch:
      return process_ + "_mc_mismatch";
  }
  throw Error("unknown variation");
}

std::string VariationModels::text() const {
  std::string text =
      "* Tavlo variation models, generated by tavlo from the kit's " + process_ + "_mm and mc sections\n";
  for (auto variation : {Variation::Both, Variation::Global, Variation::Mismatch}) {
    auto name = sectionName(variation);
    bool mismatchOn = variation != Variation::Global;
    bool globalOn = variation != Variation::Mismatch;
    text += "\n.lib " + name + "\n";
    for (const auto& [parameter, value] : parameters_) {
      std::string setting = parameter == kMismatchSwitch ? (mismatchOn ? "1" : "0")
                            : parameter == kGlobalSwitch ? (globalOn ? "1" : "0")
                                                         : value;
      text += ".param " + parameter + "=" + setting + "\n";
    }
    for (const auto& file : includes_)
      text += ".include \"" + file.string() + "\"\n";
    text += ".endl " + name + "\n";
  }
  return text;
}

}  // namespace tavlo::variation
