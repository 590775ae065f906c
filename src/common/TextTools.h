// ----------------------------------------------------------------------------
// TextTools.h
// Case folding, trimming, splitting and number text
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo {

// ASCII lower case, for SPICE's and the tools' case-insensitive words
std::string lowerCase(std::string text);

// A number through a printf format such as "%.3f"
std::string formatted(double value, const char* format);

// Text without the given characters at either end
std::string trim(const std::string& text, const std::string& characters = " \t");

// Words between runs of white space
std::vector<std::string> splitWords(const std::string& text);

// Lines split at either end of line, since ngspice ends progress lines with a bare carriage return
std::vector<std::string> splitLines(const std::string& text);

}  // namespace tavlo
