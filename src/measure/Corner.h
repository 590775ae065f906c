// ----------------------------------------------------------------------------
// Corner.h
// Process, supply and temperature named as the kit does
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tavlo::measure {

// tt_025C_0v40, tt_n40C_0v425, tt_025C_1v80
struct Corner {
  std::string name;
  std::string process;
  double temperature = 0;  // C
  double voltage = 0;      // V

  static Corner parse(const std::string& name);
  static std::string nameFor(const std::string& process, double temperature, double voltage);
  bool extrapolated() const { return temperature < -40 || temperature > 125; }
  std::string modelSection() const { return process; }

  // The specification's supplies, 0.400 to 0.625 V in 25 mV steps
  static std::vector<double> gridSupplies();
};

}  // namespace tavlo::measure
