// ----------------------------------------------------------------------------
// IncludeScanner.cpp
// Files a SPICE deck includes, followed recursively
// ----------------------------------------------------------------------------
#include "run/IncludeScanner.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <mutex>
#include <set>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "common/TextTools.h"
#include "run/FileStamp.h"

namespace tavlo::run {

namespace {

namespace fs = std::filesystem;

// One include card: the path as written and the selected section (empty for .include)
struct IncludeCard {
  std::string path;
  std::string section;
};

// Words of a card after its keyword; quotes group, ';' or '$' starts a trailing comment
std::vector<std::string> cardArguments(const std::string& rest, const std::string& line) {
  std::vector<std::string> arguments;
  std::size_t position = 0;
  while (true) {
    position = rest.find_first_not_of(" \t", position);
    if (position == std::string::npos || rest[position] == ';' || rest[position] == '$')
      break;
    if (rest[position] == '"' || rest[position] == '\'') {
      const auto close = rest.find(rest[position], position + 1);
      if (close == std::string::npos)
        throw Error("unclosed quote in card: " + line);
      arguments.push_back(rest.substr(position + 1, close - position - 1));
      position = close + 1;
    } else {
      const auto end = rest.find_first_of(" \t", position);
      const auto length = end == std::string::npos ? std::string::npos : end - position;
      arguments.push_back(rest.substr(position, length));
      position = end;
      if (end == std::string::npos)
        break;
    }
  }
  return arguments;
}

// ngspice takes any prefix of .include from .inc on
bool isIncludeKeyword(const std::string& keyword) {
  const std::string include = ".include";
  return keyword.size() >= 4 && keyword.size() <= include.size() &&
         include.compare(0, keyword.size(), keyword) == 0;
}

// Cards of a text, either outside every section definition (section empty) or inside one section. The first
// line of a deck is its title, which ngspice never reads as a card.
std::vector<IncludeCard> readCards(const std::string& text, const std::string& section,
                                   const std::string& origin, bool skipTitle) {
  std::vector<IncludeCard> cards;
  std::istringstream stream(text);
  std::string line;
  if (skipTitle)
    std::getline(stream, line);
  std::string openSection;
  bool inSection = false;
  bool inControl = false;
  bool sectionFound = false;
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    const auto start = line.find_first_not_of(" \t");
    if (start == std::string::npos || line[start] != '.')
      continue;
    const auto keywordEnd = line.find_first_of(" \t", start);
    const auto keyword = lowerCase(line.substr(start, keywordEnd == std::string::npos ? std::string::npos
                                                                                    : keywordEnd - start));
    const auto rest = keywordEnd == std::string::npos ? std::string() : line.substr(keywordEnd);

    // Control blocks
    if (keyword == ".control") {
      inControl = true;
      continue;
    }
    if (keyword == ".endc") {
      inControl = false;
      continue;
    }
    if (inControl)
      continue;

    // Section definitions
    if (keyword == ".endl") {
      if (!inSection)
        throw Error(".endl outside a section in " + origin + ": " + line);
      inSection = false;
      continue;
    }
    const bool selected = section.empty() ? !inSection : (inSection && openSection == section);
    if (keyword == ".lib") {
      const auto arguments = cardArguments(rest, line);
      if (arguments.size() == 1) {
        if (inSection)
          throw Error("section inside a section in " + origin + ": " + line);
        inSection = true;
        openSection = lowerCase(arguments[0]);
        sectionFound = sectionFound || openSection == section;
        continue;
      }
      if (arguments.size() != 2)
        throw Error("garbled .lib card in " + origin + ": " + line);
      if (selected)
        cards.push_back({arguments[0], lowerCase(arguments[1])});
      continue;
    }
    if (isIncludeKeyword(keyword)) {
      const auto arguments = cardArguments(rest, line);
      if (arguments.size() != 1 || arguments[0].empty())
        throw Error("garbled include card in " + origin + ": " + line);
      if (selected)
        cards.push_back({arguments[0], ""});
    }
  }
  if (inSection)
    throw Error("section " + openSection + " without .endl in " + origin);
  if (!section.empty() && !sectionFound)
    throw Error("no section " + section + " in " + origin);
  return cards;
}

// Cards of one file and section, memoised while the file's stamp is unchanged
std::vector<IncludeCard> fileCards(const fs::path& file, const std::string& section) {
  static std::mutex mutex;
  static std::map<std::pair<std::string, std::string>, std::pair<FileStamp, std::vector<IncludeCard>>> memo;

  const auto stamp = FileStamp::of(file);
  const auto key = std::make_pair(file.string(), section);
  {
    std::lock_guard<std::mutex> lock(mutex);
    const auto found = memo.find(key);
    if (found != memo.end() && found->second.first == stamp)
      return found->second.second;
  }
  auto cards = readCards(readTextFile(file), section, file.string(), false);
  if (stamp.settled()) {
    std::lock_guard<std::mutex> lock(mutex);
    memo[key] = {stamp, cards};
  }
  return cards;
}

class Walk {
public:
  // A file in skip is followed but never listed
  explicit Walk(const std::string& skip = "") {
    if (!skip.empty()) {
      listed_.insert(skip);
      visited_.insert({skip, ""});
    }
  }

  std::vector<fs::path> files;

  void follow(const std::vector<IncludeCard>& cards, const fs::path& folder, const std::string& origin) {
    for (const auto& card : cards) {
      const fs::path written(card.path);
      const auto target = written.is_absolute() ? written : folder / written;
      std::error_code error;
      if (!fs::is_regular_file(target, error))
        throw Error("missing include " + card.path + " (from " + origin + ")");
      const auto file = fs::canonical(target);
      if (listed_.insert(file.string()).second)
        files.push_back(file);
      if (visited_.insert({file.string(), card.section}).second)
        follow(fileCards(file, card.section), file.parent_path(), file.string());
    }
  }

private:
  std::set<std::string> listed_;
  std::set<std::pair<std::string, std::string>> visited_;
};

}  // namespace

std::vector<fs::path> IncludeScanner::scanDeck(const std::string& deckText, const fs::path& folder) {
  Walk walk;
  walk.follow(readCards(deckText, "", "deck text", true), folder, "deck text");
  return walk.files;
}

std::vector<fs::path> IncludeScanner::scanFile(const fs::path& file) {
  if (!fs::is_regular_file(file))
    throw Error("no such file: " + file.string());
  const auto canonicalFile = fs::canonical(file);
  Walk walk(canonicalFile.string());
  walk.follow(fileCards(canonicalFile, ""), canonicalFile.parent_path(), canonicalFile.string());
  return walk.files;
}

}  // namespace tavlo::run
