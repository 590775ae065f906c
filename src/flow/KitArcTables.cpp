// ----------------------------------------------------------------------------
// KitArcTables.cpp
// The kit's 1.80 V grid and tables of one arc
// ----------------------------------------------------------------------------
#include "flow/KitArcTables.h"

#include <array>
#include <vector>

#include "common/Error.h"

namespace tavlo {

namespace {

const char* kDelayVariable = "input_net_transition";
const char* kLoadVariable = "total_output_net_capacitance";

}  // namespace

measure::TableModel readKitTableModel(const kit::KitTable& table, const std::string& cell) {
  if (table.variables.size() != 2 || table.index2.empty())
    throw Error(cell + ": kit table " + table.kind + " is not a two-axis table");
  bool slewFirst = table.variables[0] == kDelayVariable && table.variables[1] == kLoadVariable;
  bool loadFirst = table.variables[0] == kLoadVariable && table.variables[1] == kDelayVariable;
  if (!slewFirst && !loadFirst)
    throw Error(cell + ": kit table " + table.kind + " has variables " + table.variables[0] + ", " +
                table.variables[1]);
  if (slewFirst)
    return {measure::TableAxis(kDelayVariable, table.index1), measure::TableAxis(kLoadVariable, table.index2),
            table.values};
  std::vector<double> turned;
  for (size_t slew = 0; slew < table.index2.size(); ++slew)
    for (size_t load = 0; load < table.index1.size(); ++load)
      turned.push_back(table.values[load * table.index2.size() + slew]);
  return {measure::TableAxis(kDelayVariable, table.index2), measure::TableAxis(kLoadVariable, table.index1), turned};
}

measure::KitArc readKitArc(const kit::KitPin& output, const measure::ArcSpec& arc, const std::string& cell) {
  const kit::KitTiming* chosen = nullptr;
  for (const auto& timing : output.timings) {
    if (timing.relatedPin != arc.relatedPin || timing.timingType != "combinational")
      continue;
    if (!chosen || (timing.timingSense == arc.timingSense && chosen->timingSense != arc.timingSense))
      chosen = &timing;
  }
  if (!chosen)
    throw Error(cell + ": the kit has no timing group from " + arc.relatedPin + " to " + output.name);

  static const std::array<const char*, measure::kTableCount> kinds = {"cell_rise", "cell_fall", "rise_transition",
                                                                     "fall_transition"};
  std::vector<measure::TableModel> models;
  for (const char* kind : kinds) {
    const kit::KitTable* table = chosen->findTable(kind);
    if (!table)
      throw Error(cell + ": the kit's " + arc.relatedPin + " to " + output.name + " group has no " + kind);
    models.push_back(readKitTableModel(*table, cell));
  }
  return {models[0].axis1().values(), models[0].axis2().values(), {models[0], models[1], models[2], models[3]}};
}

}  // namespace tavlo
