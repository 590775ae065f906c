// ----------------------------------------------------------------------------
// FailurePass.h
// Monte Carlo failure pass at the cycle time
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "flow/RunConfig.h"
#include "variation/FailurePassDeck.h"
#include "variation/FailureRate.h"
#include "variation/SamplePlan.h"

namespace tavlo::run {
class SpiceRunner;
struct DeckOutcome;
}  // namespace tavlo::run

namespace tavlo {

// One library's benches at the supplies of [montecarlo], each phase one cycle time of the chain pass
struct FailurePassPlan {
  std::string library;                       // label
  std::vector<std::string> cells;            // short names, one per bench
  std::vector<std::string> corners;          // one per supply
  std::vector<variation::BenchPoint> points;  // one per supply
  variation::PassCircuit circuit;
  std::vector<variation::FailureBench> benches;  // one per cell, in cells' order
  std::string deckName(int first, int last) const;
  variation::FailurePassDeck deck(const std::string& name) const;
};

// One sample of one check of one cell at one supply
struct SampleCheck {
  std::string cell;
  std::string check;
  std::string corner;
  double voltage = 0;
  int sample = 0;
  int seed = 0;
};

// One scored phase of one sample, as judged
struct PhaseRecord : SampleCheck {
  int phase = 0;
  std::string phaseName;
  bool outputHigh = false;
  double level = 0;   // V
  double margin = 0;  // V, level - VOH for a high, VOL - level for a low
  bool passed = false;
};

// One sample's verdict on one check of one cell at one supply
struct SampleVerdict : SampleCheck {
  bool passed = false;
  std::string firstFailingPhase;  // empty when it passed
  double leastMargin = 0;         // V
};

// The probe device's on-current of one sample in both passes
struct ProbeMatch {
  std::string corner;
  double voltage = 0;
  int sample = 0;
  int seed = 0;
  double chainCurrent = 0;    // A
  double failureCurrent = 0;  // A
  bool same() const;          // equal within a part in a million
};

// Charge through a cell's own supply source over one energy phase and its current at the phase's end,
// as echoed: both negative while the source delivers
struct PhaseCharge {
  double charge = 0;      // C
  double endCurrent = 0;  // A
};

// Energy per operation and its parts, dynamic plus leakage
struct OperationEnergy {
  double total = 0;    // J
  double dynamic = 0;  // J
  double leakage = 0;  // J
};

// Energy per operation from the energy phases of one sample: -VDD times the summed charge over the
// operations, and as leakage VDD times the end current drawn over each phase's time. Throws on no phase,
// fewer than one operation or a phase time that is not positive.
OperationEnergy operationEnergy(const std::vector<PhaseCharge>& phases, double voltage, double phaseTime,
                                int operations);

// One sample's energy per operation of one cell at one supply
struct SampleEnergy {
  std::string cell;
  std::string corner;
  double voltage = 0;
  int sample = 0;
  int seed = 0;
  OperationEnergy energy;
};

// Means over the samples of one cell at one supply, with the standard error of the total
struct EnergySummary {
  std::string cell;
  std::string corner;
  double voltage = 0;
  int samples = 0;
  int operations = 0;
  double energy = 0;         // J
  double standardError = 0;  // J, sample standard deviation over the root of the count
  double dynamic = 0;        // J
  double leakage = 0;        // J
};

// Summaries per cell and supply, in the plan's cell and supply order. Throws on a cell and supply with
// fewer than two samples, or a sample energy of a cell or corner that the plan lacks.
std::vector<EnergySummary> summarizeEnergies(const FailurePassPlan& plan, const std::vector<SampleEnergy>& energies);

// What the decks of some samples gave: verdicts, phases, energies and probe currents in sample order
struct SampleResults {
  std::vector<SampleVerdict> verdicts;
  std::vector<PhaseRecord> phases;
  std::vector<SampleEnergy> energies;
  std::vector<std::pair<int, std::vector<double>>> probes;  // sample, current per supply
};

struct FailureCount {
  std::string cell;
  std::string check;
  std::string corner;
  double voltage = 0;
  variation::FailureRate rate{0, 1};
};

struct LibraryPass {
  std::string library;
  std::vector<double> cycleTimes;  // s, per supply
  std::vector<std::string> corners;
  SampleResults results;
  std::vector<FailureCount> counts;
  std::vector<EnergySummary> energies;
  std::vector<ProbeMatch> probes;
};

struct FailurePassOutcome {
  int samples = 0;
  int seed = 0;
  std::vector<LibraryPass> libraries;
  int decks = 0;
  int cachedDecks = 0;
  double simulatedSeconds = 0;  // wall time of the simulated decks
  int simulatedSamples = 0;
};

// Plans the benches of every library of [montecarlo] with failure_cells. Reads tables/margins.csv and
// tables/cycle_LIBRARY.csv, and turns down a supply that either lacks, before any deck runs. Then runs the
// chain pass's nominal chains, which the cache keeps, for each supply's ramp and step.
std::vector<FailurePassPlan> planFailurePass(const std::filesystem::path& root, const RunConfig& config,
                                             run::SpiceRunner& runner);

// The cycle time of one corner from a cycle table, which must hold it
double cycleTimeOf(const std::filesystem::path& table, const std::string& corner);

// Verdicts, phases and energies of one deck's samples, judged against the plan's levels. Every echoed
// point must name the sample and seed that the deck ran at its place, and every energy phase must echo
// its charge and supply current.
SampleResults judgeSamples(const FailurePassPlan& plan, const run::DeckOutcome& deck,
                           const std::vector<variation::ChainSample>& samples);

// Runs the failure pass and writes tables/failures_LIBRARY.csv, tables/energy_LIBRARY.csv,
// failures/samples_LIBRARY.csv, failures/phases_LIBRARY.csv, failures/energy_LIBRARY.csv and
// failures/probe_LIBRARY.csv
FailurePassOutcome runFailurePass(const std::filesystem::path& root, const RunConfig& config,
                                  run::SpiceRunner& runner);

// Tables of sample verdicts and judged phases, as the pass and the replay write them
void writeSampleVerdicts(const std::vector<SampleVerdict>& verdicts, const std::filesystem::path& path);
void writePhaseRecords(const std::vector<PhaseRecord>& phases, double temperature, const std::filesystem::path& path);
const std::vector<std::string>& sampleVerdictColumns();
const std::vector<std::string>& phaseRecordColumns();

// Report section NUMBER: failure rates per library with their resolutions, energy per operation per
// library, the minimum-energy supply of each cell in every library, and the probe comparison
std::string failurePassReportSection(const FailurePassOutcome& outcome, int number);

}  // namespace tavlo
