// ----------------------------------------------------------------------------
// PowerChainDeck.h
// Inverter chain whose odd and even stages draw from two sources
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "check/PowerCheck.h"
#include "deck/DeckTemplate.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"

namespace tavlo::run {
struct PointResult;
}

namespace tavlo::check {

// One transient, launched by one edge of the driver waveform at node n0
struct PowerChainEdge {
  bool inputRises = true;
  double slew = 0;     // s, the edge's Liberty slew
  double start = 0;    // s, start of the input edge
  double stop = 0;     // s
  double maxStep = 0;  // s
};

// What one transient echoed
struct PowerChainReadings {
  bool inputRises = true;
  SourceReadings odd;                    // the source of stages 1, 3, 5, ...
  SourceReadings even;                   // the source of stages 2, 4, 6, ...
  std::vector<double> inputTransitions;  // s, each stage's input between its slew thresholds, stage 1 first
  std::vector<double> switchTimes;       // s, each stage's output at its output threshold, stage 1 first
};

// kStages inverters from n0 to nN, stage k driving node nk. Odd stages draw from vodd and even stages from
// veven, so that on one input edge one source feeds only falling outputs and the other only rising ones.
// Each node n1 to nN carries a capacitor to ground and the next inverter; the last, on vlast, drives a
// capacitor alone and is not counted. Point K is edge K: it echoes the charge of vodd and veven over the
// window (charge_odd, charge_even), over its last kSettleShare (tail_odd, tail_even), their currents
// before the edge (start_odd, start_even) and at the end (end_odd, end_even), each stage's input slew
// (slew_K, s between the slew thresholds) and output crossing (cross_K, s).
class PowerChainDeck {
public:
  static constexpr int kStages = 10;

  // Throws unless the ports hold the input, the output and rails only
  PowerChainDeck(std::string name, std::string inverter, std::vector<std::string> ports, std::string input,
                 std::string output);

  std::string text(const deck::DeckTemplate& deckTemplate, const deck::CircuitSetting& circuit,
                   const deck::Thresholds& thresholds, double voltage, double capacitor,
                   const deck::DriverWaveform& waveform, const std::vector<PowerChainEdge>& edges) const;

  // Stage 0 stands for the chain's input
  static bool outputRises(int stage, bool inputRises) { return (stage % 2 == 0) == inputRises; }
  static bool onOddSource(int stage) { return stage % 2 == 1; }

  // Every field of one point; throws when one is missing or not a number
  static PowerChainReadings read(const run::PointResult& result, bool inputRises);

  // Node of stage k's output, n0 for the chain's input
  static std::string node(int stage) { return "n" + std::to_string(stage); }

private:
  std::string instance(int stage, const std::string& supply) const;
  std::string controlBlock(const deck::Thresholds& thresholds, double voltage, const deck::DriverWaveform& waveform,
                           const std::vector<PowerChainEdge>& edges) const;

  std::string name_;
  std::string inverter_;
  std::vector<std::string> ports_;
  std::string input_;
  std::string output_;
};

}  // namespace tavlo::check
