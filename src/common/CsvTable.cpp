// ----------------------------------------------------------------------------
// CsvTable.cpp
// Strict reader of the project's own CSV tables
// ----------------------------------------------------------------------------
#include "common/CsvTable.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo {

namespace {

// Fields of one line; a quote opens only at the start of a field
std::vector<std::string> splitLine(const std::string& line, const std::string& where) {
  std::vector<std::string> fields;
  std::string field;
  bool quoted = false;
  bool wasQuoted = false;
  for (size_t index = 0; index < line.size(); ++index) {
    char character = line[index];
    if (quoted) {
      if (character != '"') {
        field += character;
      } else if (index + 1 < line.size() && line[index + 1] == '"') {
        field += '"';
        ++index;
      } else {
        quoted = false;
      }
      continue;
    }
    if (character == ',') {
      fields.push_back(field);
      field.clear();
      wasQuoted = false;
    } else if (character == '"' && field.empty() && !wasQuoted) {
      quoted = true;
      wasQuoted = true;
    } else if (character == '"' || wasQuoted) {
      throw Error(where + ": stray text around a quoted field: " + line);
    } else {
      field += character;
    }
  }
  if (quoted)
    throw Error(where + ": unclosed quote: " + line);
  fields.push_back(field);
  return fields;
}

}  // namespace

CsvTable CsvTable::read(const std::filesystem::path& path) {
  if (!std::filesystem::is_regular_file(path))
    throw Error("no table " + path.string());
  return parse(readTextFile(path), path.string());
}

CsvTable CsvTable::readWithRows(const std::filesystem::path& path, const std::vector<std::string>& columns,
                                const std::string& rowsName) {
  auto table = read(path);
  table.requireColumns(columns);
  if (table.rows().empty())
    throw Error(path.string() + ": no " + rowsName);
  return table;
}

CsvTable CsvTable::parse(const std::string& text, const std::string& where) {
  CsvTable table;
  table.where_ = where;
  size_t start = 0;
  int lineNumber = 0;
  while (start < text.size()) {
    size_t end = text.find('\n', start);
    if (end == std::string::npos)
      end = text.size();
    std::string line = text.substr(start, end - start);
    start = end + 1;
    ++lineNumber;
    if (!line.empty() && line.back() == '\r')
      line.pop_back();
    if (line.empty())
      throw Error(where + ": empty line " + std::to_string(lineNumber));
    auto fields = splitLine(line, where);
    if (table.columns_.empty()) {
      table.columns_ = fields;
      continue;
    }
    if (fields.size() != table.columns_.size())
      throw Error(where + ": line " + std::to_string(lineNumber) + " holds " + std::to_string(fields.size()) +
                  " fields, not " + std::to_string(table.columns_.size()));
    table.rows_.push_back(std::move(fields));
  }
  if (table.columns_.empty())
    throw Error(where + ": empty table");
  return table;
}

size_t CsvTable::findColumn(const std::string& name) const {
  for (size_t index = 0; index < columns_.size(); ++index)
    if (columns_[index] == name)
      return index;
  throw Error(where_ + ": no column " + name);
}

void CsvTable::requireColumns(const std::vector<std::string>& names) const {
  if (columns_ != names) {
    std::string expected;
    for (const auto& name : names)
      expected += (expected.empty() ? "" : ",") + name;
    throw Error(where_ + ": columns are not " + expected);
  }
}

const std::string& CsvTable::text(size_t row, const std::string& column) const {
  if (row >= rows_.size())
    throw Error(where_ + ": no row " + std::to_string(row + 2));
  return rows_[row][findColumn(column)];
}

double CsvTable::number(size_t row, const std::string& column) const {
  const std::string& field = text(row, column);
  errno = 0;
  char* end = nullptr;
  double value = field.empty() ? 0 : std::strtod(field.c_str(), &end);
  if (field.empty() || end != field.c_str() + field.size() || errno == ERANGE || !std::isfinite(value))
    throw Error(where_ + ": line " + std::to_string(row + 2) + " " + column + " is not a number: '" + field + "'");
  return value;
}

int CsvTable::count(size_t row, const std::string& column) const {
  double value = number(row, column);
  if (value < 0 || value != std::floor(value) || value > 1e9)
    throw Error(where_ + ": line " + std::to_string(row + 2) + " " + column + " is not a whole count: '" +
                text(row, column) + "'");
  return int(value);
}

}  // namespace tavlo
