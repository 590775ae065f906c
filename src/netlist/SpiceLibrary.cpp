// ----------------------------------------------------------------------------
// SpiceLibrary.cpp
// Subcircuits read from a SPICE netlist file
// ----------------------------------------------------------------------------
#include "netlist/SpiceLibrary.h"

#include <cctype>
#include <sstream>
#include <utility>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "netlist/CdlCard.h"

namespace tavlo::netlist {

namespace {

// One card after continuation lines are joined, with the number of its first physical line
struct LogicalLine {
  std::size_t number;
  std::string text;
};

std::string trim(const std::string& text) {
  std::size_t first = 0;
  while (first < text.size() && std::isspace(static_cast<unsigned char>(text[first])))
    ++first;
  std::size_t last = text.size();
  while (last > first && std::isspace(static_cast<unsigned char>(text[last - 1])))
    --last;
  return text.substr(first, last - first);
}

}  // namespace

std::string lowerCase(const std::string& text) { return tavlo::lowerCase(text); }

std::vector<std::string> splitFields(const std::string& card) { return splitWords(card); }

std::string Subcircuit::text() const {
  std::string result = ".subckt " + name;
  for (const auto& port : ports)
    result += " " + port;
  result += "\n";
  for (const auto& card : cards)
    result += card + "\n";
  result += ".ends\n";
  return result;
}

SpiceLibrary::SpiceLibrary(const std::filesystem::path& file, NetlistForm form) : sourceName_(file.string()) {
  parse(readTextFile(file), form);
}

SpiceLibrary SpiceLibrary::fromText(const std::string& text, const std::string& sourceName, NetlistForm form) {
  SpiceLibrary library;
  library.sourceName_ = sourceName;
  library.parse(text, form);
  return library;
}

const Subcircuit* SpiceLibrary::find(const std::string& name) const {
  auto found = indexByLowerName_.find(lowerCase(name));
  if (found == indexByLowerName_.end())
    return nullptr;
  return &subcircuits_[found->second];
}

const Subcircuit& SpiceLibrary::subcircuit(const std::string& name) const {
  const Subcircuit* found = find(name);
  if (!found)
    throw Error(sourceName_ + " defines no subcircuit " + name);
  return *found;
}

void SpiceLibrary::parse(const std::string& text, NetlistForm form) {
  auto fail = [this](std::size_t number, const std::string& message) {
    throw Error(sourceName_ + ":" + std::to_string(number) + ": " + message);
  };

  // Comments dropped, continuations joined
  std::vector<LogicalLine> lines;
  std::istringstream stream(text);
  std::string raw;
  std::size_t number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::string line = trim(form == NetlistForm::Cdl ? stripCdlComment(raw) : raw);
    if (line.empty() || line[0] == '*')
      continue;
    if (line[0] == '+') {
      if (lines.empty())
        fail(number, "continuation line with no card before it");
      std::string rest = trim(line.substr(1));
      if (!rest.empty())
        lines.back().text += " " + rest;
      continue;
    }
    lines.push_back({number, line});
  }

  // Subcircuit blocks
  bool open = false;
  std::size_t openLine = 0;
  Subcircuit current;
  for (const auto& line : lines) {
    auto fields = splitWords(line.text);
    std::string keyword = lowerCase(fields.front());
    if (keyword == ".subckt") {
      if (open)
        fail(line.number, ".subckt inside subcircuit " + current.name + ", which has no .ends yet");
      if (fields.size() < 2)
        fail(line.number, ".subckt without a name");
      current = Subcircuit{fields[1], {}, {}};
      for (std::size_t i = 2; i < fields.size(); ++i) {
        if (fields[i].find('=') != std::string::npos || lowerCase(fields[i]) == "params:")
          fail(line.number, "subcircuit parameters are not supported: " + line.text);
        current.ports.push_back(fields[i]);
      }
      if (indexByLowerName_.count(lowerCase(current.name)))
        fail(line.number, "subcircuit " + current.name + " is defined twice");
      open = true;
      openLine = line.number;
    } else if (keyword == ".ends") {
      if (!open)
        fail(line.number, ".ends outside a subcircuit");
      if (fields.size() > 2 || (fields.size() == 2 && lowerCase(fields[1]) != lowerCase(current.name)))
        fail(line.number, ".ends does not close subcircuit " + current.name + ": " + line.text);
      indexByLowerName_[lowerCase(current.name)] = subcircuits_.size();
      subcircuits_.push_back(std::move(current));
      current = Subcircuit();
      open = false;
    } else if (!open) {
      fail(line.number, "card outside a subcircuit: " + line.text);
    } else if (!std::isalpha(static_cast<unsigned char>(line.text[0]))) {
      fail(line.number, "unsupported card inside subcircuit " + current.name + ": " + line.text);
    } else {
      try {
        current.cards.push_back(form == NetlistForm::Cdl ? convertCdlCard(line.text) : line.text);
      } catch (const Error& error) {
        fail(line.number, error.what());
      }
    }
  }
  if (open)
    fail(openLine, ".subckt " + current.name + " has no .ends");
  if (subcircuits_.empty())
    throw Error(sourceName_ + " holds no subcircuit");
}

}  // namespace tavlo::netlist
