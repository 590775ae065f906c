// ----------------------------------------------------------------------------
// DeviceModelFile.h
// Device subcircuits of a kit model file and their bins
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace tavlo::kit {

// A device's drawn size in um, the models' unit under the kit's scale of 1e-6: the width of one finger
// (w / nf, which BSIM4 bins on) and the length
struct DrawnSize {
  double width = 0;
  double length = 0;
};

// A file of device subcircuits, each holding .model cards whose lmin, lmax, wmin and wmax (in metres) bin the
// device by size. Comment lines are dropped and continuation lines stay with their card.
class DeviceModelFile {
public:
  static DeviceModelFile read(const std::filesystem::path& file);

  // Throws on a .subckt without .ends, a repeated subcircuit, or a model card that gives some of the four
  // bin limits but not all, or a limit that is not a number
  static DeviceModelFile parse(const std::string& text, const std::string& sourceName);

  const std::string& sourceName() const { return sourceName_; }
  bool defines(const std::string& device) const;
  int binCount(const std::string& device) const;

  // The device's subcircuit with only the model cards whose ranges hold one of the sizes, ends included, in the
  // file's order. A card without bin limits is kept. Throws naming the device and size when no card holds a
  // size, and when the file does not define the device.
  std::string prunedSubcircuit(const std::string& device, const std::vector<DrawnSize>& sizes) const;

  // The device's subcircuit with every model card
  std::string wholeSubcircuit(const std::string& device) const;

  // Cards outside every subcircuit, such as parameters, as written
  const std::string& preamble() const { return preamble_; }

private:
  struct Card {
    std::string text;  // the card and its continuation lines
    bool model = false;
    bool binned = false;
    double lengthMin = 0, lengthMax = 0, widthMin = 0, widthMax = 0;  // m
  };
  struct Subcircuit {
    std::string name;
    std::vector<Card> cards;  // from .subckt to .ends
  };

  const Subcircuit& find(const std::string& device) const;

  std::string sourceName_;
  std::string preamble_;
  std::vector<Subcircuit> subcircuits_;
  std::map<std::string, size_t> index_;  // lower-case name
};

}  // namespace tavlo::kit
