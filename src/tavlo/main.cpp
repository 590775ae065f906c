// ----------------------------------------------------------------------------
// main.cpp
// tavlo command-line front end
// ----------------------------------------------------------------------------
#include <iostream>
#include <thread>

#include <CLI/CLI.hpp>

#include "common/Error.h"
#include "common/TextFile.h"
#include "flow/CycleStage.h"
#include "flow/FailurePass.h"
#include "flow/FailureStage.h"
#include "flow/LibraryRun.h"
#include "flow/MarginStage.h"
#include "flow/RunConfig.h"
#include "flow/RunModelLibrary.h"
#include "flow/RunReport.h"
#include "run/SpiceRunner.h"
#include "tavlo/CapacitanceCheckRun.h"
#include "tavlo/ChainCheckRun.h"
#include "tavlo/CycleCheckRun.h"
#include "tavlo/EnergyCheckRun.h"
#include "tavlo/LevelsCheckRun.h"
#include "tavlo/MappingCheckRun.h"
#include "tavlo/MarginCheckRun.h"
#include "tavlo/ModelsCheckRun.h"
#include "tavlo/PathCheckRun.h"
#include "tavlo/PowerCheckRun.h"
#include "tavlo/RemcircCheckRun.h"
#include "tavlo/ReplayCheckRun.h"
#include "tavlo/StepCheckRun.h"

namespace {

// Margins of a run, written and reported; false when a corner was not solved
bool marginStep(const std::filesystem::path& root, const tavlo::RunConfig& config, tavlo::run::SpiceRunner& runner,
                std::string& report, int section) {
  auto outcome = tavlo::runMarginStage(root, config, runner);
  report += tavlo::marginReportSection(outcome, section);
  for (const auto& corner : outcome.unsolved)
    std::cerr << "not solved: " << corner.reason << "\n";
  return outcome.unsolved.empty();
}

int marginsCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(root / "build" / config.name / "work", root / "build" / "cache", workers);
  std::string report;
  bool solved = marginStep(root, config, runner, report, 1);
  std::cout << report;
  return solved ? 0 : 1;
}

int failuresCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(root / "build" / config.name / "work", root / "build" / "cache", workers);
  std::cout << tavlo::failureReportSection(tavlo::runFailureStage(root, config, runner), 1);
  return 0;
}

int failurePassCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(root / "build" / config.name / "work", root / "build" / "cache", workers);
  std::cout << tavlo::failurePassReportSection(tavlo::runFailurePass(root, config, runner), 1);
  return 0;
}

int cycleCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(root / "build" / config.name / "work", root / "build" / "cache", workers);
  std::cout << tavlo::cycleReportSection(tavlo::runCycleStage(root, config, runner), config, 1);
  return 0;
}

// Driver shapes, tables, pin capacitance and Liberty of the run's libraries, or of one library by label
int nldmCommand(const std::filesystem::path& configPath, const std::string& label, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  if (!label.empty())
    config.findLibrary(label);
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(root / "build" / config.name / "work", root / "build" / "cache", workers);
  std::vector<tavlo::LibraryOutcome> outcomes;
  for (const auto& library : config.libraries)
    if (!library.cells.empty() && (label.empty() || library.label == label))
      outcomes.push_back(tavlo::LibraryRun(root, config.name, library, runner).execute());
  std::cout << tavlo::writeRunReport(config.name, outcomes);
  for (const auto& outcome : outcomes)
    for (const auto& corner : outcome.corners)
      for (const auto& [cell, reason] : corner.cellsLeftOut)
        std::cerr << "left out of " << corner.corner << ": " << cell << ": " << reason << "\n";
  return 0;
}

int runCommand(const std::filesystem::path& configPath, int workers) {
  std::filesystem::path root = std::filesystem::current_path();
  auto config = tavlo::RunConfig::read(configPath);
  std::filesystem::path runFolder = root / "build" / config.name;

  // The run's model library, before any deck
  tavlo::writeRunModels(root, config);
  tavlo::run::SpiceRunner runner(runFolder / "work", root / "build" / "cache", workers);

  std::vector<tavlo::LibraryOutcome> outcomes;
  for (const auto& library : config.libraries)
    if (!library.cells.empty())
      outcomes.push_back(tavlo::LibraryRun(root, config.name, library, runner).execute());

  std::string report = tavlo::writeRunReport(config.name, outcomes);

  // Margins, the chain pass and the failure pass at its cycle times, then the nominal failure benches. A corner without margins fails the run, and the
  // benches still run wherever their own corners were solved.
  int section = int(outcomes.size());
  bool solved = true;
  if (config.margins)
    solved = marginStep(root, config, runner, report, ++section);
  if (config.monteCarlo) {
    report += tavlo::cycleReportSection(tavlo::runCycleStage(root, config, runner), config, ++section);
    report += tavlo::failurePassReportSection(tavlo::runFailurePass(root, config, runner), ++section);
  }
  if (config.failures)
    report += tavlo::failureReportSection(tavlo::runFailureStage(root, config, runner), ++section);
  tavlo::writeTextFile(runFolder / "report.md", report);
  std::cout << report;

  // Left-out cells are reported, and sign-off finds them missing
  for (const auto& outcome : outcomes)
    for (const auto& corner : outcome.corners)
      for (const auto& [cell, reason] : corner.cellsLeftOut)
        std::cerr << "left out of " << corner.corner << ": " << cell << ": " << reason << "\n";
  return solved ? 0 : 1;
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
  check->add_option("name", checkName,
                    "mapping, paths, margins, levels, cycle, chain, capacitance, energy, models, power, step, "
                    "remcirc or replay")
      ->required()
      ->check(CLI::IsMember({"mapping", "paths", "margins", "levels", "cycle", "chain", "capacitance", "energy",
                             "models", "power", "step", "remcirc", "replay"}));
  check->add_option("config", checkConfigPath, "Run configuration, runs/NAME.toml")->required();
  check->add_option("--workers", workers, "ngspice workers of the checks that simulate (default: the number of cores)");

  std::string replayConfigPath;
  auto* replay = app.add_subcommand("replay", "Deck-per-sample replay of a run's failure pass, and the replay check");
  replay->add_option("config", replayConfigPath, "Run configuration, runs/NAME.toml")->required();
  replay->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string failurePassConfigPath;
  auto* failurePass = app.add_subcommand("failure-pass", "Monte Carlo failure pass of a run at its cycle times");
  failurePass->add_option("config", failurePassConfigPath, "Run configuration, runs/NAME.toml")->required();
  failurePass->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string modelsConfigPath;
  auto* modelsStage = app.add_subcommand("models", "The run's model library, build/RUN/models/");
  modelsStage->add_option("config", modelsConfigPath, "Run configuration, runs/NAME.toml")->required();

  std::string nldmConfigPath;
  std::string nldmLibrary;
  auto* nldmStage = app.add_subcommand("nldm", "Driver shapes, NLDM tables, pin capacitance and Liberty of a run");
  nldmStage->add_option("config", nldmConfigPath, "Run configuration, runs/NAME.toml")->required();
  nldmStage->add_option("--library", nldmLibrary, "Only the [[library]] of this label");
  nldmStage->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string marginsConfigPath;
  auto* marginsStage = app.add_subcommand("margins", "Ideal-inverter levels of a run, tables/margins.csv");
  marginsStage->add_option("config", marginsConfigPath, "Run configuration, runs/NAME.toml")->required();
  marginsStage->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string failuresConfigPath;
  auto* failuresStage = app.add_subcommand("failures", "Nominal chain and failure benches of a run");
  failuresStage->add_option("config", failuresConfigPath, "Run configuration, runs/NAME.toml")->required();
  failuresStage->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  std::string cycleConfigPath;
  auto* cycleStage = app.add_subcommand("cycle", "Monte Carlo chain pass of a run, tables/cycle_LIBRARY.csv");
  cycleStage->add_option("config", cycleConfigPath, "Run configuration, runs/NAME.toml")->required();
  cycleStage->add_option("--workers", workers, "ngspice workers (default: the number of cores)");

  CLI11_PARSE(app, argc, argv);
  try {
    if (run->parsed())
      return runCommand(configPath, workers);
    if (modelsStage->parsed()) {
      auto config = tavlo::RunConfig::read(modelsConfigPath);
      auto models = tavlo::writeRunModels(std::filesystem::current_path(), config);
      std::cout << "wrote " << models.library().string() << "\n";
      return 0;
    }
    if (nldmStage->parsed())
      return nldmCommand(nldmConfigPath, nldmLibrary, workers);
    if (marginsStage->parsed())
      return marginsCommand(marginsConfigPath, workers);
    if (failuresStage->parsed())
      return failuresCommand(failuresConfigPath, workers);
    if (cycleStage->parsed())
      return cycleCommand(cycleConfigPath, workers);
    if (failurePass->parsed())
      return failurePassCommand(failurePassConfigPath, workers);
    if (replay->parsed())
      return tavlo::runReplayCheck(std::filesystem::current_path(), tavlo::RunConfig::read(replayConfigPath),
                                   workers);
    if (check->parsed()) {
      auto config = tavlo::RunConfig::read(checkConfigPath);
      auto root = std::filesystem::current_path();
      if (checkName == "mapping")
        return tavlo::runMappingCheck(root, config);
      if (checkName == "paths")
        return tavlo::runPathCheck(root, config);
      if (checkName == "margins")
        return tavlo::runMarginCheck(root, config);
      if (checkName == "cycle")
        return tavlo::runCycleCheck(root, config);
      if (checkName == "step")
        return tavlo::runStepCheck(root, config);
      if (checkName == "remcirc")
        return tavlo::runRemcircCheck(root, config);
      if (checkName == "chain")
        return tavlo::runChainCheck(root, config);
      if (checkName == "capacitance")
        return tavlo::runCapacitanceCheck(root, config);
      if (checkName == "energy")
        return tavlo::runEnergyCheck(root, config);
      if (checkName == "models")
        return tavlo::runModelsCheck(root, config);
      if (checkName == "power")
        return tavlo::runPowerCheck(root, config, workers);
      if (checkName == "replay")
        return tavlo::runReplayCheck(root, config, workers);
      return tavlo::runLevelsCheck(root, config);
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
