// ----------------------------------------------------------------------------
// ModelSection.cpp
// One section of the kit's model library
// ----------------------------------------------------------------------------
#include "kit/ModelSection.h"

#include <algorithm>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo::kit {

namespace fs = std::filesystem;

namespace {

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

bool isInclude(const std::string& keyword) { return keyword == ".include" || keyword == ".inc"; }

}  // namespace

ModelSection ModelSection::read(const fs::path& library, const std::string& name) {
  ModelSection section;
  section.name = name;
  bool inside = false;
  bool found = false;
  bool closed = false;
  for (const auto& rawLine : splitLines(readTextFile(library))) {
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
    } else if (isInclude(keyword)) {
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

std::vector<fs::path> findLegacyDeviceFiles(const std::vector<fs::path>& legacyFiles, const std::string& device) {
  std::vector<fs::path> deviceFiles;
  for (const auto& legacy : legacyFiles)
    for (const auto& rawLine : splitLines(readTextFile(legacy))) {
      auto line = trim(rawLine, " \t\r");
      auto words = splitWords(line);
      if (words.empty() || !isInclude(lowerCase(words[0])))
        continue;
      auto file = includedFile(words, legacy, line);
      if (file.filename().string().rfind(device + "__", 0) == 0 &&
          std::find(deviceFiles.begin(), deviceFiles.end(), file) == deviceFiles.end())
        deviceFiles.push_back(file);
    }
  if (deviceFiles.empty())
    throw Error("no legacy corner file includes a file that defines " + device);
  return deviceFiles;
}

ModelFileKind classifyModelFile(const fs::path& file) {
  bool includes = false;
  for (const auto& rawLine : splitLines(readTextFile(file))) {
    auto line = lowerCase(trim(rawLine, " \t\r"));
    if (line.rfind(".subckt", 0) == 0)
      return ModelFileKind::Devices;
    includes = includes || line.rfind(".include", 0) == 0 || line.rfind(".inc ", 0) == 0;
  }
  return includes ? ModelFileKind::Includes : ModelFileKind::Parameters;
}

std::string sectionText(const std::string& name, const std::vector<std::pair<std::string, std::string>>& parameters,
                        const std::vector<std::string>& includes) {
  std::string text = ".lib " + name + "\n";
  for (const auto& [parameter, value] : parameters)
    text += ".param " + parameter + "=" + value + "\n";
  for (const auto& include : includes)
    text += ".include \"" + include + "\"\n";
  return text + ".endl " + name + "\n";
}

}  // namespace tavlo::kit
