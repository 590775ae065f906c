// ----------------------------------------------------------------------------
// TextTools.h
// Case folding, trimming and number text
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo {

// ASCII lower case, for SPICE's and the tools' case-insensitive words
std::string lowerCase(std::string text);

// A number through a printf format such as "%.3f"
std::string formatted(double value, const char* format);

// Text without the given characters at either end
std::string trim(const std::string& text, const std::string& characters = " \t");

}  // namespace tavlo
