// ----------------------------------------------------------------------------
// main.cpp
// tavlo command-line front end
// ----------------------------------------------------------------------------
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>

#include "common/Error.h"
#include "common/TextFile.h"
#include "run/SpiceRunner.h"
#include "tavlo/LibraryRun.h"
#include "tavlo/MappingCheckRun.h"
#include "tavlo/PathCheckRun.h"
#include "tavlo/RunConfig.h"
#include "tavlo/RunReport.h"

namespace {

int runCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  std::filesystem::path runFolder = root / "build" / config.name;
  tavlo::run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", workers);

  std::vector<tavlo::LibraryOutcome> outcomes;
  for (const auto& library : config.libraries)
    outcomes.push_back(tavlo::LibraryRun(root, config.name, library, runner).execute());

  std::string report = tavlo::writeRunReport(config.name, outcomes);
  tavlo::writeTextFile(runFolder / "report.md", report);
  std::cout << report;

  // Left-out cells are reported, and sign-off finds them missing
  for (const auto& outcome : outcomes)
    for (const auto& corner : outcome.corners)
      for (const auto& [cell, reason] : corner.cellsLeftOut)
        std::cerr << "left out of " << corner.corner << ": " << cell << ": " << reason << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"Tavlo: near-threshold characterisation of sky130 standard cells"};
  app.require_subcommand(1);

  std::string configPath;
  int workers = 0;
  auto* run = app.add_subcommand("run", "Characterise every library of a run configuration");
  run->add_option("config", configPath, "Run configuration, runs/NAME.toml")->required();
  run->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string checkName;
  std::string checkConfigPath;
  auto* check = app.add_subcommand("check", "One of the project's own checks on a run's written libraries");
  check->add_option("name", checkName, "mapping or paths")->required()->check(CLI::IsMember({"mapping", "paths"}));
  check->add_option("config", checkConfigPath, "Run configuration, runs/NAME.toml")->required();

  CLI11_PARSE(app, argc, argv);
  try {
    if (run->parsed())
      return runCommand(configPath, workers);
    if (check->parsed()) {
      auto config = tavlo::RunConfig::read(checkConfigPath);
      auto root = std::filesystem::current_path();
      return checkName == "mapping" ? tavlo::runMappingCheck(root, config) : tavlo::runPathCheck(root, config);
    }
  } catch (const tavlo::Error& error) {
    std::cerr << "tavlo: " << error.what() << "\n";
    return 1;
  } catch (const std::exception& error) {
    std::cerr << "tavlo: unexpected failure: " << error.what() << "\n";
    return 2;
  }
  return 1;
}
