// ----------------------------------------------------------------------------
// StaPathReport.h
// OpenSTA path delays, run and parsed strictly
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace tavlo::check {

struct StaPathRequest {
  std::filesystem::path script;   // sta/path_delay.tcl
  std::filesystem::path liberty;
  std::filesystem::path verilog;
  std::string top;
  std::string input;
  std::string output;
  double inputSlewRise = 0;       // the input's rising transition, in the library's time unit
  double inputSlewFall = 0;       // the input's falling transition
  double outputLoad = 0;          // in the library's capacitance unit
  std::filesystem::path log;      // copy of sta's output
};

struct StaPathDelay {
  bool outputRises = false;
  int stages = 0;
  double delay = 0;  // s
  double slew = 0;   // s, of the end edge at the output, as the Liberty's transition tables give it
};

// The delays and end slews of sta/path_delay.tcl. Its output must be exactly one result line per input edge and the end
// line; any other line, a repeated or garbled result line, a missing end line or a non-zero exit throws, and so
// does a request without positive input transitions.
struct StaPathReport {
  StaPathDelay rise;  // rising input
  StaPathDelay fall;  // falling input

  static StaPathReport parse(const std::string& output);
  static StaPathReport run(const StaPathRequest& request);
};

}  // namespace tavlo::check
