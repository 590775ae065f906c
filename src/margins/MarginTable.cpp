// ----------------------------------------------------------------------------
// MarginTable.cpp
// Ideal-inverter levels per supply and temperature
// ----------------------------------------------------------------------------
#include "margins/MarginTable.h"

#include <cmath>
#include <cstdio>

#include "common/CsvTable.h"
#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::margins {

namespace {

constexpr double kVoltageMatch = 1e-4;
constexpr double kTemperatureMatch = 1e-2;

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.10g", value);
  return text;
}

bool sameCorner(const MarginRow& row, double voltage, double temperature) {
  return std::fabs(row.voltage - voltage) < kVoltageMatch && std::fabs(row.temperature - temperature) < kTemperatureMatch;
}

}  // namespace

MarginTable::MarginTable(std::vector<MarginRow> rows) : rows_(std::move(rows)) {
  for (size_t first = 0; first < rows_.size(); ++first)
    for (size_t second = first + 1; second < rows_.size(); ++second)
      if (sameCorner(rows_[first], rows_[second].voltage, rows_[second].temperature))
        throw Error("margins table: two rows for " + formatNumber(rows_[first].voltage) + " V and " +
                    formatNumber(rows_[first].temperature) + " C");
}

const std::vector<std::string>& MarginTable::columns() {
  static const std::vector<std::string> names{"temperature_c", "supply_v", "pfet_width_um", "switching_v", "vil_v",
                                              "vih_v",         "vol_v",    "voh_v",         "brackets",    "halvings"};
  return names;
}

std::string MarginTable::text() const {
  std::string text;
  for (const auto& column : columns())
    text += (text.empty() ? "" : ",") + column;
  text += "\n";
  for (const auto& row : rows_) {
    text += number(row.temperature) + "," + number(row.voltage) + "," + number(row.pfetWidth) + "," +
            number(row.switching) + "," + number(row.vil) + "," + number(row.vih) + "," + number(row.vol) + "," +
            number(row.voh) + "," + std::to_string(row.brackets) + "," + std::to_string(row.halvings) + "\n";
  }
  return text;
}

void MarginTable::write(const std::filesystem::path& path) const { writeTextFile(path, text()); }

MarginTable MarginTable::read(const std::filesystem::path& path) {
  auto table = CsvTable::readWithRows(path, columns(), "rows");
  std::vector<MarginRow> rows;
  for (size_t index = 0; index < table.rows().size(); ++index) {
    MarginRow row;
    row.temperature = table.number(index, "temperature_c");
    row.voltage = table.number(index, "supply_v");
    row.pfetWidth = table.number(index, "pfet_width_um");
    row.switching = table.number(index, "switching_v");
    row.vil = table.number(index, "vil_v");
    row.vih = table.number(index, "vih_v");
    row.vol = table.number(index, "vol_v");
    row.voh = table.number(index, "voh_v");
    row.brackets = table.count(index, "brackets");
    row.halvings = table.count(index, "halvings");
    if (!(row.voltage > 0) || !(row.pfetWidth > 0))
      throw Error(path.string() + " line " + std::to_string(index + 2) + ": supply and width must be positive");
    rows.push_back(row);
  }
  try {
    return MarginTable(std::move(rows));
  } catch (const Error& error) {
    throw Error(path.string() + ": " + error.what());
  }
}

const MarginRow& MarginTable::find(double voltage, double temperature) const {
  for (const auto& row : rows_)
    if (sameCorner(row, voltage, temperature))
      return row;
  throw Error("margins table has no row for " + formatNumber(voltage) + " V and " + formatNumber(temperature) + " C");
}

}  // namespace tavlo::margins
