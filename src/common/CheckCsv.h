// ----------------------------------------------------------------------------
// CheckCsv.h
// Rows of a table or a check as CSV
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tavlo {

// One header line and one line per row, every row as wide as the header. A field that holds a comma,
// quote or line break is quoted, with its quotes doubled.
class CheckCsv {
public:
  explicit CheckCsv(std::vector<std::string> columns);

  void addRow(std::vector<std::string> fields);
  std::string text() const;
  void write(const std::filesystem::path& path) const;

  static std::string number(double value);  // ten significant digits

private:
  std::vector<std::string> columns_;
  std::vector<std::vector<std::string>> rows_;
};

}  // namespace tavlo
