// ----------------------------------------------------------------------------
// DeviceSpread.h
// On-current spread of single devices per variation
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/CheckCsv.h"
#include "deck/DeckTemplate.h"
#include "run/SpiceRunner.h"
#include "variation/SamplePlan.h"
#include "variation/VariationModels.h"

namespace tavlo::variation {

// One device as the cells size it. Widths and lengths are in microns, since the kit sets scale 1e-6.
struct SpreadDevice {
  std::string model;      // sky130_fd_pr__nfet_01v8
  double width = 0;       // um
  double length = 0;      // um
  bool pChannel = false;  // source and bulk at the supply, gate and drain at 0

  // The model without its sky130_fd_pr__ prefix, as the decks name the device's nodes and fields
  std::string key() const;
};

// None is the kit's own section; the others are VariationModels' sections
enum class SpreadVariation { None, Global, Mismatch, Both };

// none, global, mismatch, both
std::string variationLabel(SpreadVariation variation);

// Largest |twin - current| / |current| over paired samples; throws on unequal counts or a zero current
double largestApart(const std::vector<double>& currents, const std::vector<double>& twins);

// One device under one variation. The on-current is |ID| at |VGS| = |VDS| = VDD.
struct SpreadRow {
  std::string device;
  SpreadVariation variation = SpreadVariation::None;
  int samples = 0;
  double mean = 0;           // A
  double sigma = 0;          // A, sample standard deviation with divisor N - 1
  double sigmaOverMean = 0;
  double least = 0;          // A
  double greatest = 0;       // A
  bool varies = false;       // the currents are not all equal, as ngspice echoes them
  double twinApart = 0;      // largest |I(twin) - I| / I over the samples, the twin an identical device

  // Statistics of the samples' currents; throws for fewer than two or one that is not a positive finite number
  static SpreadRow fromCurrents(const std::string& device, SpreadVariation variation,
                                const std::vector<double>& currents);

  // The nominal deck's one point: mean, least and greatest are its current, and sigma is 0 by construction
  static SpreadRow nominal(const std::string& device, double current);
};

// Where the spread decks read their models, and at what corner and seeds
struct SpreadSetting {
  std::filesystem::path kitModels;              // the kit's combined library, as a deck includes it
  std::string nominalSection;                   // tt
  std::filesystem::path variationModels;        // VariationModels' file, as a deck includes it
  std::map<Variation, std::string> sections;    // VariationModels::sectionName of each variation
  double temperature = 25;                      // C
  double voltage = 0;                           // V
  int baseSeed = 0;                             // sample k uses setseed baseSeed + k
  int samples = 0;                              // per Monte Carlo deck, two or more
};

// Four decks of the same devices: the nominal deck runs one operating point with the kit's own section, and
// each Monte Carlo deck runs sample k = 0..samples-1 as `setseed baseSeed+k`, `mc_source`, `op`, one echo
// line of every device's current, `remcirc`. Point k is sample k. ngspice echoes six significant digits, so
// a relative change below about 5e-6 does not count as varying. The kit multiplies each random draw by its
// switch rather than skipping it, so sample k draws the same numbers in all three sections: in a run at
// 0.40 V the special nfet's mismatch and both currents were equal sample by sample. The rows of one device
// are therefore paired across variations, not independent.
//
// Each deck also holds an identical twin of every device, placed after all of them. A draw shared by the
// whole sample gives both the same current. Under the global section alone the twins of a run at 0.40 V
// differed, so ngspice draws the kit's global parameters afresh for each device.
class DeviceSpread {
public:
  // ngspice's default gmin of 1e-12 across the drain junction added 0.3% to the pfet's 0.12 nA at 0.40 V
  static constexpr double kGmin = 1e-15;

  // sky130_fd_pr__nfet_01v8 W 0.65 L 0.15 and sky130_fd_pr__pfet_01v8_hvt W 1.0 L 0.15 as in inv_1,
  // sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 as in the hd latches
  static const std::vector<SpreadDevice>& devices();

  // Deck order of jobs() and rows()
  static const std::vector<SpreadVariation>& variations();

  // Throws for a missing section or path, fewer than two samples, an unusable seed, or a supply or
  // temperature that is not a number, the supply also when not positive
  DeviceSpread(std::string name, SpreadSetting setting);

  // NAME_none, NAME_global, NAME_mismatch, NAME_both
  std::string deckName(SpreadVariation variation) const;

  std::string text(const deck::DeckTemplate& deckTemplate, SpreadVariation variation) const;

  // Points each deck must echo: 1 for the nominal deck, samples for the others
  int points(SpreadVariation variation) const;

  // One job per variation, in the order of variations()
  std::vector<run::DeckJob> jobs(const deck::DeckTemplate& deckTemplate) const;

  // Rows from the outcomes of jobs() in their order, device by device and within each device in the order of
  // variations(). A failed or missing deck or point, a sample or seed that is not the one asked for, or a
  // current that is missing, garbled or not positive throws.
  std::vector<SpreadRow> rows(const std::vector<run::DeckOutcome>& outcomes) const;

  // device, variation, samples, mean_a, sigma_a, sigma_over_mean, least_a, greatest_a, varies
  static CheckCsv table(const std::vector<SpreadRow>& rows);

private:
  std::string devicesText() const;
  // The let, echo and destroy lines of one point
  std::string echoLine(const std::string& name, int point, const std::string& fields) const;

  std::string name_;
  SpreadSetting setting_;
  SamplePlan plan_;
};

}  // namespace tavlo::variation
