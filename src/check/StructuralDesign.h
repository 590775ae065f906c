// ----------------------------------------------------------------------------
// StructuralDesign.h
// Strict reader and writer of gate-level Verilog
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace tavlo::check {

// .PIN(net), or .PIN(1'b0) and .PIN(1'b1), which leave net empty
struct PinConnection {
  std::string pin;
  std::string net;
  std::optional<bool> tie;
};

struct CellInstance {
  std::string cell;
  std::string name;
  std::vector<PinConnection> connections;
};

// One module of scalar input and output ports, wires and cell instances with named connections. Comments
// (// and /* */) are the only other text read; anything else (buses, assign, parameters, a second module,
// implicit nets) throws tavlo::Error with the line.
class StructuralDesign {
public:
  static StructuralDesign read(const std::filesystem::path& file);
  static StructuralDesign parse(const std::string& text, const std::string& sourceName);

  const std::string& name() const { return name_; }
  const std::vector<std::string>& inputs() const { return inputs_; }
  const std::vector<std::string>& outputs() const { return outputs_; }
  const std::vector<std::string>& wires() const { return wires_; }
  const std::vector<CellInstance>& instances() const { return instances_; }

  // Distinct cell names, in the order of their first instance
  std::vector<std::string> cells() const;

  // Verilog that parse reads back as the same design
  std::string text() const;

  // Copy whose cells FROM__NAME become TO__NAME; throws for a cell of another library
  StructuralDesign withLibrary(const std::string& from, const std::string& to) const;

private:
  void validate(const std::string& sourceName) const;

  std::string name_;
  std::vector<std::string> ports_;  // in the order of the module header
  std::vector<std::string> inputs_;
  std::vector<std::string> outputs_;
  std::vector<std::string> wires_;
  std::vector<CellInstance> instances_;
};

}  // namespace tavlo::check
