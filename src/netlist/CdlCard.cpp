// ----------------------------------------------------------------------------
// CdlCard.cpp
// CDL device cards in the form of the kit's models
// ----------------------------------------------------------------------------
#include "netlist/CdlCard.h"

#include <cctype>
#include <cstdio>
#include <regex>
#include <vector>

#include "common/Error.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"

namespace tavlo::netlist {

namespace {

const std::string kitDevicePrefix = "sky130_fd_pr__";

// Model names that the CDL writes without the kit prefix
bool isBareKitModel(const std::string& model) {
  static const std::regex bare(R"((special_)?[np]fet_.*|diode_.*)", std::regex::icase);
  return std::regex_match(model, bare);
}

std::string keyOf(const std::string& field) {
  auto equals = field.find('=');
  return equals == std::string::npos ? "" : lowerCase(field.substr(0, equals));
}

// The least width that the combined library's nfet_01v8 bins cover. The hdll CDL draws its latches'
// 0.36 um nfets as nfet_01v8, where the hd SPICE of the same latches names sky130_fd_pr__special_nfet_01v8,
// the device whose legacy model covers that width.
constexpr double kLeastNfetWidth = 0.42;  // um
const std::string kNarrowNfetModel = kitDevicePrefix + "special_nfet_01v8";

// Six significant digits are enough for a drawn size in um
std::string micrometres(double metres) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", metres * 1e6);
  return buffer;
}

}  // namespace

std::string stripCdlComment(const std::string& line) {
  static const std::regex bracketed(R"(\$\[([^\]\s]*)\])");
  static const std::regex comment(R"((^|\s)\$(\s.*)?$)");
  std::string text = std::regex_replace(line, comment, "");
  return std::regex_replace(text, bracketed, "$1");
}

std::string convertCdlCard(const std::string& card) {
  auto fields = splitFields(card);
  if (fields.size() < 2)
    return card;
  char letter = static_cast<char>(std::toupper(static_cast<unsigned char>(fields[0][0])));
  if (letter != 'M' && letter != 'D')
    return card;

  // Model: the last field that is not name=value
  size_t modelField = 0;
  for (size_t index = fields.size(); index-- > 1;)
    if (fields[index].find('=') == std::string::npos) {
      modelField = index;
      break;
    }
  if (modelField == 0)
    throw Error("CDL device card names no model: " + card);
  std::string model = fields[modelField];
  if (isBareKitModel(model))
    model = kitDevicePrefix + model;
  if (!isKitDevice(model))
    return card;

  // Narrow nfets take the special device's model
  if (lowerCase(model) == kitDevicePrefix + "nfet_01v8")
    for (const auto& field : fields)
      if (keyOf(field) == "w") {
        double size = parseSpiceNumber(field.substr(2));
        double width = size < 1e-3 ? size * 1e6 : size;
        if (width < kLeastNfetWidth)
          model = kNarrowNfetModel;
      }

  // Instance of the model's subcircuit
  std::string converted = "X" + fields[0];
  for (size_t index = 1; index < fields.size(); ++index) {
    if (index == modelField) {
      converted += " " + model;
      continue;
    }
    std::string field = fields[index];
    std::string key = keyOf(field);
    if (letter == 'M' && (key == "topography" || key == "area" || key == "perim"))
      continue;
    if (key == "w" || key == "l") {
      double size = parseSpiceNumber(field.substr(2));
      if (size > 0 && size < 1e-3)
        field = field.substr(0, 2) + micrometres(size);
    }
    converted += " " + field;
  }
  return converted;
}

}  // namespace tavlo::netlist
