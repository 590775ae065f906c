// ----------------------------------------------------------------------------
// KitArcTables.h
// The kit's 1.80 V grid and tables of one arc
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "kit/KitCell.h"
#include "measure/ArcFinder.h"
#include "measure/Characteriser.h"
#include "measure/TableModel.h"

namespace tavlo {

// One kit table as a model with slew on axis 1 and load on axis 2, whichever order the kit gives its variables.
// Throws for a table that is not of slew and load.
measure::TableModel readKitTableModel(const kit::KitTable& table, const std::string& cell);

// The kit's combinational timing group of an arc: its related pin, and its sense where the pin has both, with
// cell_rise, cell_fall, rise_transition and fall_transition. Throws when the kit has no such group or table.
measure::KitArc readKitArc(const kit::KitPin& output, const measure::ArcSpec& arc, const std::string& cell);

}  // namespace tavlo
