// ----------------------------------------------------------------------------
// VariationModels.h
// Model sections with mismatch and global variation
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace tavlo::variation {

// Which of the kit's two random switches a section sets
enum class Variation { Both, Global, Mismatch };

// How a sample of section Both varies, for the run's report
inline constexpr const char* kSampleVariationText =
    "with mismatch, and with the kit's global parameters drawn afresh for each device rather than once per sample "
    "(variation/global, not met), so no sample holds one process shift";

// The combined library's tt_mm section sets MC_MM_SWITCH and its mc section MC_PR_SWITCH, never both.
// Tavlo's own sections take the parameters and every include of the mc section, the tt_mm includes that mc
// shares, and from tt_mm's legacy corner file only the files of the legacy devices named here. The rest of
// tt_mm's legacy files define again what the mc section's montecarlo.spice defines, and ngspice would warn
// once for each such subcircuit.
class VariationModels {
public:
  // Reads PROCESS_mm and mc of the kit's model library; throws on a missing section or include
  VariationModels(const std::filesystem::path& kitModelLibrary, const std::string& process,
                  const std::vector<std::string>& legacyDevices);

  // tt_mc, tt_mc_global, tt_mc_mismatch
  std::string sectionName(Variation variation) const { return sectionName(process_, variation); }
  static std::string sectionName(const std::string& process, Variation variation);

  // Every section, each include an absolute path
  std::string text() const;

  const std::vector<std::filesystem::path>& includes() const { return includes_; }

  // Devices that the hd latches and the converted hdll nfet use and only legacy files define
  static const std::vector<std::string>& cellLegacyDevices();

private:
  std::string process_;
  std::vector<std::pair<std::string, std::string>> parameters_;  // of the mc section, in order
  std::vector<std::filesystem::path> includes_;
};

}  // namespace tavlo::variation
