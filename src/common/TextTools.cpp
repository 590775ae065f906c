// ----------------------------------------------------------------------------
// TextTools.cpp
// Case folding, trimming and number text
// ----------------------------------------------------------------------------
#include "common/TextTools.h"

#include <algorithm>
#include <cctype>
#include <cstdio>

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

std::string formatted(double value, const char* format) {
  char text[64];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

}  // namespace tavlo
