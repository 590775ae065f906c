// ----------------------------------------------------------------------------
// MarginCheckRun.cpp
// tavlo check margins on one run's margin table
// ----------------------------------------------------------------------------
#include "tavlo/MarginCheckRun.h"

#include <cstdio>
#include <iostream>

#include "check/ClosedFormInverter.h"
#include "check/MarginJudge.h"
#include "check/SlopeFactor.h"
#include "common/CheckCsv.h"
#include "common/TextFile.h"
#include "kit/KitLocation.h"
#include "margins/MarginTable.h"
#include "run/SpiceRunner.h"

namespace tavlo {

namespace {

namespace fs = std::filesystem;

constexpr const char* kTemplate = "templates/nfet_slope.sp";
constexpr const char* kModelLibrary = "sky130_fd_sc_hd";  // the library whose kit gives the model file
constexpr const char* kSection = "tt";
constexpr double kTemperature = 25;                         // C
const std::vector<double> kSupplies{0.400, 0.625};          // V

std::string fixed(double value, int digits) {
  char text[40];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

// "VIH at 0.400 V, ratio 0.929" for the worst level of a verdict
std::string worstText(const std::vector<check::MarginLevel>& levels, const check::MarginVerdict& verdict) {
  const auto& level = levels[*verdict.worst];
  return level.name + " at " + fixed(level.voltage, 3) + " V, ratio " + fixed(verdict.worstRatio, 3);
}

}  // namespace

int runMarginCheck(const fs::path& root, const RunConfig& config) {
  const fs::path runFolder = root / "build" / config.name;
  const fs::path csvFile = runFolder / "checks" / "margins.csv";
  try {
    fs::remove(csvFile);

    // Solver rows at 25 C
    auto table = margins::MarginTable::read(runFolder / "tables" / "margins.csv");
    std::vector<margins::MarginRow> rows;
    for (double voltage : kSupplies)
      rows.push_back(table.find(voltage, kTemperature));

    // Slope factor of the kit's nfet at each supply
    auto models = kit::KitLocation::find(kModelLibrary).modelLibrary();
    auto deckTemplate = deck::DeckTemplate::load(root / kTemplate);
    run::SpiceRunner runner(runFolder / "checks" / "margins_work", root / "build" / "cache", int(kSupplies.size()));
    auto factors = check::measureSlopeFactors(runner, deckTemplate, models, kSection, kTemperature, kSupplies);

    // Closed form, table and one line per supply
    CheckCsv csv({"supply_v", "level", "solver_v", "closed_form_v", "ratio", "bound", "verdict"});
    std::vector<check::MarginLevel> allLevels;
    for (size_t index = 0; index < rows.size(); ++index) {
      const auto& row = rows[index];
      double slope = factors.at(kSupplies[index]);
      check::ClosedFormInverter inverter(row.voltage, kTemperature, slope);
      auto levels = check::MarginJudge::levels(row, inverter.levels());
      auto verdict = check::MarginJudge::judge(levels);
      for (const auto& level : levels) {
        double ratio = level.ratio();
        csv.addRow({CheckCsv::number(level.voltage), level.name, CheckCsv::number(level.solver),
                    CheckCsv::number(level.closedForm), CheckCsv::number(ratio),
                    CheckCsv::number(check::MarginJudge::kBound),
                    check::MarginJudge::withinBound(ratio) ? "PASS" : "FAIL"});
      }
      std::cout << (verdict.passed ? "PASS " : "FAIL ") << fixed(row.voltage, 3) << " V " << fixed(kTemperature, 0)
                << " C: n " << fixed(slope, 3) << ", worst " << worstText(levels, verdict) << ", bound "
                << fixed(1 / check::MarginJudge::kBound, 3) << " to " << fixed(check::MarginJudge::kBound, 3)
                << std::endl;
      allLevels.insert(allLevels.end(), levels.begin(), levels.end());
    }
    csv.write(csvFile);

    // Summary, last
    auto verdict = check::MarginJudge::judge(allLevels);
    if (verdict.passed) {
      std::cout << "margins check PASS" << std::endl;
      return 0;
    }
    std::cout << "margins check FAIL: " << worstText(allLevels, verdict) << " is outside "
              << fixed(1 / check::MarginJudge::kBound, 3) << " to " << fixed(check::MarginJudge::kBound, 3)
              << std::endl;
    return 1;
  } catch (const std::exception& error) {
    std::cout << "margins check FAIL: " << error.what() << std::endl;
    return 1;
  }
}

}  // namespace tavlo
