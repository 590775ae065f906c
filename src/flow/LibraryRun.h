// ----------------------------------------------------------------------------
// LibraryRun.h
// One library of a run, from kit to Liberty
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "flow/RunConfig.h"
#include "measure/Characteriser.h"
#include "measure/DriverShapeTable.h"
#include "measure/LeakageMeter.h"
#include "measure/PinCapacitanceMeter.h"
#include "measure/SlewPilot.h"

namespace tavlo::run {
class SpiceRunner;
}

namespace tavlo {

struct ArcSummary {
  std::string cell;
  std::string arc;     // A to Y
  std::string corner;
  measure::ArcResult result;
};

// An input pin's internal power at one corner, or the lack of a state that holds the output
struct InputPowerSummary {
  std::string cell;
  std::string corner;
  measure::InputPower power;
};

struct LeakageSummary {
  std::string cell;
  std::string corner;
  double voltage = 0;  // V
  measure::CellLeakage leakage;
};

struct CornerOutcome {
  std::string corner;
  std::filesystem::path libertyFile;
  std::vector<std::string> cellsWritten;
  std::vector<std::pair<std::string, std::string>> cellsLeftOut;  // cell, reason
};

// One pin at one corner, and which of its values the Liberty holds
struct CapacitanceSummary {
  measure::PinCharge charge;
  bool halfSwing = false;    // the Liberty holds the half-swing values; otherwise the full-swing ones
  measure::Fo4Slews slews;   // the corner's FO4 slews, whose other edge drives the driver's input
};

struct LibraryOutcome {
  std::string library;
  std::vector<CornerOutcome> corners;
  std::vector<ArcSummary> arcs;
  std::map<std::string, std::map<std::string, CapacitanceSummary>> capacitances;  // corner, cell.pin
  std::vector<measure::DriverCorner> drivers;             // the corners that the kit does not ship
  int driverDecks = 0;
  int capacitanceDecks = 0;
  int capacitancePoints = 0;
  int capacitanceRetries = 0;
  std::vector<InputPowerSummary> inputPowers;
  std::vector<LeakageSummary> leakages;
  int leakageDecks = 0;
  std::vector<std::string> interpolatedPowers;  // cell, related pin and corner whose arcs lie on different grids
  std::vector<std::string> leftOutPowers;       // internal_power groups left out, with the centre that missed
  std::vector<std::vector<std::string>> leftOutRows;  // the same as rows of tables/power_left_out_LABEL.csv
  std::map<std::string, measure::PilotSlews> pilotSlews;  // by condition and supply
  std::map<std::string, double> slewScales;               // by corner
  measure::RunCounts counts;
};

class LibraryRun {
public:
  LibraryRun(std::filesystem::path root, std::string runName, LibraryRequest request, run::SpiceRunner& runner);
  LibraryOutcome execute();

private:
  std::filesystem::path root_;
  std::string runName_;
  LibraryRequest request_;
  run::SpiceRunner& runner_;
};

}  // namespace tavlo
