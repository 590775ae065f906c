// ----------------------------------------------------------------------------
// NldmDeck.h
// Deck text for one cell arc or slew pilot
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "deck/DeckTemplate.h"
#include "deck/StimulusPoint.h"

namespace tavlo::deck {

struct CircuitSetting {
  std::filesystem::path models;   // a model library, the run's or the kit's combined one
  std::string section;            // tt
  std::filesystem::path netlist;  // the cut cell netlist
  double temperature = 25;        // C
};

// Node of a cell port. Supplies and wells go to the rails, signals to their lower-case names.
std::string nodeForPort(const std::string& port);

class NldmDeck {
public:
  NldmDeck(std::string name, std::string cell, std::vector<std::string> ports, std::vector<std::string> inputs,
           std::string relatedPin, std::string outputPin);

  // One session sweeping every point, each ending in one result line and destroy all. Besides delay and
  // transition, a line holds input_half (the input's 50% crossing), charge and tail_charge (i(vvpwr) integrated
  // over the window and over its last kSettleShare), start_current (before the edge) and end_current (at the
  // end). A point whose output is held has no delay or transition.
  std::string arcText(const DeckTemplate& deckTemplate, const CircuitSetting& circuit,
                      const Thresholds& thresholds, const std::vector<StimulusPoint>& points) const;

  // The cell driving four copies of itself. Only inverters with one input and one output fit.
  std::string fanoutText(const DeckTemplate& deckTemplate, const CircuitSetting& circuit,
                         const Thresholds& thresholds, const std::vector<StimulusPoint>& points) const;

private:
  std::string controlBlock(const Thresholds& thresholds, const std::vector<StimulusPoint>& points,
                           const std::string& outputNode, bool withLoadCapacitor) const;
  std::string instance(const std::string& name, const std::string& outputNode) const;

  std::string name_;
  std::string cell_;
  std::vector<std::string> ports_;
  std::vector<std::string> inputs_;
  std::string relatedPin_;
  std::string outputPin_;
};

}  // namespace tavlo::deck
