// ----------------------------------------------------------------------------
// DeviceProbe.h
// One probe device shared by the chain and failure decks
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo::variation {

// An nfet of the device spread's first size with gate and drain at the supply vpwr, measured through its own
// zero-volt source. Both passes place it after every other instance, so that it draws last and leaves the
// other devices' draws as they were. A Monte Carlo point echoes its on-current, so that the chain and failure
// passes can compare sample k's draws of the same device.
class DeviceProbe {
public:
  // Echoed field, the on-current magnitude in amperes
  static constexpr const char* kField = "probe_current";

  // The netlist lines, the meas line of one transient and the echo field that prints it
  static std::string netlist();
  static std::string measureLine();
  static std::string echoField();
};

}  // namespace tavlo::variation
