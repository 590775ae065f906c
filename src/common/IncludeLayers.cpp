// ----------------------------------------------------------------------------
// IncludeLayers.cpp
// Includes that run against the order of folders
// ----------------------------------------------------------------------------
#include "common/IncludeLayers.h"

#include <algorithm>
#include <regex>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo {

namespace fs = std::filesystem;

const std::vector<std::vector<std::string>>& IncludeLayers::layers() {
  static const std::vector<std::vector<std::string>> order{
      {"common"}, {"run", "netlist", "liberty"}, {"kit"}, {"deck"}, {"measure", "margins"}, {"variation"},
      {"check"},  {"flow"},                      {"tavlo"}};
  return order;
}

int IncludeLayers::findLayer(const std::string& folder) {
  const auto& order = layers();
  for (size_t layer = 0; layer < order.size(); ++layer)
    if (std::find(order[layer].begin(), order[layer].end(), folder) != order[layer].end())
      return int(layer);
  return -1;
}

std::vector<IncludeProblem> IncludeLayers::findProblems(const fs::path& sourceRoot) {
  if (!fs::is_directory(sourceRoot))
    throw Error(sourceRoot.string() + " is not a folder");
  static const std::regex quoted(R"re(^\s*#\s*include\s*"([^"]+)")re");
  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(sourceRoot)) {
    auto extension = entry.path().extension();
    if (entry.is_regular_file() && (extension == ".h" || extension == ".cpp"))
      files.push_back(entry.path());
  }
  std::sort(files.begin(), files.end());
  if (files.empty())
    throw Error(sourceRoot.string() + " holds no source file");

  std::vector<IncludeProblem> problems;
  for (const auto& file : files) {
    auto relative = fs::relative(file, sourceRoot);
    std::string folder = relative.begin()->string();
    int ownLayer = findLayer(folder);
    if (ownLayer < 0 || relative.parent_path() != fs::path(folder)) {
      problems.push_back({relative, 0, "", "the file lies in a folder that the layer order does not list"});
      continue;
    }
    int number = 0;
    for (const auto& line : splitLines(readTextFile(file))) {
      ++number;
      std::smatch match;
      if (!std::regex_search(line, match, quoted))
        continue;
      fs::path include = match[1].str();
      if (include.parent_path().empty()) {
        if (!fs::exists(file.parent_path() / include))
          problems.push_back({relative, number, include.string(), "no header of that name lies next to the file"});
        continue;
      }
      std::string target = include.begin()->string();
      int targetLayer = findLayer(target);
      if (targetLayer < 0)
        problems.push_back({relative, number, include.string(), "the layer order does not list folder " + target});
      else if (targetLayer > ownLayer)
        problems.push_back({relative, number, include.string(),
                            folder + " includes a header of " + target + ", which lies above it"});
    }
  }
  return problems;
}

}  // namespace tavlo
