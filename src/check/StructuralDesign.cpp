// ----------------------------------------------------------------------------
// StructuralDesign.cpp
// Strict reader and writer of gate-level Verilog
// ----------------------------------------------------------------------------
#include "check/StructuralDesign.h"

#include <algorithm>
#include <cctype>
#include <set>

#include "common/Error.h"
#include "common/TextFile.h"

namespace tavlo::check {

namespace {

enum class TokenKind { Name, Tie, Symbol, End };

struct Token {
  TokenKind kind = TokenKind::End;
  std::string text;
  int line = 0;
};

// Verilog keywords, never read as names. Those that the subset does not take fail here by name.
const std::set<std::string>& refusedWords() {
  static const std::set<std::string> words = {
      "always", "assign", "begin", "defparam", "end", "endmodule", "function", "generate", "genvar", "initial",
      "inout", "input", "integer", "localparam", "macromodule", "module", "output", "parameter", "primitive",
      "reg", "specify", "supply0", "supply1", "task", "tri", "wand", "wire", "wor"};
  return words;
}

class Scanner {
public:
  Scanner(const std::string& text, const std::string& sourceName) : text_(text), sourceName_(sourceName) {}

  std::vector<Token> tokens() {
    std::vector<Token> found;
    while (true) {
      skipSpaceAndComments();
      Token token;
      token.line = line_;
      if (position_ >= text_.size()) {
        found.push_back(token);
        return found;
      }
      char character = text_[position_];
      if (std::isalpha(static_cast<unsigned char>(character)) || character == '_') {
        size_t start = position_;
        while (position_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[position_])) || text_[position_] == '_'))
          ++position_;
        token.kind = TokenKind::Name;
        token.text = text_.substr(start, position_ - start);
      } else if (text_.compare(position_, 4, "1'b0") == 0 || text_.compare(position_, 4, "1'b1") == 0) {
        token.kind = TokenKind::Tie;
        token.text = text_.substr(position_, 4);
        position_ += 4;
        if (position_ < text_.size() && std::isalnum(static_cast<unsigned char>(text_[position_])))
          fail(token.line, "constant " + token.text + " runs on into '" + text_[position_] + "'");
      } else if (std::string("(),;.").find(character) != std::string::npos) {
        token.kind = TokenKind::Symbol;
        token.text = std::string(1, character);
        ++position_;
      } else {
        fail(line_, std::string("'") + character + "' is not read in this Verilog subset");
      }
      found.push_back(token);
    }
  }

private:
  void skipSpaceAndComments() {
    while (position_ < text_.size()) {
      char character = text_[position_];
      if (character == '\n') {
        ++line_;
        ++position_;
      } else if (std::isspace(static_cast<unsigned char>(character))) {
        ++position_;
      } else if (text_.compare(position_, 2, "//") == 0) {
        while (position_ < text_.size() && text_[position_] != '\n')
          ++position_;
      } else if (text_.compare(position_, 2, "/*") == 0) {
        int opened = line_;
        size_t close = text_.find("*/", position_ + 2);
        if (close == std::string::npos)
          fail(opened, "comment is not closed");
        line_ += int(std::count(text_.begin() + long(position_), text_.begin() + long(close), '\n'));
        position_ = close + 2;
      } else {
        return;
      }
    }
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw Error(sourceName_ + " line " + std::to_string(line) + ": " + message);
  }

  const std::string& text_;
  const std::string& sourceName_;
  size_t position_ = 0;
  int line_ = 1;
};

class Parser {
public:
  Parser(std::vector<Token> tokens, std::string sourceName)
      : tokens_(std::move(tokens)), sourceName_(std::move(sourceName)) {}

  const Token& peek() const { return tokens_[position_]; }

  Token next() {
    Token token = tokens_[position_];
    if (token.kind != TokenKind::End)
      ++position_;
    return token;
  }

  std::string expectName(const std::string& what) {
    Token token = next();
    if (token.kind != TokenKind::Name)
      fail(token, "expected " + what + ", found " + describe(token));
    if (refusedWords().count(token.text))
      fail(token, "'" + token.text + "' is not read as " + what + " in this Verilog subset");
    return token.text;
  }

  void expectSymbol(const std::string& symbol) {
    Token token = next();
    if (token.kind != TokenKind::Symbol || token.text != symbol)
      fail(token, "expected '" + symbol + "', found " + describe(token));
  }

  void expectWord(const std::string& word) {
    Token token = next();
    if (token.kind != TokenKind::Name || token.text != word)
      fail(token, "expected '" + word + "', found " + describe(token));
  }

  bool atSymbol(const std::string& symbol) const {
    return peek().kind == TokenKind::Symbol && peek().text == symbol;
  }

  bool atWord(const std::string& word) const { return peek().kind == TokenKind::Name && peek().text == word; }

  // name {, name} ;
  std::vector<std::string> nameList(const std::string& what) {
    std::vector<std::string> names{expectName(what)};
    while (atSymbol(",")) {
      next();
      names.push_back(expectName(what));
    }
    expectSymbol(";");
    return names;
  }

  [[noreturn]] void fail(const Token& token, const std::string& message) const {
    throw Error(sourceName_ + " line " + std::to_string(token.line) + ": " + message);
  }

private:
  static std::string describe(const Token& token) {
    return token.kind == TokenKind::End ? "the end of the file" : "'" + token.text + "'";
  }

  std::vector<Token> tokens_;
  std::string sourceName_;
  size_t position_ = 0;
};

bool hasPrefix(const std::string& text, const std::string& prefix) {
  return text.size() > prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

std::string joined(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names)
    text += (text.empty() ? "" : ", ") + name;
  return text;
}

}  // namespace

StructuralDesign StructuralDesign::read(const std::filesystem::path& file) {
  return parse(readTextFile(file), file.filename().string());
}

StructuralDesign StructuralDesign::parse(const std::string& text, const std::string& sourceName) {
  Parser parser(Scanner(text, sourceName).tokens(), sourceName);
  StructuralDesign design;

  // Header
  parser.expectWord("module");
  design.name_ = parser.expectName("a module name");
  parser.expectSymbol("(");
  design.ports_.push_back(parser.expectName("a port name"));
  while (parser.atSymbol(",")) {
    parser.next();
    design.ports_.push_back(parser.expectName("a port name"));
  }
  parser.expectSymbol(")");
  parser.expectSymbol(";");

  // Declarations and instances
  while (!parser.atWord("endmodule")) {
    if (parser.peek().kind == TokenKind::End)
      parser.fail(parser.peek(), "the module has no endmodule");
    if (parser.atWord("input") || parser.atWord("output") || parser.atWord("wire")) {
      std::string kind = parser.next().text;
      auto names = parser.nameList("a net name");
      auto& list = kind == "input" ? design.inputs_ : kind == "output" ? design.outputs_ : design.wires_;
      list.insert(list.end(), names.begin(), names.end());
      continue;
    }
    CellInstance instance;
    instance.cell = parser.expectName("a cell name");
    instance.name = parser.expectName("an instance name");
    parser.expectSymbol("(");
    while (true) {
      PinConnection connection;
      parser.expectSymbol(".");
      connection.pin = parser.expectName("a pin name");
      parser.expectSymbol("(");
      if (parser.peek().kind == TokenKind::Tie)
        connection.tie = parser.next().text == "1'b1";
      else
        connection.net = parser.expectName("a net name or 1'b0 or 1'b1");
      parser.expectSymbol(")");
      instance.connections.push_back(connection);
      if (!parser.atSymbol(","))
        break;
      parser.next();
    }
    parser.expectSymbol(")");
    parser.expectSymbol(";");
    design.instances_.push_back(instance);
  }
  parser.next();
  if (parser.peek().kind != TokenKind::End)
    parser.fail(parser.peek(), "only one module is read, and text follows its endmodule");

  design.validate(sourceName);
  return design;
}

void StructuralDesign::validate(const std::string& sourceName) const {
  auto fail = [&](const std::string& message) { throw Error(sourceName + ": " + message); };

  // Ports, each declared once as an input or an output
  std::set<std::string> ports;
  for (const auto& port : ports_)
    if (!ports.insert(port).second)
      fail("port " + port + " is listed twice in the module header");
  std::set<std::string> declared;
  for (const auto* list : {&inputs_, &outputs_})
    for (const auto& port : *list) {
      if (!ports.count(port))
        fail(port + " is declared as a port but is not in the module header");
      if (!declared.insert(port).second)
        fail("port " + port + " is declared twice");
    }
  for (const auto& port : ports_)
    if (!declared.count(port))
      fail("port " + port + " is neither an input nor an output");

  // Nets and instance names share one name space
  std::set<std::string> nets = declared;
  for (const auto& wire : wires_)
    if (!nets.insert(wire).second)
      fail("net " + wire + " is declared twice");
  if (instances_.empty())
    fail("the module has no cell instance");
  std::set<std::string> instanceNames;
  for (const auto& instance : instances_) {
    if (nets.count(instance.name) || !instanceNames.insert(instance.name).second)
      fail("instance name " + instance.name + " is used twice");
    std::set<std::string> pins;
    for (const auto& connection : instance.connections) {
      if (!pins.insert(connection.pin).second)
        fail("instance " + instance.name + " connects pin " + connection.pin + " twice");
      if (!connection.tie && !nets.count(connection.net))
        fail("instance " + instance.name + " pin " + connection.pin + " names undeclared net " + connection.net);
    }
  }
}

std::vector<std::string> StructuralDesign::cells() const {
  std::vector<std::string> names;
  for (const auto& instance : instances_)
    if (std::find(names.begin(), names.end(), instance.cell) == names.end())
      names.push_back(instance.cell);
  return names;
}

std::string StructuralDesign::text() const {
  std::string text = "module " + name_ + " (" + joined(ports_) + ");\n";
  for (const auto& input : inputs_)
    text += "  input " + input + ";\n";
  for (const auto& output : outputs_)
    text += "  output " + output + ";\n";
  for (const auto& wire : wires_)
    text += "  wire " + wire + ";\n";
  for (const auto& instance : instances_) {
    text += "  " + instance.cell + " " + instance.name + " (";
    for (size_t index = 0; index < instance.connections.size(); ++index) {
      const auto& connection = instance.connections[index];
      std::string net = connection.tie ? (*connection.tie ? "1'b1" : "1'b0") : connection.net;
      text += (index ? ", ." : ".") + connection.pin + "(" + net + ")";
    }
    text += ");\n";
  }
  return text + "endmodule\n";
}

StructuralDesign StructuralDesign::withLibrary(const std::string& from, const std::string& to) const {
  StructuralDesign copy = *this;
  for (auto& instance : copy.instances_) {
    if (!hasPrefix(instance.cell, from + "__"))
      throw Error("design " + name_ + ": cell " + instance.cell + " of instance " + instance.name +
                  " is not in library " + from);
    instance.cell = to + instance.cell.substr(from.size());
  }
  return copy;
}

}  // namespace tavlo::check
