// ----------------------------------------------------------------------------
// FailureBench.h
// Failure bench of one cell over supplies
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "deck/DeckTemplate.h"
#include "variation/PhaseSequence.h"

namespace tavlo::variation {

// One supply of the bench
struct BenchPoint {
  int id = 0;              // results of phase k are echoed as point id * phases + k
  double voltage = 0;
  double vol = 0;          // ideal inverter levels at this supply
  double voh = 0;
  double phaseTime = 0;    // s
  double ramp = 0;         // s, full swing of each input edge
  double maxStep = 0;      // s
};

struct BenchCircuit {
  std::filesystem::path models;
  std::string section;
  double temperature = 25;
  std::filesystem::path cellNetlist;
  std::filesystem::path loadNetlist;
};

// The cell has its own supply source, its inputs are driven at VOL and VOH, and its output drives four
// copies of the load cell on the supply vpwr. Each phase echoes the output and every input pin sampled at
// the phase's end, as output=V and in_PIN=V. An energy phase also echoes the charge through the cell's
// supply source over the phase and that source's current at its end, as charge=C and supply_current=A,
// both negative while the source delivers. A bench with a prefix names its nodes, sources and instances
// after it, so that several benches share one deck; without one it is the deck's only bench.
class FailureBench {
public:
  static constexpr int kLoads = 4;

  FailureBench(std::string name, std::string cell, std::vector<std::string> ports, std::string output,
               std::string loadCell, std::vector<std::string> loadPorts, PhaseSequence sequence,
               std::string prefix = "");

  // A deck of this bench alone over the given supplies, from failure_bench.sp
  std::string text(const deck::DeckTemplate& deckTemplate, const BenchCircuit& circuit,
                   const std::vector<BenchPoint>& points) const;

  // The level an input is driven at for a logic value. Logic levels carry the ideal inverter's DC offset:
  // a 1 sits VDD - VOH below the supply and a 0 sits VOL above ground.
  static double drivenLevel(bool high, double voltage, double vol, double voh);

  // Time and voltage pairs of one input's PWL source at one point
  std::vector<std::pair<double, double>> inputWave(const std::string& pin, const BenchPoint& point) const;

  // Pieces of a deck: the input sources, the cell and its loads, the cell's supply source
  std::string sources() const;
  std::string instances() const;
  std::string supplySource() const;

  // The alter lines of one point, its transient's least stop time, and the meas and echo lines of each
  // phase, numbered from firstNumber, each echo carrying the given fields
  std::string pointSetup(const BenchPoint& point) const;
  double window(const BenchPoint& point) const;
  std::string phaseMeasures(const BenchPoint& point, int firstNumber, const std::string& fields) const;

  const PhaseSequence& sequence() const { return sequence_; }
  const std::string& cell() const { return cell_; }

private:
  std::string node(const std::string& base) const;
  std::string instance(const std::string& base) const;

  std::string name_;
  std::string cell_;
  std::vector<std::string> ports_;
  std::string output_;
  std::string loadCell_;
  std::vector<std::string> loadPorts_;
  PhaseSequence sequence_;
  std::string prefix_;
};

}  // namespace tavlo::variation
