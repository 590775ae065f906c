// ----------------------------------------------------------------------------
// CheckCsv.cpp
// Rows of a table or a check as CSV
// ----------------------------------------------------------------------------
#include "common/CheckCsv.h"

#include <cmath>
#include <cstdio>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo {

namespace {

std::string field(const std::string& text) {
  if (text.find_first_of(",\"\n\r") == std::string::npos)
    return text;
  std::string quoted = "\"";
  for (char character : text) {
    if (character == '"')
      quoted += '"';
    quoted += character;
  }
  return quoted + "\"";
}

std::string line(const std::vector<std::string>& fields) {
  std::string text;
  for (size_t index = 0; index < fields.size(); ++index)
    text += (index ? "," : "") + field(fields[index]);
  return text + "\n";
}

}  // namespace

CheckCsv::CheckCsv(std::vector<std::string> columns) : columns_(std::move(columns)) {
  if (columns_.empty())
    throw Error("a check table needs at least one column");
}

void CheckCsv::addRow(std::vector<std::string> fields) {
  if (fields.size() != columns_.size())
    throw Error("a check table row holds " + std::to_string(fields.size()) + " fields, not " +
                std::to_string(columns_.size()));
  rows_.push_back(std::move(fields));
}

std::string CheckCsv::text() const {
  std::string text = line(columns_);
  for (const auto& row : rows_)
    text += line(row);
  return text;
}

void CheckCsv::write(const std::filesystem::path& path) const { writeTextFile(path, text()); }

std::string CheckCsv::number(double value) {
  if (!std::isfinite(value))
    throw Error("a check table value is not finite");
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.10g", value);
  return buffer;
}

}  // namespace tavlo
