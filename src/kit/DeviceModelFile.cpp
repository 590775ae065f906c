// ----------------------------------------------------------------------------
// DeviceModelFile.cpp
// Device subcircuits of a kit model file and their bins
// ----------------------------------------------------------------------------
#include "kit/DeviceModelFile.h"

#include <cmath>
#include <cstdlib>
#include <regex>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"

namespace tavlo::kit {

namespace {

// The kit's models_global sets .option scale=1.0u, so a drawn size of 0.15 is 0.15 um
constexpr double kScale = 1e-6;

// A size on a bin's boundary belongs to the bin; this is the rounding allowed there, far below a nanometre
constexpr double kBoundaryShare = 1e-9;

bool startsWith(const std::string& text, const std::string& prefix) {
  return lowerCase(text.substr(0, prefix.size())) == prefix;
}

// A bin limit of a model card, or nothing when the card does not give it
bool findLimit(const std::string& card, const std::string& key, double& value, const std::string& where) {
  std::regex pattern("(^|[\\s+])" + key + "\\s*=\\s*([^\\s]+)", std::regex::icase);
  std::smatch match;
  if (!std::regex_search(card, match, pattern))
    return false;
  std::string text = match[2];
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
    throw Error(where + ": bin limit " + key + " is not a number: " + text);
  return true;
}

bool holds(double low, double high, double value) {
  double margin = kBoundaryShare * value;
  return value >= low - margin && value <= high + margin;
}

}  // namespace

DeviceModelFile DeviceModelFile::read(const std::filesystem::path& file) {
  return parse(readTextFile(file), file.string());
}

DeviceModelFile DeviceModelFile::parse(const std::string& text, const std::string& sourceName) {
  DeviceModelFile file;
  file.sourceName_ = sourceName;

  // Cards with their continuation lines, comments and blank lines dropped
  std::vector<std::string> cards;
  for (const auto& rawLine : splitLines(text)) {
    auto line = trim(rawLine, " \t\r");
    if (line.empty() || line[0] == '*')
      continue;
    if (line[0] == '+') {
      if (cards.empty())
        throw Error(sourceName + ": a continuation line comes first");
      cards.back() += "\n" + line;
    } else {
      cards.push_back(line);
    }
  }

  // Subcircuits and the cards outside them
  Subcircuit* open = nullptr;
  for (const auto& text : cards) {
    if (startsWith(text, ".subckt")) {
      if (open)
        throw Error(sourceName + ": subcircuit " + open->name + " has no .ends before the next .subckt");
      auto words = splitWords(text);
      if (words.size() < 2)
        throw Error(sourceName + ": a .subckt card has no name");
      file.subcircuits_.push_back({words[1], {}});
      open = &file.subcircuits_.back();
      if (!file.index_.emplace(lowerCase(open->name), file.subcircuits_.size() - 1).second)
        throw Error(sourceName + ": subcircuit " + open->name + " is defined twice");
      open->cards.push_back({text});
      continue;
    }
    if (!open) {
      file.preamble_ += text + "\n";
      continue;
    }
    Card card{text};
    if (startsWith(text, ".model")) {
      card.model = true;
      std::string where = sourceName + " " + open->name;
      int given = int(findLimit(text, "lmin", card.lengthMin, where)) + int(findLimit(text, "lmax", card.lengthMax, where)) +
                  int(findLimit(text, "wmin", card.widthMin, where)) + int(findLimit(text, "wmax", card.widthMax, where));
      if (given != 0 && given != 4)
        throw Error(where + ": a model card gives " + std::to_string(given) + " of the four bin limits");
      card.binned = given == 4;
    }
    open->cards.push_back(card);
    if (startsWith(text, ".ends"))
      open = nullptr;
  }
  if (open)
    throw Error(sourceName + ": subcircuit " + open->name + " has no .ends");
  return file;
}

bool DeviceModelFile::defines(const std::string& device) const { return index_.count(lowerCase(device)) > 0; }

const DeviceModelFile::Subcircuit& DeviceModelFile::find(const std::string& device) const {
  auto found = index_.find(lowerCase(device));
  if (found == index_.end())
    throw Error(sourceName_ + " does not define " + device);
  return subcircuits_[found->second];
}

int DeviceModelFile::binCount(const std::string& device) const {
  int count = 0;
  for (const auto& card : find(device).cards)
    count += card.model ? 1 : 0;
  return count;
}

std::string DeviceModelFile::wholeSubcircuit(const std::string& device) const {
  std::string text;
  for (const auto& card : find(device).cards)
    text += card.text + "\n";
  return text;
}

std::string DeviceModelFile::prunedSubcircuit(const std::string& device, const std::vector<DrawnSize>& sizes) const {
  const auto& subcircuit = find(device);

  // Every size needs a bin
  for (const auto& size : sizes) {
    bool held = false;
    for (const auto& card : subcircuit.cards)
      held = held || (card.model && (!card.binned || (holds(card.lengthMin, card.lengthMax, size.length * kScale) &&
                                                      holds(card.widthMin, card.widthMax, size.width * kScale))));
    if (!held)
      throw Error(device + " has no model bin for W " + formatNumber(size.width) + " um, L " +
                  formatNumber(size.length) + " um in " + sourceName_);
  }

  // Cards, with only the bins that hold a size
  std::string text;
  for (const auto& card : subcircuit.cards) {
    bool keep = !card.binned;
    for (const auto& size : sizes)
      keep = keep || (holds(card.lengthMin, card.lengthMax, size.length * kScale) &&
                      holds(card.widthMin, card.widthMax, size.width * kScale));
    if (keep)
      text += card.text + "\n";
  }
  return text;
}

}  // namespace tavlo::kit
