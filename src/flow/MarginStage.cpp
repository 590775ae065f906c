// ----------------------------------------------------------------------------
// MarginStage.cpp
// tavlo margins: the ideal inverter of a run
// ----------------------------------------------------------------------------
#include "flow/MarginStage.h"

#include <cstdio>

#include "common/Error.h"
#include "common/TextTools.h"
#include "kit/KitLocation.h"
#include "measure/Corner.h"
#include "run/SpiceRunner.h"

#include "flow/RunModelLibrary.h"

namespace tavlo {

namespace {

constexpr const char* kProcess = "tt";

}  // namespace

std::filesystem::path marginTablePath(const std::filesystem::path& root, const RunConfig& config) {
  return root / "build" / config.name / "tables" / "margins.csv";
}

margins::MarginOutcome runMarginStage(const std::filesystem::path& root, const RunConfig& config,
                                      run::SpiceRunner& runner) {
  if (!config.margins)
    throw Error(config.name + ": the run configuration has no [margins]");
  // The run's section that keeps every bin of the scanned pfet
  margins::MarginSolver solver(runner, root / "templates",
                               runModelInclude(root, config.name, root / "build" / config.name / "work"),
                               kit::RunModels::scanSection(kProcess));
  auto outcome = solver.solve("margins", config.margins->temperatures, measure::Corner::gridSupplies());
  outcome.table.write(marginTablePath(root, config));
  return outcome;
}

std::string marginReportSection(const margins::MarginOutcome& outcome, int number) {
  std::string text = "\n## " + std::to_string(number) + ". Margins\n\n";
  text += "The ideal inverter (nfet_01v8 W 0.65 um L 0.15 um, pfet_01v8_hvt L 0.15 um) was solved with " +
          std::to_string(outcome.decks) + " decks. Its levels per supply and temperature are given below.\n\n";
  text += "| Temperature (C) | Supply (V) | pfet width (um) | VM (V) | VIL (V) | VIH (V) | VOL (mV) | VOH (V) |\n";
  text += "|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : outcome.table.rows())
    text += "| " + formatted(row.temperature, "%.0f") + " | " + formatted(row.voltage, "%.3f") + " | " +
            formatted(row.pfetWidth, "%.3f") + " | " + formatted(row.switching, "%.4f") + " | " + formatted(row.vil, "%.4f") +
            " | " + formatted(row.vih, "%.4f") + " | " + formatted(1000 * row.vol, "%.2f") + " | " +
            formatted(row.voh, "%.4f") + " |\n";
  if (!outcome.unsolved.empty()) {
    text += "\nThe corners below were not solved, so they have no row.\n\n";
    for (const auto& corner : outcome.unsolved)
      text += "- " + corner.reason + "\n";
  }
  return text;
}

}  // namespace tavlo
