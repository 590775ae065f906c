// ----------------------------------------------------------------------------
// SpiceLibrary.h
// Subcircuits read from a SPICE netlist file
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace tavlo::netlist {

// One .subckt ... .ends block. Comment lines are gone and continuation lines are joined.
struct Subcircuit {
  std::string name;                // as written
  std::vector<std::string> ports;  // in order
  std::vector<std::string> cards;  // device and instance cards, one line each

  // .subckt line, cards and .ends, each ending in a newline
  std::string text() const;
};

// SPICE as the kit's ngspice models take it, or CDL, whose device cards are converted to that form
enum class NetlistForm { Spice, Cdl };

class SpiceLibrary {
public:
  // Reads a netlist file holding only subcircuits, comments and blank lines
  explicit SpiceLibrary(const std::filesystem::path& file, NetlistForm form = NetlistForm::Spice);

  // Same parse of text already in memory; sourceName stands for the file in messages
  static SpiceLibrary fromText(const std::string& text, const std::string& sourceName,
                               NetlistForm form = NetlistForm::Spice);

  const std::string& sourceName() const { return sourceName_; }
  const std::vector<Subcircuit>& subcircuits() const { return subcircuits_; }

  // Case-insensitive lookup; nullptr when absent
  const Subcircuit* find(const std::string& name) const;

  // Case-insensitive lookup; throws tavlo::Error naming the file when absent
  const Subcircuit& subcircuit(const std::string& name) const;

private:
  SpiceLibrary() = default;
  void parse(const std::string& text, NetlistForm form);

  std::string sourceName_;
  std::vector<Subcircuit> subcircuits_;
  std::map<std::string, std::size_t> indexByLowerName_;
};

// Lower-case copy, for SPICE's case-insensitive names
std::string lowerCase(const std::string& text);

// Whitespace-separated fields of one card
std::vector<std::string> splitFields(const std::string& card);

}  // namespace tavlo::netlist
