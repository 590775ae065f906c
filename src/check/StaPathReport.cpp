// ----------------------------------------------------------------------------
// StaPathReport.cpp
// OpenSTA path delays, run and parsed strictly
// ----------------------------------------------------------------------------
#include "check/StaPathReport.h"

#include <cmath>
#include <cstdlib>
#include <optional>
#include <regex>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"
#include "run/ChildProcess.h"

namespace tavlo::check {

namespace {

double parsePositive(const std::string& text, const std::string& name, const std::string& line) {
  char* end = nullptr;
  double value = std::strtod(text.c_str(), &end);
  if (end != text.c_str() + text.size() || !std::isfinite(value) || !(value > 0))
    throw Error("OpenSTA " + name + " is not a positive number: " + line);
  return value;
}

}  // namespace

StaPathReport StaPathReport::parse(const std::string& output) {
  static const std::regex resultLine(
      R"(@ path edge=(rise|fall) end=(rise|fall) stages=([1-9][0-9]{0,5}) delay=([-+0-9.eE]+) slew=([-+0-9.eE]+))");
  std::optional<StaPathDelay> rise;
  std::optional<StaPathDelay> fall;
  bool ended = false;

  std::istringstream stream(output);
  std::string line;
  while (std::getline(stream, line)) {
    if (ended)
      throw Error("OpenSTA printed a line after its end line: " + line);
    if (line == "@ end") {
      ended = true;
      continue;
    }
    std::smatch match;
    if (!std::regex_match(line, match, resultLine))
      throw Error("OpenSTA line not understood: " + line);
    auto& slot = match[1] == "rise" ? rise : fall;
    if (slot)
      throw Error("OpenSTA printed the " + match[1].str() + " path twice");
    slot = StaPathDelay{match[2] == "rise", std::stoi(match[3].str()), parsePositive(match[4].str(), "delay", line),
                        parsePositive(match[5].str(), "slew", line)};
  }
  if (!ended)
    throw Error("OpenSTA output has no end line");
  if (!rise || !fall)
    throw Error(std::string("OpenSTA output has no ") + (rise ? "fall" : "rise") + " path");
  return {*rise, *fall};
}

StaPathReport StaPathReport::run(const StaPathRequest& request) {
  if (!(request.inputSlewRise > 0) || !(request.inputSlewFall > 0) || !(request.outputLoad >= 0))
    throw Error("OpenSTA needs positive input transitions and a load that is not negative, got " +
                deck::deckNumber(request.inputSlewRise) + ", " + deck::deckNumber(request.inputSlewFall) + " and " +
                deck::deckNumber(request.outputLoad));
  std::vector<std::string> arguments{"sta", "-no_init", "-no_splash", "-exit", request.script.string()};
  run::EnvironmentSettings settings{{"TAVLO_LIBERTY", request.liberty.string()},
                                    {"TAVLO_VERILOG", request.verilog.string()},
                                    {"TAVLO_TOP", request.top},
                                    {"TAVLO_INPUT", request.input},
                                    {"TAVLO_OUTPUT", request.output},
                                    {"TAVLO_INPUT_SLEW_RISE", deck::deckNumber(request.inputSlewRise)},
                                    {"TAVLO_INPUT_SLEW_FALL", deck::deckNumber(request.inputSlewFall)},
                                    {"TAVLO_OUTPUT_LOAD", deck::deckNumber(request.outputLoad)}};
  if (!request.log.empty())
    std::filesystem::create_directories(request.log.parent_path());
  auto folder = request.log.empty() ? std::filesystem::current_path() : request.log.parent_path();
  auto result = run::runProcess(arguments, folder, request.log, settings);
  if (!result.started)
    throw Error("OpenSTA cannot be executed: " + result.startError);
  if (result.exitStatus != 0) {
    std::string reason = result.signal ? "was ended by signal " + std::to_string(result.signal)
                                       : "exited with status " + std::to_string(result.exitStatus);
    throw Error("OpenSTA " + reason + " on " + request.liberty.filename().string() + ": " + result.output);
  }
  try {
    return parse(result.output);
  } catch (const Error& error) {
    throw Error(std::string(error.what()) + " (" + request.liberty.filename().string() + ")");
  }
}

}  // namespace tavlo::check
