// ----------------------------------------------------------------------------
// TextTools.cpp
// Case folding, trimming, splitting and number text
// ----------------------------------------------------------------------------
#include "common/TextTools.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>

namespace tavlo {

std::string lowerCase(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
  return text;
}

std::string trim(const std::string& text, const std::string& characters) {
  const size_t first = text.find_first_not_of(characters);
  if (first == std::string::npos)
    return "";
  const size_t last = text.find_last_not_of(characters);
  return text.substr(first, last - first + 1);
}

std::vector<std::string> splitWords(const std::string& text) {
  std::istringstream stream(text);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word)
    words.push_back(word);
  return words;
}

std::vector<std::string> splitLines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  for (char character : text) {
    if (character == '\n' || character == '\r') {
      lines.push_back(line);
      line.clear();
    } else {
      line += character;
    }
  }
  if (!line.empty())
    lines.push_back(line);
  return lines;
}

std::string formatted(double value, const char* format) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

}  // namespace tavlo
