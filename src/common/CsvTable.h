// ----------------------------------------------------------------------------
// CsvTable.h
// Strict reader of the project's own CSV tables
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tavlo {

// A header line and rows as wide as the header. Quoted fields may hold commas and doubled quotes. A
// missing or empty file, a ragged row or an unclosed quote throws tavlo::Error.
class CsvTable {
public:
  static CsvTable read(const std::filesystem::path& path);
  static CsvTable parse(const std::string& text, const std::string& where);

  // A table with exactly these columns and one row or more; one without rows throws "PATH: no " + rowsName
  static CsvTable readWithRows(const std::filesystem::path& path, const std::vector<std::string>& columns,
                               const std::string& rowsName);

  const std::vector<std::string>& columns() const { return columns_; }
  const std::vector<std::vector<std::string>>& rows() const { return rows_; }

  // Index of a column, which must exist
  size_t findColumn(const std::string& name) const;

  // Requires exactly these columns in this order
  void requireColumns(const std::vector<std::string>& names) const;

  // One field as a whole finite number, or throws naming the row and column
  double number(size_t row, const std::string& column) const;

  // One field as a whole number of zero or more, or throws naming the row and column
  int count(size_t row, const std::string& column) const;
  const std::string& text(size_t row, const std::string& column) const;

private:
  std::string where_;
  std::vector<std::string> columns_;
  std::vector<std::vector<std::string>> rows_;
};

}  // namespace tavlo
