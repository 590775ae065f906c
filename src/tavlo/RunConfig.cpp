// ----------------------------------------------------------------------------
// RunConfig.cpp
// Run configuration read from runs/NAME.toml
// ----------------------------------------------------------------------------
#include "tavlo/RunConfig.h"

#include <regex>
#include <set>

#include <toml++/toml.hpp>

#include "common/Error.h"

namespace tavlo {

namespace {

toml::table parseFile(const std::filesystem::path& path) {
  if (!std::filesystem::exists(path))
    throw Error("no file " + path.string());
  try {
    return toml::parse_file(path.string());
  } catch (const toml::parse_error& error) {
    throw Error(path.string() + ": " + std::string(error.description()));
  }
}

void refuseUnknownKeys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table)
    if (!known.count(std::string(key.str())))
      throw Error(where + ": unknown key " + std::string(key.str()));
}

std::vector<std::string> stringList(const toml::table& table, const std::string& key, const std::string& where) {
  const toml::array* array = table[key].as_array();
  if (!array || array->empty())
    throw Error(where + ": " + key + " must be a list of one or more names");
  std::vector<std::string> result;
  for (const auto& element : *array) {
    auto text = element.value<std::string>();
    if (!text || text->empty())
      throw Error(where + ": " + key + " holds an entry that is not a name");
    result.push_back(*text);
  }
  return result;
}

}  // namespace

RunConfig RunConfig::read(const std::filesystem::path& path) {
  toml::table root = parseFile(path);
  std::string where = path.string();
  refuseUnknownKeys(root, {"name", "library"}, where);

  RunConfig config;
  auto name = root["name"].value<std::string>();
  if (!name || !std::regex_match(*name, std::regex(R"([A-Za-z0-9_-]+)")))
    throw Error(where + ": name must be letters, digits, _ or -");
  config.name = *name;

  const toml::array* libraries = root["library"].as_array();
  if (!libraries || libraries->empty())
    throw Error(where + ": no [[library]]");
  for (const auto& element : *libraries) {
    const toml::table* table = element.as_table();
    if (!table)
      throw Error(where + ": [[library]] must be a table");
    refuseUnknownKeys(*table, {"name", "label", "cells", "corners", "limits", "netlists"}, where + " [[library]]");
    LibraryRequest request;
    auto libraryName = (*table)["name"].value<std::string>();
    auto limits = (*table)["limits"].value<std::string>();
    if (!libraryName || !limits)
      throw Error(where + ": each [[library]] needs name and limits");
    request.name = *libraryName;
    request.limits = *limits;
    request.label = request.name;
    if ((*table)["label"]) {
      auto label = (*table)["label"].value<std::string>();
      if (!label)
        throw Error(where + ": label must be a name");
      request.label = *label;
    }
    if (!std::regex_match(request.label, std::regex(R"([A-Za-z0-9_-]+)")))
      throw Error(where + ": label must be letters, digits, _ or -");
    if ((*table)["netlists"]) {
      auto netlists = (*table)["netlists"].value<std::string>();
      if (!netlists || netlists->empty())
        throw Error(where + ": netlists must name a folder");
      request.netlists = *netlists;
    }
    request.cells = stringList(*table, "cells", where + " [[library]] " + request.name);
    request.corners = stringList(*table, "corners", where + " [[library]] " + request.name);
    for (const auto& other : config.libraries)
      if (other.label == request.label)
        throw Error(where + ": two libraries write lib/" + request.label + "; give one a label");
    config.libraries.push_back(request);
  }
  return config;
}

std::filesystem::path LibraryRequest::libertyFile(const std::filesystem::path& runFolder,
                                                  const std::string& corner) const {
  return runFolder / "lib" / label / (corner + ".lib");
}

ArcLimits ArcLimits::read(const std::filesystem::path& path) {
  toml::table root = parseFile(path);
  ArcLimits limits;
  auto percent = root["limits"]["arc_error_pct"].value<double>();
  auto picoseconds = root["limits"]["arc_error_ps"].value<double>();
  if (!percent || !picoseconds || !(*percent > 0) || *picoseconds < 0)
    throw Error(path.string() + ": [limits] needs arc_error_pct and arc_error_ps");
  limits.percent = *percent;
  limits.picoseconds = *picoseconds;
  return limits;
}

}  // namespace tavlo
