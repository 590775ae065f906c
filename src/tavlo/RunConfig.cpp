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
  refuseUnknownKeys(root, {"name", "library", "margins", "failures"}, where);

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
    refuseUnknownKeys(*table, {"name", "label", "cells", "corners", "limits", "netlists", "failure_cells"},
                      where + " [[library]]");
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
    // Liberty cells and corners come together; a library with neither only has failure benches
    std::string libraryWhere = where + " [[library]] " + request.name;
    if ((*table)["cells"] || (*table)["corners"]) {
      request.cells = stringList(*table, "cells", libraryWhere);
      request.corners = stringList(*table, "corners", libraryWhere);
    }
    if ((*table)["failure_cells"])
      request.failureCells = stringList(*table, "failure_cells", libraryWhere);
    if (request.cells.empty() && request.failureCells.empty())
      throw Error(libraryWhere + ": give cells and corners, failure_cells, or both");
    for (const auto& other : config.libraries)
      if (other.label == request.label)
        throw Error(where + ": two libraries write lib/" + request.label + "; give one a label");
    config.libraries.push_back(request);
  }

  // Margins and failures
  if (root["margins"]) {
    const toml::table* table = root["margins"].as_table();
    if (!table)
      throw Error(where + ": [margins] must be a table");
    refuseUnknownKeys(*table, {"temperatures"}, where + " [margins]");
    const toml::array* array = (*table)["temperatures"].as_array();
    if (!array || array->empty())
      throw Error(where + ": [margins] temperatures must be a list of one or more numbers");
    MarginRequest request;
    for (const auto& element : *array) {
      auto value = element.value<double>();
      if (!value)
        throw Error(where + ": [margins] temperatures holds an entry that is not a number");
      request.temperatures.push_back(*value);
    }
    config.margins = request;
  }
  if (root["failures"]) {
    const toml::table* table = root["failures"].as_table();
    if (!table)
      throw Error(where + ": [failures] must be a table");
    refuseUnknownKeys(*table, {"corners"}, where + " [failures]");
    config.failures = FailureRequest{stringList(*table, "corners", where + " [failures]")};
    if (!config.margins)
      throw Error(where + ": [failures] needs [margins], whose levels drive its inputs");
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
