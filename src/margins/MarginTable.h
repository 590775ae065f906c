// ----------------------------------------------------------------------------
// MarginTable.h
// Ideal-inverter levels per supply and temperature
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tavlo::margins {

struct MarginRow {
  double temperature = 0;  // C
  double voltage = 0;      // V
  double pfetWidth = 0;    // um, the solved pfet_01v8_hvt width
  double switching = 0;    // V, from the transfer curve
  double vil = 0;
  double vih = 0;
  double vol = 0;
  double voh = 0;
  int brackets = 0;        // brackets that the width scan found
  int halvings = 0;
};

// tables/margins.csv. Reading is strict: a missing file, other columns, a field that is not a number or
// two rows of one supply and temperature throw tavlo::Error.
class MarginTable {
public:
  MarginTable() = default;
  explicit MarginTable(std::vector<MarginRow> rows);

  static MarginTable read(const std::filesystem::path& path);
  void write(const std::filesystem::path& path) const;
  std::string text() const;

  const std::vector<MarginRow>& rows() const { return rows_; }

  // The row of a supply and temperature, matched to 0.1 mV and 0.01 C
  const MarginRow& find(double voltage, double temperature) const;

  static const std::vector<std::string>& columns();

private:
  std::vector<MarginRow> rows_;
};

}  // namespace tavlo::margins
