// ----------------------------------------------------------------------------
// PowerCheckRun.h
// tavlo check power on one run's written figures
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "check/PowerCheck.h"
#include "deck/DriverWaveform.h"
#include "deck/NldmDeck.h"
#include "flow/RunConfig.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

// What one part gave: its comparisons, lines that only inform, and why any of it could not run
struct PowerPartOutcome {
  std::vector<check::PowerComparison> comparisons;
  std::vector<std::string> notes;
  std::vector<std::string> problems;
};

// The internal-power part for one library at one corner: the written inv_1 and what its chain deck needs
struct ChainCase {
  std::string library;  // label
  std::string corner;
  double voltage = 0;
  check::InverterPower power;
  double fullSwingRise = 0;  // F, of inv_1's input, from tables/capacitance_LIBRARY.csv
  deck::DriverWaveform waveform = deck::DriverWaveform::ramp();
  double riseSlew = 0;       // s, the driver table's FO4 slews, the input edges' Liberty slews
  double fallSlew = 0;
  std::string inverter;      // sky130_fd_sc_hd__inv_1
  std::vector<std::string> ports;
  deck::CircuitSetting setting;  // the run's model library and cut netlist, as the worker folders include them
};

// The load capacitor on every chain node, besides the next stage: about three inv_1 pins
constexpr double kChainCapacitor = 3e-15;  // F

// Reads the written Liberty file, the driver and capacitance tables and the cut netlist of one library's
// corner. Throws when any of them is missing or garbled, or when the driver's FO4 slews lie off the written
// power grid.
ChainCase prepareChainCase(const std::filesystem::path& root, const std::string& runName,
                           const LibraryRequest& request, const std::string& corner,
                           const std::filesystem::path& workFolder);

// Runs one chain deck per case with both input edges. A case whose sources are not static at the window's end,
// or whose point failed, runs once more with a window four times longer, and is a problem after that.
PowerPartOutcome runChainCases(const std::vector<ChainCase>& cases, const std::filesystem::path& root,
                               run::SpiceRunner& runner);

// Three second calculations of the written power figures: leakage_power of inv_1 at 0.40 V against its
// single devices, rise_power and fall_power of inv_1 at 0.60 V against a chain on two supplies, and the
// energy per operation of inv_1 at 0.40 V against a hand calculation. Every input is read before any deck
// runs. Exit status: 0 when every comparison passed, 1 when one missed its bound, 2 when any part could
// not run.
int runPowerCheck(const std::filesystem::path& root, const RunConfig& config, int workers);

}  // namespace tavlo
