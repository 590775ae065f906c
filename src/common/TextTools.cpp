// ----------------------------------------------------------------------------
// TextTools.cpp
// Case folding and trimming of plain text
// ----------------------------------------------------------------------------
#include "common/TextTools.h"

#include <algorithm>
#include <cctype>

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

}  // namespace tavlo
