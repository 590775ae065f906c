// ----------------------------------------------------------------------------
// RunReport.cpp
// Short Markdown report of one run
// ----------------------------------------------------------------------------
#include "flow/RunReport.h"

#include <cstdio>
#include <sstream>

#include "common/TextFile.h"
#include "deck/DriverShape.h"

namespace tavlo {

namespace {

std::string fixed(double value, int digits) {
  char text[64];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

std::string engineering(double value, const char* unit) {
  char text[64];
  std::snprintf(text, sizeof text, "%.4g %s", value, unit);
  return text;
}

}  // namespace

std::string writeRunReport(const std::string& runName, const std::vector<LibraryOutcome>& libraries) {
  std::ostringstream text;
  text << "# Tavlo run " << runName << "\n\n";
  text << "Written by tavlo at the end of `tavlo run runs/" << runName << ".toml`. Every figure below comes from "
       << "this run's ngspice decks; `.spiceinit` sets num_threads=1, ngbehavior=hsa and ng_nomodcheck, the last of "
       << "which hides model-check warnings.\n";

  int section = 1;
  for (const auto& library : libraries) {
    text << "\n## " << section++ << ". " << library.library << "\n\n";
    const auto& counts = library.counts;
    text << "The run used " << counts.decks << " decks (" << counts.cachedDecks << " from the cache) in "
         << counts.rounds << " rounds, with " << counts.points << " transients. " << counts.retriedPoints
         << " points were retried with a window four times longer, " << counts.unsettledPoints
         << " of these runs because the supply current was not yet static over the window's last tenth, and "
         << counts.failedPoints << " points failed after that. " << counts.heldPoints
         << " of the transients toggled an input with the output held, for input-pin internal power. Leakage took "
         << library.leakageDecks << " decks, one per cell and corner.\n\n";

    text << "The slew pilot ran inv_1 into four copies of itself. Its output slews and the resulting slew-axis "
         << "scales are given in the following table.\n\n";
    text << "| Supply | Rise slew | Fall slew |\n|---|---|---|\n";
    for (const auto& [supply, slews] : library.pilotSlews)
      text << "| " << supply << " | " << engineering(slews.rise, "s") << " | " << engineering(slews.fall, "s") << " |\n";
    text << "\n| Corner | Slew scale |\n|---|---|\n";
    for (const auto& [corner, scale] : library.slewScales)
      text << "| " << corner << " | " << fixed(scale, 3) << " |\n";

    text << "\nThe grids of each arc are given in the following table. The worst centre is the largest miss of "
         << "bilinear interpolation at a cell centre, as a share of half the specification's bound, at the last "
         << "judgement.\n\n";
    text << "| Cell | Arc | Corner | Grid | Added slews | Added loads | Worst centre | Where | Result |\n";
    text << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& arc : library.arcs) {
      const auto& result = arc.result;
      std::string outcome = result.complete ? (result.capped ? "capped at six points per axis" : "met") : result.failure;
      text << "| " << arc.cell << " | " << arc.arc << " | " << arc.corner << " | " << result.slews.size() << " x "
           << result.loads.size() << " | " << result.addedSlews << " | " << result.addedLoads << " | "
           << fixed(result.worstCentreRatio, 2) << " | " << result.worstCentre << " | " << outcome << " |\n";
    }

    text << "\nEach arc's rise_power and fall_power hold the internal energy, which is the energy from the supply "
         << "less the leakage over the window and less C VDD^2 of the load capacitor on a rising output, taken as the "
         << "mean over the arc's sensitising side states. The following table gives how far the states differ, as the "
         << "largest ratio of the largest to the smallest state at one point and edge and as the largest "
         << "difference.\n\n";
    text << "| Cell | Arc | Corner | States | Largest ratio | Largest difference | Where |\n";
    text << "|---|---|---|---|---|---|---|\n";
    for (const auto& arc : library.arcs) {
      const auto& spread = arc.result.spread;
      if (!arc.result.complete) {
        text << "| " << arc.cell << " | " << arc.arc << " | " << arc.corner << " | " << spread.states
             << " | none | none | the arc failed |\n";
        continue;
      }
      std::string ratio = spread.states == 1        ? "one state"
                          : spread.ratioEverywhere ? fixed(spread.ratio, 3)
                                                   : fixed(spread.ratio, 3) + " (where every state is positive)";
      text << "| " << arc.cell << " | " << arc.arc << " | " << arc.corner << " | " << spread.states << " | " << ratio
           << " | " << engineering(spread.difference * 1e15, "fJ") << " | "
           << (spread.where.empty() ? "none" : spread.where) << " |\n";
    }
    if (!library.interpolatedPowers.empty()) {
      std::string names;
      for (const auto& name : library.interpolatedPowers)
        names += (names.empty() ? "" : ", ") + name;
      text << "\nThe arcs of some related pins lie on different grids, so their internal_power takes the first arc's "
           << "grid and the other arcs by bilinear lookup. They are " << names << ".\n";
    }
    text << "\nEach cell centre of a power table, and each slew interval's centre of an input pin's, is simulated "
         << "and compared with the table's interpolation there. Where one misses by more than 1.5% or 0.01 fJ, "
         << "whichever is larger, half the energy check's bound, that internal_power group is left out of the "
         << "written library. ";
    if (library.leftOutPowers.empty()) {
      text << "None was left out.\n";
    } else {
      text << "The groups left out are given below with the centre that missed.\n\n";
      for (const auto& name : library.leftOutPowers)
        text << "- " << name << "\n";
    }

    text << "\nAn input pin has internal_power of its own when some state of the other inputs holds the output while "
         << "the pin toggles. Its tables hold the energy from the supply less leakage, with no load term, as the mean "
         << "over those states, over the corner's slew axis. The pins are given in the following table.\n\n";
    text << "| Cell | Pin | Corner | Held states | Input-pin group |\n|---|---|---|---|---|\n";
    for (const auto& summary : library.inputPowers) {
      const auto& power = summary.power;
      std::string written = power.heldStates == 0 ? "none, no state holds the output"
                            : power.complete       ? "rise_power and fall_power over " +
                                                         std::to_string(power.slews.size()) + " slews"
                                                   : "failed (" + power.failure + ")";
      text << "| " << summary.cell << " | " << power.pin << " | " << summary.corner << " | " << power.heldStates
           << " | " << written << " |\n";
    }

    text << "\nLeakage is the static current of the supply in an operating point per input vector, times the "
         << "supply. cell_leakage_power is the mean over the vectors. The values are given in the following table.\n\n";
    text << "| Cell | Corner | Per input vector | Mean |\n|---|---|---|---|\n";
    for (const auto& summary : library.leakages) {
      const auto& leakage = summary.leakage;
      std::string states;
      for (const auto& state : leakage.states)
        states += (states.empty() ? "" : ", ") + state.when + " " +
                  engineering(state.current * summary.voltage * 1e12, "pW");
      std::string mean = leakage.complete ? engineering(leakage.meanCurrent() * summary.voltage * 1e12, "pW")
                                          : "failed (" + leakage.failure + ")";
      text << "| " << summary.cell << " | " << summary.corner << " | " << (states.empty() ? "none" : states) << " | "
           << mean << " |\n";
    }

    if (!library.drivers.empty()) {
      text << "\nAt the corners that the kit does not ship, every input edge of the NLDM and capacitance decks is the "
           << "library's FO4 driver shape, measured in " << library.driverDecks << " driver decks. The shapes are "
           << "given in the following table as the time at which the edge reaches each share of its swing, counted "
           << "from its 50% point in units of its own 20% to 80% time, with that time.\n\n";
      text << "| Corner | Edge | 20% to 80% | 1% | 5% | 95% | 99% |\n|---|---|---|---|---|---|---|\n";
      for (const auto& driver : library.drivers)
        for (bool rising : {true, false}) {
          auto shape = driver.waveform().shape(rising);
          const auto& levels = deck::DriverShape::levels();
          auto at = [&](double level) {
            for (size_t index = 0; index < levels.size(); ++index)
              if (levels[index] == level)
                return fixed(shape.times()[index], 3);
            return std::string("none");
          };
          text << "| " << driver.corner << " | " << (rising ? "rise" : "fall") << " | "
               << engineering((rising ? driver.rise : driver.fall).transition, "s") << " | " << at(0.01) << " | "
               << at(0.05) << " | " << at(0.95) << " | " << at(0.99) << " |\n";
        }
    }

    text << "\nInput pin capacitance was measured with the pin driven by the library's inv_1, whose own input is the "
         << "corner's driver waveform at the corner's FO4 slew, in " << library.capacitanceDecks << " decks with "
         << library.capacitancePoints << " transients (" << library.capacitanceRetries << " retried). Half swing is "
         << "the charge until the pin crosses 50% over half the swing, written at the corners with the FO4 driver "
         << "shape. Full swing is the whole charge over the swing, written at the corners with the kit's ramp and "
         << "used for switching energy everywhere. The values are given in the following table.\n\n";
    text << "| Corner | Pin | Written | Rise, half | Fall, half | Rise, full | Fall, full |\n"
         << "|---|---|---|---|---|---|---|\n";
    for (const auto& [corner, pins] : library.capacitances)
      for (const auto& [pin, summary] : pins) {
        const auto& charge = summary.charge;
        auto value = [&](double farads) { return charge.complete ? engineering(farads * 1e15, "fF") : "failed"; };
        text << "| " << corner << " | " << pin << " | " << (summary.halfSwing ? "half swing" : "full swing") << " | "
             << value(charge.riseHalf) << " | " << value(charge.fallHalf) << " | " << value(charge.riseFull) << " | "
             << value(charge.fallFull) << " |\n";
      }

    text << "\nThe written files are listed in the following table.\n\n";
    text << "| Corner | File | Cells | Left out |\n|---|---|---|---|\n";
    for (const auto& corner : library.corners) {
      std::string leftOut;
      for (const auto& [cell, reason] : corner.cellsLeftOut)
        leftOut += (leftOut.empty() ? "" : "; ") + cell + " (" + reason + ")";
      text << "| " << corner.corner << " | " << (corner.libertyFile.empty() ? "none" : corner.libertyFile.filename().string())
           << " | " << corner.cellsWritten.size() << " | " << (leftOut.empty() ? "none" : leftOut) << " |\n";
    }
  }
  return text.str();
}

}  // namespace tavlo
