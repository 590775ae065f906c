// ----------------------------------------------------------------------------
// RunConfig.h
// Run configuration read from runs/NAME.toml
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace tavlo {

struct LibraryRequest {
  std::string name;                  // sky130_fd_sc_hd
  std::string label;                 // folder under lib/, the name unless given
  std::vector<std::string> cells;    // inv_1
  std::vector<std::string> corners;  // tt_025C_0v40
  std::filesystem::path limits;      // the locked limits file whose bound the grids meet
  std::filesystem::path netlists;    // folder of CELL.spice included as they are; empty for the kit's
  std::vector<std::string> failureCells;  // cells with failure benches, none if not given

  // lib/LABEL/CORNER.lib under the run's folder
  std::filesystem::path libertyFile(const std::filesystem::path& runFolder, const std::string& corner) const;
};

// The margins stage: every supply of the grid at each temperature
struct MarginRequest {
  std::vector<double> temperatures;  // C
};

// The failure stage at tt without variation
struct FailureRequest {
  std::vector<std::string> corners;  // tt_025C_0v40
};

// The Monte Carlo passes: samples 0..samples-1 of each library use seeds seed..seed+samples-1
struct MonteCarloRequest {
  int seed = 0;
  int samples = 0;
  int replay = 0;                    // samples 0 to replay - 1 replayed one deck each
  double temperature = 0;            // C
  std::vector<double> supplies;      // V, each on the grid
  std::vector<std::string> libraries;  // labels of [[library]] entries

  // tt_025C_0v40 for each supply
  std::vector<std::string> cornerNames() const;
};

struct RunConfig {
  std::string name;
  std::vector<LibraryRequest> libraries;
  std::optional<MarginRequest> margins;
  std::optional<FailureRequest> failures;
  std::optional<MonteCarloRequest> monteCarlo;

  // The [[library]] entry of a label, which must exist
  const LibraryRequest& findLibrary(const std::string& label) const;

  static RunConfig read(const std::filesystem::path& path);
};

// arc_error_pct and arc_error_ps of a sign-off limits file
struct ArcLimits {
  double percent = 0;
  double picoseconds = 0;
  static ArcLimits read(const std::filesystem::path& path);
};

}  // namespace tavlo
