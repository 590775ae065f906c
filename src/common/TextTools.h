// ----------------------------------------------------------------------------
// TextTools.h
// Case folding and trimming of plain text
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo {

// ASCII lower case, for SPICE's and the tools' case-insensitive words
std::string lowerCase(std::string text);

// Text without the given characters at either end
std::string trim(const std::string& text, const std::string& characters = " \t");

}  // namespace tavlo
