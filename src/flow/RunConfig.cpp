// ----------------------------------------------------------------------------
// RunConfig.cpp
// Run configuration read from runs/NAME.toml
// ----------------------------------------------------------------------------
#include "flow/RunConfig.h"

#include <algorithm>
#include <climits>
#include <cmath>
#include <regex>
#include <set>

#include <toml++/toml.hpp>

#include "common/Error.h"
#include "common/TextFile.h"
#include "measure/Corner.h"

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

// Whole number within limits, or throws
int wholeNumber(const toml::table& table, const std::string& key, long long least, const std::string& where) {
  auto value = table[key].value_exact<int64_t>();
  if (!value)
    throw Error(where + ": " + key + " must be a whole number");
  if (*value < least || *value > INT_MAX)
    throw Error(where + ": " + key + " is " + std::to_string(*value) + ", outside " + std::to_string(least) +
                " to " + std::to_string(INT_MAX));
  return int(*value);
}

MonteCarloRequest readMonteCarlo(const toml::table* table, const RunConfig& config, const std::string& where) {
  if (!table)
    throw Error(where + " must be a table");
  refuseUnknownKeys(*table, {"seed", "samples", "temperature", "supplies", "libraries", "replay"}, where);
  if (!config.margins)
    throw Error(where + " needs [margins], whose levels drive the chain's input");
  MonteCarloRequest request;
  // ngspice ignores setseed 0 with a warning
  request.seed = wholeNumber(*table, "seed", 1, where);
  // A standard deviation needs two samples or more
  request.samples = wholeNumber(*table, "samples", 2, where);
  if (request.samples - 1 > INT_MAX - request.seed)
    throw Error(where + ": seed plus samples passes " + std::to_string(INT_MAX) + ", the largest seed ngspice takes");

  // Replayed samples, the first of the run, all of them unless fewer are named
  request.replay = request.samples;
  if ((*table)["replay"]) {
    request.replay = wholeNumber(*table, "replay", 1, where);
    if (request.replay > request.samples)
      throw Error(where + ": replay is " + std::to_string(request.replay) + ", more than the " +
                  std::to_string(request.samples) + " samples");
  }

  // Temperature of a margins row
  auto temperature = (*table)["temperature"].value<double>();
  if (!temperature)
    throw Error(where + ": temperature must be a number");
  request.temperature = *temperature;
  const auto& temperatures = config.margins->temperatures;
  if (std::find(temperatures.begin(), temperatures.end(), request.temperature) == temperatures.end())
    throw Error(where + ": temperature " + formatNumber(request.temperature) + " C is not one of [margins]");

  // Supplies of the grid
  const toml::array* supplies = (*table)["supplies"].as_array();
  if (!supplies || supplies->empty())
    throw Error(where + ": supplies must be a list of one or more numbers");
  auto grid = measure::Corner::gridSupplies();
  for (const auto& element : *supplies) {
    auto supply = element.value<double>();
    if (!supply)
      throw Error(where + ": supplies holds an entry that is not a number");
    auto onGrid = std::find_if(grid.begin(), grid.end(), [&](double point) { return std::fabs(point - *supply) < 1e-9; });
    if (onGrid == grid.end())
      throw Error(where + ": supply " + formatNumber(*supply) + " V is not on the grid of 0.400 to 0.625 V");
    if (std::find(request.supplies.begin(), request.supplies.end(), *onGrid) != request.supplies.end())
      throw Error(where + ": supply " + formatNumber(*supply) + " V is listed twice");
    request.supplies.push_back(*onGrid);
  }

  // Libraries by label
  request.libraries = stringList(*table, "libraries", where);
  for (const auto& label : request.libraries) {
    bool known = std::any_of(config.libraries.begin(), config.libraries.end(),
                             [&](const LibraryRequest& library) { return library.label == label; });
    if (!known)
      throw Error(where + ": unknown library " + label + "; name the label of a [[library]]");
    if (std::count(request.libraries.begin(), request.libraries.end(), label) > 1)
      throw Error(where + ": library " + label + " is listed twice");
    if (!config.findLibrary(label).netlists.empty())
      throw Error(where + ": library " + label + " has given netlists; the chain uses the kit's");
  }
  return request;
}

}  // namespace

RunConfig RunConfig::read(const std::filesystem::path& path) {
  toml::table root = parseFile(path);
  std::string where = path.string();
  refuseUnknownKeys(root, {"name", "library", "margins", "failures", "montecarlo"}, where);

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
  if (root["montecarlo"])
    config.monteCarlo = readMonteCarlo(root["montecarlo"].as_table(), config, where + " [montecarlo]");
  return config;
}

const LibraryRequest& RunConfig::findLibrary(const std::string& label) const {
  for (const auto& library : libraries)
    if (library.label == label)
      return library;
  throw Error(name + ": no [[library]] is labelled " + label);
}

std::vector<std::string> MonteCarloRequest::cornerNames() const {
  std::vector<std::string> names;
  for (double supply : supplies)
    names.push_back(measure::Corner::nameFor("tt", temperature, supply));
  return names;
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
