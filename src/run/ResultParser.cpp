// ----------------------------------------------------------------------------
// ResultParser.cpp
// Strict parser of ngspice deck output
// ----------------------------------------------------------------------------
#include "run/ResultParser.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>

#include "common/Error.h"
#include "common/TextTools.h"

namespace tavlo::run {

namespace {

bool startsWith(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

bool endsWith(const std::string& text, const std::string& suffix) {
  return text.size() >= suffix.size() &&
         text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

std::string joinNames(const std::set<std::string>& names) {
  std::string joined;
  for (const auto& name : names)
    joined += (joined.empty() ? "" : ", ") + name;
  return joined;
}

bool isResultLine(const std::string& line) {
  return !line.empty() && line[0] == '@' && (line.size() == 1 || line[1] == ' ' || line[1] == '\t');
}

// " meas tran tout when v(y)=0.2 fall=1 failed!" gives "tout"
bool parseMeasureFailed(const std::string& line, std::string& name) {
  if (!endsWith(line, "failed!"))
    return false;
  const auto words = splitWords(line);
  if (words.size() < 4)
    return false;
  const auto command = lowerCase(words[0]);
  if (command != "meas" && command != "measure")
    return false;
  name = lowerCase(words[2]);
  return true;
}

// "Error: measure  tout  when(WHEN) : out of interval" gives "tout"
bool parseMeasureOutOfInterval(const std::string& line, std::string& name) {
  if (!startsWith(line, "Error: measure ") || !endsWith(line, "out of interval"))
    return false;
  const auto words = splitWords(line);
  if (words.size() < 5)
    return false;
  name = lowerCase(words[2]);
  return true;
}

// "Error: &tout: no such variable." gives "tout"
bool parseUndefinedVector(const std::string& line, std::string& name) {
  const std::string prefix = "Error: &";
  if (!startsWith(line, prefix))
    return false;
  const auto rest = line.substr(prefix.size());
  for (const std::string suffix : {": no such variable.", ": no such variable"}) {
    if (endsWith(rest, suffix) && rest.size() > suffix.size()) {
      name = lowerCase(rest.substr(0, rest.size() - suffix.size()));
      return name.find_first_of(" \t") == std::string::npos;
    }
  }
  return false;
}

bool isWarning(const std::string& line) {
  return startsWith(lowerCase(line), "warning");
}

bool isErrorLine(const std::string& line) {
  if (startsWith(line, "Error") || startsWith(line, "ERROR"))
    return true;
  const auto lower = lowerCase(line);
  static const char* const patterns[] = {
      "error:", "fatal", "timestep too small", "simulation(s) aborted", "no such command", "is not a valid",
      "unable to open", "singular matrix", "too few parameters", "too many parameters", "doanalyses"};
  for (const char* pattern : patterns)
    if (lower.find(pattern) != std::string::npos)
      return true;
  return false;
}

bool parseInteger(const std::string& text, int& value) {
  if (text.empty() || text.size() > 9)
    return false;
  for (std::size_t i = 0; i < text.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(text[i])) && !(i == 0 && text[i] == '-' && text.size() > 1))
      return false;
  value = std::stoi(text);
  return true;
}

// Lines between two result lines that concern measures
struct PendingFailures {
  std::set<std::string> failedMeasures;
  std::vector<std::pair<std::string, std::string>> undefinedVectors;
  std::vector<std::string> measureLines;
};

}  // namespace

double PointResult::value(const std::string& key) const {
  if (failed)
    throw Error("point " + std::to_string(point) + " failed (" + reason + "), so it has no value for " + key);
  const auto found = fields.find(key);
  if (found == fields.end())
    throw Error("point " + std::to_string(point) + " has no field " + key);
  const std::string& text = found->second;
  const bool plainCharacters =
      !text.empty() && text.find_first_not_of("0123456789+-.eE") == std::string::npos;
  char* end = nullptr;
  const double number = plainCharacters ? std::strtod(text.c_str(), &end) : 0.0;
  if (!plainCharacters || end != text.c_str() + text.size() || !std::isfinite(number))
    throw Error("point " + std::to_string(point) + " field " + key + " is not a number: '" + text + "'");
  return number;
}

DeckResult parseDeckOutput(const std::string& output, int expectedPoints) {
  if (expectedPoints < 0)
    throw Error("negative expected point count " + std::to_string(expectedPoints));

  DeckResult result;
  PendingFailures pending;
  auto failDeck = [&result](const std::string& message) {
    result.failed = true;
    result.errors.push_back(message);
  };

  // ngspice buffers standard output and flushes it at each analysis, while standard error is written at
  // once. A stderr line can therefore come before stdout lines printed ahead of it, never after. The measure
  // lines of a point follow its own analysis, so they land after the previous point's result line.
  for (const auto& rawLine : splitLines(output)) {
    const auto line = trim(rawLine);
    if (line.empty())
      continue;
    std::string name;

    // Measure lines wait for the next result line
    if (parseMeasureFailed(line, name) || parseMeasureOutOfInterval(line, name)) {
      pending.failedMeasures.insert(name);
      pending.measureLines.push_back(line);
      continue;
    }
    if (parseUndefinedVector(line, name)) {
      pending.undefinedVectors.emplace_back(name, line);
      continue;
    }
    // A redefined subcircuit keeps its first definition, which may not be the one meant, and an ignored
    // command such as setseed 0 leaves the deck running on what came before
    if (isWarning(line)) {
      const auto lower = lowerCase(line);
      if (lower.find("redefinition") != std::string::npos || lower.find("ignored") != std::string::npos)
        failDeck(line);
      else
        result.warnings.push_back(line);
      continue;
    }
    if (!isResultLine(line)) {
      if (isErrorLine(line))
        failDeck(line);
      continue;
    }

    // Result line fields
    PointResult point;
    bool garbled = false;
    const auto words = splitWords(line);
    for (std::size_t i = 1; i < words.size(); ++i) {
      const auto equals = words[i].find('=');
      if (equals == std::string::npos || equals == 0 ||
          !point.fields.emplace(words[i].substr(0, equals), words[i].substr(equals + 1)).second)
        garbled = true;
    }
    const auto pointField = point.fields.find("point");
    if (garbled || pointField == point.fields.end() || !parseInteger(pointField->second, point.point)) {
      failDeck("result line does not parse: " + line);
      pending = PendingFailures();
      continue;
    }

    // Undefined vectors pass only as the echo of a measure that failed here
    for (const auto& [vector, vectorLine] : pending.undefinedVectors)
      if (pending.failedMeasures.count(vector) == 0)
        failDeck(vectorLine);

    // Failed point
    std::set<std::string> emptyKeys;
    for (const auto& [key, text] : point.fields)
      if (text.empty())
        emptyKeys.insert(key);
    std::vector<std::string> reasons;
    if (!pending.failedMeasures.empty())
      reasons.push_back("measure failed: " + joinNames(pending.failedMeasures));
    if (!emptyKeys.empty())
      reasons.push_back("empty value: " + joinNames(emptyKeys));
    for (const auto& reason : reasons)
      point.reason += (point.reason.empty() ? "" : "; ") + reason;
    point.failed = !reasons.empty();
    pending = PendingFailures();

    // Range and uniqueness
    if (point.point < 0 || point.point >= expectedPoints) {
      failDeck("point " + std::to_string(point.point) + " outside 0.." + std::to_string(expectedPoints - 1) +
               ": " + line);
      continue;
    }
    if (!result.points.emplace(point.point, point).second)
      failDeck("point " + std::to_string(point.point) + " echoed twice: " + line);
  }

  // Measure lines with no result line after them
  for (const auto& measureLine : pending.measureLines)
    failDeck("measure failure after the last result line: " + measureLine);
  for (const auto& undefinedVector : pending.undefinedVectors)
    failDeck(undefinedVector.second);

  // Missing points
  for (int index = 0; index < expectedPoints; ++index) {
    if (result.points.count(index) == 0) {
      PointResult missing;
      missing.point = index;
      missing.failed = true;
      missing.reason = "missing";
      result.points.emplace(index, missing);
    }
  }

  // A failed deck fails every point
  if (result.failed) {
    for (auto& [index, point] : result.points) {
      if (!point.failed) {
        point.failed = true;
        point.reason = "deck failed";
      }
    }
  }
  return result;
}

}  // namespace tavlo::run
