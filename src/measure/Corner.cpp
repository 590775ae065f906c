// ----------------------------------------------------------------------------
// Corner.cpp
// Process, supply and temperature named as the kit does
// ----------------------------------------------------------------------------
#include "measure/Corner.h"

#include <cmath>
#include <cstdio>
#include <regex>

#include "common/Error.h"

namespace tavlo::measure {

Corner Corner::parse(const std::string& name) {
  static const std::regex pattern(R"(^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2,3})$)");
  std::smatch match;
  if (!std::regex_match(name, match, pattern))
    throw Error("corner name " + name + " is not of the form tt_025C_0v40");
  Corner corner;
  corner.name = name;
  corner.process = match[1];
  corner.temperature = std::stod(match[3].str()) * (match[2].length() ? -1 : 1);
  std::string fraction = match[5].str();
  corner.voltage = std::stod(match[4].str()) + std::stod(fraction) / std::pow(10.0, fraction.size());
  if (nameFor(corner.process, corner.temperature, corner.voltage) != name)
    throw Error("corner name " + name + " is not written as the kit writes it");
  return corner;
}

std::string Corner::nameFor(const std::string& process, double temperature, double voltage) {
  long millivolts = std::lround(voltage * 1000);
  long volts = millivolts / 1000;
  long rest = millivolts % 1000;
  char fraction[8];
  if (rest % 10 != 0)
    std::snprintf(fraction, sizeof fraction, "%03ld", rest);
  else
    std::snprintf(fraction, sizeof fraction, "%02ld", rest / 10);
  char text[64];
  long degrees = std::lround(temperature);
  std::snprintf(text, sizeof text, "%s_%s%03ldC_%ldv%s", process.c_str(), degrees < 0 ? "n" : "", std::labs(degrees),
                volts, fraction);
  std::string result = text;
  if (degrees < 0)
    result.replace(result.find("_n0"), 3, "_n");
  return result;
}

std::vector<double> Corner::gridSupplies() {
  std::vector<double> supplies;
  for (int step = 0; step <= 9; ++step)
    supplies.push_back((400 + 25 * step) / 1000.0);
  return supplies;
}

}  // namespace tavlo::measure
