// ----------------------------------------------------------------------------
// LibertyWriterTest.cpp
// Liberty writer output, tool reads and model checks
// ----------------------------------------------------------------------------
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <limits>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "MadeUpDriverShapes.h"
#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "liberty/LibertyWriter.h"
#include "measure/DriverWaveformGroups.h"

namespace tavlo::liberty {
namespace {

namespace fs = std::filesystem;

// Model for the tests

// Every table value is distinct: each call continues the running value
Table makeTable(const std::vector<double>& slews, const std::vector<double>& loads, double& next) {
  Table table;
  table.index1 = slews;
  table.index2 = loads;
  for (size_t i = 0; i < slews.size() * loads.size(); ++i) {
    table.values.push_back(next);
    next += 1.3e-12;
  }
  return table;
}

TimingGroup makeTiming(const std::string& relatedPin, const std::vector<double>& slews,
                       const std::vector<double>& loads, double& next) {
  TimingGroup timing;
  timing.relatedPin = relatedPin;
  timing.timingSense = "negative_unate";
  timing.cellRise = makeTable(slews, loads, next);
  timing.cellFall = makeTable(slews, loads, next);
  timing.riseTransition = makeTable(slews, loads, next);
  timing.fallTransition = makeTable(slews, loads, next);
  return timing;
}

std::vector<PowerPin> makePowerPins() {
  return {{"VGND", "primary_ground", "VGND", "VNB", ""},
          {"VNB", "pwell", "VNB", "", "device_layer"},
          {"VPB", "nwell", "VPB", "", "device_layer"},
          {"VPWR", "primary_power", "VPWR", "VPB", ""}};
}

Pin makeInput(const std::string& name, double rise, double fall) {
  Pin pin;
  pin.name = name;
  pin.direction = "input";
  pin.riseCapacitance = rise;
  pin.fallCapacitance = fall;
  return pin;
}

// Inverter with one 3x2 arc, two-input cell with two 2x2 arcs
Library makeLibrary() {
  Library library;
  library.name = "tavlo_test__tt_025C_0v40";
  library.corner = "tt_025C_0v40";
  library.voltage = 0.4;
  library.voltageMap = {{"VPWR", 0.4}, {"VGND", 0.0}, {"VPB", 0.4}, {"VNB", 0.0}};
  library.comments = {"Test library from a model built in the test", "Second comment line"};
  double next = 2.0e-11;

  Cell inverter;
  inverter.name = "tavlo_test__inv";
  inverter.area = 3.75;
  inverter.footprint = "tavlo_test__inv";
  inverter.powerPins = makePowerPins();
  Pin inverterOutput;
  inverterOutput.name = "Y";
  inverterOutput.direction = "output";
  inverterOutput.function = "(!A)";
  inverterOutput.maxCapacitance = 1.5e-15;
  inverterOutput.timings.push_back(makeTiming("A", {1.0e-11, 5.0e-11, 2.5e-10}, {5.0e-16, 1.5e-15}, next));
  // Largest transition in rise_transition here, in fall_transition of the other cell
  inverterOutput.timings[0].riseTransition.values[1] = 4.56e-10;
  // Output listed first: the writer puts inputs first
  inverter.pins = {inverterOutput, makeInput("A", 1.5e-15, 1.3e-15)};

  Cell nand;
  nand.name = "tavlo_test__nand2";
  nand.area = 5.0;
  nand.powerPins = makePowerPins();
  Pin nandOutput;
  nandOutput.name = "Y";
  nandOutput.direction = "output";
  nandOutput.function = "(!A) | (!B)";
  nandOutput.maxCapacitance = 2.2e-15;
  nandOutput.timings.push_back(makeTiming("A", {2.0e-11, 1.2e-10}, {4.0e-16, 2.2e-15}, next));
  nandOutput.timings.push_back(makeTiming("B", {3.0e-11, 1.8e-10}, {4.0e-16, 2.2e-15}, next));
  nandOutput.timings[1].when = "A";
  nandOutput.timings[0].fallTransition.values[2] = 3.21e-10;
  nand.pins = {makeInput("A", 1.7e-15, 1.9e-15), makeInput("B", 1.6e-15, 1.8e-15), nandOutput};

  library.cells = {inverter, nand};
  return library;
}

// The test library with a kit library's FO4 groups, which every cell names
const std::vector<double> waveformSlews = {1.0e-11, 5.0e-11, 2.5e-10};

Library makeShapedLibrary(const std::string& kitLibrary, double slewDerate) {
  Library library = makeLibrary();
  library.slewDerate = slewDerate;
  const std::string rise = measure::DriverWaveformGroups::shapedName(kitLibrary, true);
  const std::string fall = measure::DriverWaveformGroups::shapedName(kitLibrary, false);
  library.driverWaveforms = {
      measure::DriverWaveformGroups::shaped(rise, test::madeUpRisingShape(), waveformSlews, slewDerate),
      measure::DriverWaveformGroups::shaped(fall, test::madeUpFallingShape(), waveformSlews, slewDerate)};
  for (Cell& cell : library.cells) {
    cell.driverWaveformRise = rise;
    cell.driverWaveformFall = fall;
  }
  return library;
}

// The test library with the kit's ramp for 20% and 80% slew thresholds, which every cell names for both edges
Library makeRampLibrary() {
  Library library = makeLibrary();
  deck::Thresholds thresholds;
  thresholds.slewLowerRise = thresholds.slewLowerFall = 0.2;
  thresholds.slewUpperRise = thresholds.slewUpperFall = 0.8;
  thresholds.slewDerate = library.slewDerate;
  library.driverWaveforms = {measure::DriverWaveformGroups::ramp("ramp", waveformSlews, thresholds)};
  for (Cell& cell : library.cells)
    cell.driverWaveformRise = cell.driverWaveformFall = "ramp";
  return library;
}

// Text helpers

// The group that opens at the first match of opening after from, braces included
std::string groupText(const std::string& text, const std::string& opening, size_t from = 0) {
  const size_t start = text.find(opening, from);
  if (start == std::string::npos)
    throw Error("no group " + opening);
  const size_t open = text.find('{', start);
  int depth = 0;
  for (size_t i = open; i < text.size(); ++i) {
    if (text[i] == '{')
      ++depth;
    if (text[i] == '}' && --depth == 0)
      return text.substr(start, i + 1 - start);
  }
  throw Error("group " + opening + " is not closed");
}

std::string cellText(const std::string& text, const std::string& cell) {
  return groupText(text, "cell (\"" + cell + "\")");
}

std::string pinText(const std::string& cellBlock, const std::string& pin) {
  return groupText(cellBlock, "pin (\"" + pin + "\")");
}

std::string timingText(const std::string& pinBlock, const std::string& relatedPin) {
  for (size_t from = pinBlock.find("timing ()"); from != std::string::npos;
       from = pinBlock.find("timing ()", from + 1)) {
    const std::string block = groupText(pinBlock, "timing ()", from);
    if (block.find("related_pin : \"" + relatedPin + "\";") != std::string::npos)
      return block;
  }
  throw Error("no timing group from " + relatedPin);
}

std::vector<double> parseList(const std::string& list) {
  std::vector<double> numbers;
  std::stringstream stream(list);
  std::string item;
  while (std::getline(stream, item, ','))
    numbers.push_back(std::stod(item));
  return numbers;
}

// Quoted lists of a complex attribute such as index_1("...") or values("...", \ "...")
std::vector<std::vector<double>> complexAttribute(const std::string& block, const std::string& name) {
  const size_t start = block.find(name + "(");
  if (start == std::string::npos)
    throw Error("no attribute " + name);
  const size_t end = block.find(");", start);
  std::vector<std::vector<double>> lists;
  for (size_t open = block.find('"', start); open < end; open = block.find('"', open + 1)) {
    const size_t close = block.find('"', open + 1);
    lists.push_back(parseList(block.substr(open + 1, close - open - 1)));
    open = close;
  }
  return lists;
}

std::string simpleAttribute(const std::string& block, const std::string& name) {
  const std::regex pattern("\\n\\s*" + name + " : ([^;]*);");
  std::smatch match;
  if (!std::regex_search(block, match, pattern))
    throw Error("no attribute " + name);
  return match[1];
}

// First absolute path of this machine in text, empty if none. Paths are found by shape, so none is spelled
// here.
std::string findMachinePath(const std::string& text) {
  const std::regex absolutePath("(^|[^A-Za-z0-9_.*])(/[A-Za-z0-9_.-]+/[^\\s\"]*)");
  std::smatch match;
  if (std::regex_search(text, match, absolutePath))
    return match[2];
  std::vector<std::string> known = {TAVLO_SOURCE_DIR, fs::temp_directory_path().string()};
  for (const char* variable : {"PDK_ROOT", "HOME", "TMPDIR"})
    if (const char* value = std::getenv(variable))
      known.push_back(value);
  for (const std::string& path : known)
    if (path.size() > 1 && text.find(path) != std::string::npos)
      return path;
  return "";
}

void expectNoMachinePath(const std::string& text) {
  EXPECT_EQ(findMachinePath(text), "") << "machine path in written text";
}

// Tool runs

struct CommandResult {
  int status = -1;
  std::string output;
};

CommandResult runCommand(const std::string& command) {
  CommandResult result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe)
    throw Error("cannot start: " + command);
  char buffer[4096];
  size_t count;
  while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
    result.output.append(buffer, count);
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

std::vector<std::string> linesStartingWith(const std::string& output,
                                           const std::vector<std::string>& prefixes) {
  std::vector<std::string> found;
  std::stringstream stream(output);
  std::string line;
  while (std::getline(stream, line))
    for (const std::string& prefix : prefixes)
      if (line.rfind(prefix, 0) == 0)
        found.push_back(line);
  return found;
}

class LibertyWriterTest : public ::testing::Test {
protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("tavlo-liberty-" + std::to_string(getpid()) + "-" +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::remove_all(folder_);
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
};

// Tools

TEST_F(LibertyWriterTest, OpenStaReadsWithoutWarning) {
  const fs::path library = folder_ / "sample.lib";
  LibertyWriter::writeFile(makeLibrary(), library);
  const fs::path script = folder_ / "read.tcl";
  writeTextFile(script,
                "read_liberty " + library.string() + "\nputs \"lib cells: [llength [get_lib_cells */*]]\"\n");

  const CommandResult result = runCommand("sta -no_init -no_splash -exit '" + script.string() + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "Error"}).empty()) << result.output;
  EXPECT_EQ(linesStartingWith(result.output, {"lib cells: 2"}).size(), 1u) << result.output;
}

TEST_F(LibertyWriterTest, YosysReadsWithoutWarning) {
  const fs::path library = folder_ / "sample.lib";
  LibertyWriter::writeFile(makeLibrary(), library);

  const CommandResult result = runCommand("yosys -q -p 'read_liberty -lib " + library.string() + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "WARNING", "Error", "ERROR"}).empty())
      << result.output;
  EXPECT_EQ(result.output.find("arning"), std::string::npos) << result.output;

  const CommandResult listed = runCommand("yosys -p 'read_liberty -lib " + library.string() + "'");
  EXPECT_EQ(listed.status, 0) << listed.output;
  EXPECT_NE(listed.output.find("Imported 2 cell types from liberty file."), std::string::npos)
      << listed.output;
}

// Libraries with driver waveforms, each in its own file
std::vector<std::pair<std::string, Library>> waveformLibraries() {
  return {{"hd_fo4", makeShapedLibrary("sky130_fd_sc_hd", 1.0)},
          {"hdll_fo4", makeShapedLibrary("sky130_fd_sc_hdll", 0.75)},
          {"ramp", makeRampLibrary()}};
}

TEST_F(LibertyWriterTest, OpenStaReadsDriverWaveformsWithoutWarning) {
  for (const auto& [name, model] : waveformLibraries()) {
    SCOPED_TRACE(name);
    const fs::path library = folder_ / (name + ".lib");
    LibertyWriter::writeFile(model, library);
    const fs::path script = folder_ / (name + ".tcl");
    writeTextFile(script, "read_liberty " + library.string() +
                              "\nputs \"lib cells: [llength [get_lib_cells */*]]\"\n");

    const CommandResult result = runCommand("sta -no_init -no_splash -exit '" + script.string() + "'");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "Error"}).empty()) << result.output;
    EXPECT_EQ(linesStartingWith(result.output, {"lib cells: 2"}).size(), 1u) << result.output;
  }
}

TEST_F(LibertyWriterTest, YosysReadsDriverWaveformsWithoutWarning) {
  for (const auto& [name, model] : waveformLibraries()) {
    SCOPED_TRACE(name);
    const fs::path library = folder_ / (name + ".lib");
    LibertyWriter::writeFile(model, library);

    const CommandResult result = runCommand("yosys -q -p 'read_liberty -lib " + library.string() + "'");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "WARNING", "Error", "ERROR"}).empty())
        << result.output;
    EXPECT_EQ(result.output.find("arning"), std::string::npos) << result.output;

    const CommandResult listed = runCommand("yosys -p 'read_liberty -lib " + library.string() + "'");
    EXPECT_EQ(listed.status, 0) << listed.output;
    EXPECT_NE(listed.output.find("Imported 2 cell types from liberty file."), std::string::npos)
        << listed.output;
  }
}

// Layout and units

TEST_F(LibertyWriterTest, HeaderFollowsKitLayout) {
  const std::string text = LibertyWriter::write(makeLibrary());

  EXPECT_EQ(text.rfind("library (\"tavlo_test__tt_025C_0v40\") {\n"
                       "    /* Test library from a model built in the test */\n"
                       "    /* Second comment line */\n"
                       "    technology(\"cmos\");\n"
                       "    delay_model : \"table_lookup\";\n",
                       0),
            0u)
      << text.substr(0, 400);
  EXPECT_NE(text.find("    capacitive_load_unit(1, \"pf\");\n"), std::string::npos);
  EXPECT_NE(text.find("    default_operating_conditions : \"tt_025C_0v40\";\n"
                      "    operating_conditions (\"tt_025C_0v40\") {\n"
                      "        voltage : 0.4;\n"
                      "        process : 1;\n"
                      "        temperature : 25;\n"
                      "        tree_type : \"balanced_tree\";\n"
                      "    }\n"),
            std::string::npos);
  EXPECT_EQ(simpleAttribute(text, "time_unit"), "\"1ns\"");
  EXPECT_EQ(simpleAttribute(text, "nom_voltage"), "0.4");
  EXPECT_EQ(simpleAttribute(text, "slew_upper_threshold_pct_rise"), "80");
  EXPECT_NE(text.find("    voltage_map(\"VPWR\", 0.4);\n    voltage_map(\"VGND\", 0);\n"), std::string::npos);

  // Two templates, one per table size
  EXPECT_EQ(groupText(text, "lu_table_template (\"del_1_2_2\")"),
            "lu_table_template (\"del_1_2_2\") {\n"
            "        variable_1 : \"input_net_transition\";\n"
            "        variable_2 : \"total_output_net_capacitance\";\n"
            "        index_1(\"1, 2\");\n"
            "        index_2(\"1, 2\");\n"
            "    }");
  EXPECT_EQ(groupText(text, "lu_table_template (\"del_1_3_2\")"),
            "lu_table_template (\"del_1_3_2\") {\n"
            "        variable_1 : \"input_net_transition\";\n"
            "        variable_2 : \"total_output_net_capacitance\";\n"
            "        index_1(\"1, 2, 3\");\n"
            "        index_2(\"1, 2\");\n"
            "    }");
  size_t templates = 0;
  for (size_t at = text.find("lu_table_template"); at != std::string::npos;
       at = text.find("lu_table_template", at + 1))
    ++templates;
  EXPECT_EQ(templates, 2u);
  expectNoMachinePath(text);
}

TEST_F(LibertyWriterTest, MachinePathHelperFindsAPath) {
  Library library = makeLibrary();
  library.comments.push_back("written in " + (folder_ / "lib").string());
  EXPECT_EQ(findMachinePath(LibertyWriter::write(library)), (folder_ / "lib").string());

  library = makeLibrary();
  library.cells[0].footprint = fs::temp_directory_path().string();
  EXPECT_NE(findMachinePath(LibertyWriter::write(library)), "");

  EXPECT_EQ(findMachinePath("values(\"0.5, 1\"); /* a/b */"), "");
}

TEST_F(LibertyWriterTest, NumbersInLibraryUnits) {
  const std::string text = LibertyWriter::write(makeLibrary());
  const std::string inverter = cellText(text, "tavlo_test__inv");
  const std::string timing = timingText(pinText(inverter, "Y"), "A");

  EXPECT_NE(timing.find("index_1(\"0.01, 0.05, 0.25\");"), std::string::npos) << timing;
  EXPECT_NE(timing.find("index_2(\"0.0005, 0.0015\");"), std::string::npos) << timing;
  const std::string input = pinText(inverter, "A");
  EXPECT_EQ(simpleAttribute(input, "rise_capacitance"), "0.0015");
  EXPECT_EQ(simpleAttribute(input, "fall_capacitance"), "0.0013");
  EXPECT_EQ(simpleAttribute(input, "capacitance"), "0.0014");
  EXPECT_EQ(simpleAttribute(pinText(inverter, "Y"), "max_capacitance"), "0.0015");

  // Values in ns: the first inverter value is 2.0e-11 s
  const auto values = complexAttribute(groupText(timing, "cell_rise ("), "values");
  ASSERT_EQ(values.size(), 3u);
  EXPECT_DOUBLE_EQ(values[0][0], 0.02);
  EXPECT_NE(timing.find("values(\"0.02, 0.0213\", \\\n"), std::string::npos) << timing;
}

TEST_F(LibertyWriterTest, PicosecondAndFemtofaradUnits) {
  Library library = makeLibrary();
  library.units.time = "1ps";
  library.units.timeScale = 1e-12;
  library.units.capacitiveLoadName = "ff";
  library.units.capacitanceScale = 1e-15;
  const std::string text = LibertyWriter::write(library);
  const std::string timing = timingText(pinText(cellText(text, "tavlo_test__inv"), "Y"), "A");

  EXPECT_NE(timing.find("index_1(\"10, 50, 250\");"), std::string::npos) << timing;
  EXPECT_NE(timing.find("index_2(\"0.5, 1.5\");"), std::string::npos) << timing;
  EXPECT_NE(text.find("capacitive_load_unit(1, \"ff\");"), std::string::npos);
}

TEST_F(LibertyWriterTest, SlewOnIndexOneLoadOnIndexTwo) {
  const Library library = makeLibrary();
  const std::string text = LibertyWriter::write(library);
  const TimingGroup& model = library.cells[0].pins[0].timings[0];
  const std::string timing = timingText(pinText(cellText(text, "tavlo_test__inv"), "Y"), "A");

  const std::vector<std::pair<std::string, const Table*>> tables = {
      {"cell_rise", &model.cellRise},
      {"cell_fall", &model.cellFall},
      {"rise_transition", &model.riseTransition},
      {"fall_transition", &model.fallTransition}};
  for (const auto& [name, table] : tables) {
    SCOPED_TRACE(name);
    const std::string block = groupText(timing, name + " (");
    EXPECT_EQ(block.rfind(name + " (\"del_1_3_2\") {", 0), 0u) << block;
    const auto index1 = complexAttribute(block, "index_1");
    const auto index2 = complexAttribute(block, "index_2");
    const auto values = complexAttribute(block, "values");
    ASSERT_EQ(index1.size(), 1u);
    ASSERT_EQ(index2.size(), 1u);
    ASSERT_EQ(index1[0].size(), 3u);
    ASSERT_EQ(index2[0].size(), 2u);
    for (size_t i = 0; i < 3; ++i)
      EXPECT_NEAR(index1[0][i], table->index1[i] / 1e-9, 1e-12);
    for (size_t j = 0; j < 2; ++j)
      EXPECT_NEAR(index2[0][j], table->index2[j] / 1e-12, 1e-12);

    // One row per slew point, one entry per load point
    ASSERT_EQ(values.size(), 3u);
    for (size_t i = 0; i < 3; ++i) {
      ASSERT_EQ(values[i].size(), 2u);
      for (size_t j = 0; j < 2; ++j)
        EXPECT_NEAR(values[i][j], table->values[i * 2 + j] / 1e-9, 1e-9 * std::fabs(values[i][j]));
    }
  }
}

TEST_F(LibertyWriterTest, CellLayout) {
  const std::string text = LibertyWriter::write(makeLibrary());
  const std::string inverter = cellText(text, "tavlo_test__inv");
  const std::string nand = cellText(text, "tavlo_test__nand2");

  EXPECT_EQ(simpleAttribute(inverter, "area"), "3.75");
  EXPECT_EQ(simpleAttribute(inverter, "cell_footprint"), "\"tavlo_test__inv\"");
  EXPECT_EQ(nand.find("cell_footprint"), std::string::npos);
  EXPECT_EQ(groupText(inverter, "pg_pin (\"VGND\")"),
            "pg_pin (\"VGND\") {\n"
            "            pg_type : \"primary_ground\";\n"
            "            voltage_name : \"VGND\";\n"
            "            related_bias_pin : \"VNB\";\n"
            "        }");
  EXPECT_EQ(groupText(inverter, "pg_pin (\"VPB\")"),
            "pg_pin (\"VPB\") {\n"
            "            pg_type : \"nwell\";\n"
            "            voltage_name : \"VPB\";\n"
            "            physical_connection : \"device_layer\";\n"
            "        }");

  // Inputs first, each kind in model order
  EXPECT_LT(inverter.find("pin (\"A\")"), inverter.find("pin (\"Y\")"));
  EXPECT_LT(nand.find("pin (\"A\")"), nand.find("pin (\"B\")"));
  EXPECT_LT(nand.find("pin (\"B\")"), nand.find("pin (\"Y\")"));

  EXPECT_EQ(pinText(inverter, "A"),
            "pin (\"A\") {\n"
            "            direction : \"input\";\n"
            "            capacitance : 0.0014;\n"
            "            rise_capacitance : 0.0015;\n"
            "            fall_capacitance : 0.0013;\n"
            "            max_transition : 0.25;\n"
            "            related_power_pin : \"VPWR\";\n"
            "            related_ground_pin : \"VGND\";\n"
            "        }");
  const std::string output = pinText(inverter, "Y");
  EXPECT_EQ(output.rfind("pin (\"Y\") {\n"
                         "            direction : \"output\";\n"
                         "            function : \"(!A)\";\n"
                         "            max_capacitance : 0.0015;\n"
                         "            max_transition : 0.456;\n"
                         "            related_power_pin : \"VPWR\";\n"
                         "            related_ground_pin : \"VGND\";\n"
                         "            timing () {\n"
                         "                related_pin : \"A\";\n"
                         "                timing_sense : \"negative_unate\";\n"
                         "                timing_type : \"combinational\";\n"
                         "                cell_rise (\"del_1_3_2\") {\n",
                         0),
            0u)
      << output;
  const std::string timing = timingText(output, "A");
  EXPECT_LT(timing.find("cell_rise ("), timing.find("cell_fall ("));
  EXPECT_LT(timing.find("cell_fall ("), timing.find("rise_transition ("));
  EXPECT_LT(timing.find("rise_transition ("), timing.find("fall_transition ("));
  EXPECT_EQ(timing.find("when"), std::string::npos);

  // Second arc carries its when, first arc none
  const std::string nandOutput = pinText(nand, "Y");
  EXPECT_EQ(timingText(nandOutput, "A").find("when"), std::string::npos);
  EXPECT_NE(timingText(nandOutput, "B")
                .find("timing_type : \"combinational\";\n"
                      "                when : \"A\";\n"
                      "                cell_rise (\"del_1_2_2\") {"),
            std::string::npos);
}

TEST_F(LibertyWriterTest, OutputMaxTransitionIsLargestTransitionValue) {
  const std::string text = LibertyWriter::write(makeLibrary());
  // Largest in the inverter's rise_transition, in the first nand2 arc's fall_transition
  EXPECT_EQ(simpleAttribute(pinText(cellText(text, "tavlo_test__inv"), "Y"), "max_transition"), "0.456");
  EXPECT_EQ(simpleAttribute(pinText(cellText(text, "tavlo_test__nand2"), "Y"), "max_transition"), "0.321");

  Library library = makeLibrary();
  library.cells[0].pins[0].timings[0].fallTransition.values[4] = 5.67e-10;
  library.cells[1].pins[2].timings[1].riseTransition.values[0] = 4.32e-10;
  const std::string changed = LibertyWriter::write(library);
  EXPECT_EQ(simpleAttribute(pinText(cellText(changed, "tavlo_test__inv"), "Y"), "max_transition"), "0.567");
  EXPECT_EQ(simpleAttribute(pinText(cellText(changed, "tavlo_test__nand2"), "Y"), "max_transition"), "0.432");
}

TEST_F(LibertyWriterTest, InputMaxTransitionIsLargestRelatedSlew) {
  const std::string text = LibertyWriter::write(makeLibrary());
  const std::string nand = cellText(text, "tavlo_test__nand2");
  EXPECT_EQ(simpleAttribute(pinText(nand, "A"), "max_transition"), "0.12");
  EXPECT_EQ(simpleAttribute(pinText(nand, "B"), "max_transition"), "0.18");

  // A larger last slew in the first table of one arc, then in the last table of the other
  Library library = makeLibrary();
  library.cells[1].pins[2].timings[0].cellRise.index1.back() = 1.9e-10;
  library.cells[1].pins[2].timings[1].fallTransition.index1.back() = 1.4e-10;
  const std::string changed = cellText(LibertyWriter::write(library), "tavlo_test__nand2");
  EXPECT_EQ(simpleAttribute(pinText(changed, "A"), "max_transition"), "0.19");
  EXPECT_EQ(simpleAttribute(pinText(changed, "B"), "max_transition"), "0.18");

  library = makeLibrary();
  library.cells[1].pins[2].timings[1].fallTransition.index1.back() = 2.3e-10;
  const std::string last = cellText(LibertyWriter::write(library), "tavlo_test__nand2");
  EXPECT_EQ(simpleAttribute(pinText(last, "A"), "max_transition"), "0.12");
  EXPECT_EQ(simpleAttribute(pinText(last, "B"), "max_transition"), "0.23");
}

// Whether a folder holds a file left half-written
bool holdsPartialFile(const fs::path& folder) {
  for (const auto& entry : fs::recursive_directory_iterator(folder))
    if (entry.path().filename().string().find(".partial") != std::string::npos)
      return true;
  return false;
}

TEST_F(LibertyWriterTest, WriteFileMatchesTextAndLeavesNoPartial) {
  const Library library = makeLibrary();
  const fs::path path = folder_ / "lib" / "tt_025C_0v40.lib";
  LibertyWriter::writeFile(library, path);
  EXPECT_EQ(readTextFile(path), LibertyWriter::write(library));
  EXPECT_FALSE(holdsPartialFile(folder_ / "lib"));
}

TEST_F(LibertyWriterTest, FailedCheckWritesNothing) {
  Library library = makeLibrary();
  library.cells[0].pins[0].timings[0].cellFall.values.pop_back();
  const fs::path path = folder_ / "failed.lib";
  EXPECT_THROW(LibertyWriter::writeFile(library, path), Error);
  EXPECT_FALSE(fs::exists(path));
  EXPECT_FALSE(holdsPartialFile(folder_));

  // An earlier file stays as it was
  writeTextFile(path, "earlier");
  EXPECT_THROW(LibertyWriter::writeFile(library, path), Error);
  EXPECT_EQ(readTextFile(path), "earlier");
}

// Checks

struct BadModel {
  std::string name;
  std::function<void(Library&)> change;
  std::string message;
};

constexpr double notANumber = std::numeric_limits<double>::quiet_NaN();
constexpr double infinity = std::numeric_limits<double>::infinity();

Table& inverterRise(Library& library) {
  return library.cells[0].pins[0].timings[0].cellRise;
}
TimingGroup& nandArc(Library& library) {
  return library.cells[1].pins[2].timings[1];
}

TEST_F(LibertyWriterTest, ChecksThrow) {
  const std::vector<BadModel> cases = {
      {"empty library name", [](Library& l) { l.name.clear(); }, "library name is empty"},
      {"empty corner", [](Library& l) { l.corner.clear(); }, "has no corner"},
      {"no cells", [](Library& l) { l.cells.clear(); }, "has no cells"},
      {"cell without pins", [](Library& l) { l.cells[1].pins.clear(); }, "has no pins"},
      {"table one value short", [](Library& l) { inverterRise(l).values.pop_back(); },
       "holds 5 values, not 3 x 2"},
      {"table one value over", [](Library& l) { inverterRise(l).values.push_back(9e-11); },
       "holds 7 values, not 3 x 2"},
      {"repeated slew", [](Library& l) { inverterRise(l).index1[2] = inverterRise(l).index1[1]; },
       "index_1 is not strictly increasing at point 2"},
      {"repeated load", [](Library& l) { nandArc(l).cellFall.index2[1] = nandArc(l).cellFall.index2[0]; },
       "index_2 is not strictly increasing at point 1"},
      {"decreasing slew", [](Library& l) { inverterRise(l).index1[0] = 6.0e-11; },
       "index_1 is not strictly increasing at point 1"},
      {"zero slew", [](Library& l) { inverterRise(l).index1[0] = 0; }, "slew that is not positive"},
      {"negative slew", [](Library& l) { inverterRise(l).index1[0] = -1e-15; }, "slew that is not positive"},
      {"negative load", [](Library& l) { nandArc(l).riseTransition.index2[0] = -1e-18; }, "negative load"},
      {"empty slew index", [](Library& l) { inverterRise(l).index1.clear(); }, "index_1 is empty"},
      {"NaN value", [](Library& l) { nandArc(l).fallTransition.values[3] = notANumber; },
       "value 3 is not finite"},
      {"infinite value", [](Library& l) { inverterRise(l).values[0] = -infinity; }, "value 0 is not finite"},
      {"NaN slew", [](Library& l) { inverterRise(l).index1[1] = notANumber; },
       "index_1 point 1 is not finite"},
      {"infinite load", [](Library& l) { inverterRise(l).index2[1] = infinity; },
       "index_2 point 1 is not finite"},
      {"NaN capacitance", [](Library& l) { l.cells[0].pins[1].riseCapacitance = notANumber; },
       "pin A rise_capacitance is not finite"},
      {"NaN max_capacitance", [](Library& l) { l.cells[0].pins[0].maxCapacitance = notANumber; },
       "pin Y max_capacitance is not finite"},
      {"NaN area", [](Library& l) { l.cells[1].area = notANumber; }, "area is not finite"},
      {"NaN voltage", [](Library& l) { l.voltage = notANumber; }, "voltage is not finite"},
      {"NaN temperature", [](Library& l) { l.temperature = notANumber; }, "temperature is not finite"},
      {"NaN process", [](Library& l) { l.process = notANumber; }, "process is not finite"},
      {"NaN threshold", [](Library& l) { l.thresholds.slewUpperFall = notANumber; },
       "threshold is not finite"},
      {"NaN derate", [](Library& l) { l.slewDerate = notANumber; }, "slew_derate_from_library is not finite"},
      {"NaN voltage_map", [](Library& l) { l.voltageMap[2].second = infinity; },
       "voltage_map VPB is not finite"},
      {"NaN time scale", [](Library& l) { l.units.timeScale = notANumber; }, "time scale is not finite"},
      {"missing cell_rise", [](Library& l) { nandArc(l).cellRise = Table(); }, "cell_rise is missing"},
      {"missing cell_fall", [](Library& l) { nandArc(l).cellFall = Table(); }, "cell_fall is missing"},
      {"missing rise_transition", [](Library& l) { nandArc(l).riseTransition = Table(); },
       "rise_transition is missing"},
      {"missing fall_transition", [](Library& l) { nandArc(l).fallTransition = Table(); },
       "fall_transition is missing"},
      {"unknown timing_sense", [](Library& l) { nandArc(l).timingSense = "negative_unat"; },
       "unknown timing_sense 'negative_unat'"},
      {"empty timing_sense", [](Library& l) { nandArc(l).timingSense.clear(); }, "unknown timing_sense ''"},
      {"empty timing_type", [](Library& l) { nandArc(l).timingType.clear(); }, "timing_type is empty"},
      {"unknown related pin", [](Library& l) { nandArc(l).relatedPin = "C"; }, "not an input pin"},
      {"output as related pin", [](Library& l) { nandArc(l).relatedPin = "Y"; }, "not an input pin"},
      {"unknown direction", [](Library& l) { l.cells[1].pins[0].direction = "inout"; },
       "unknown direction 'inout'"},
      {"input with timing", [](Library& l) { l.cells[0].pins[1].timings.push_back(nandArc(l)); },
       "an input pin holds timing groups"},
      {"output without timing", [](Library& l) { l.cells[0].pins[0].timings.clear(); },
       "output pin without timing groups"},
      {"input without arc", [](Library& l) { l.cells[1].pins[2].timings.pop_back(); },
       "pin B: no timing group relates"},
      {"zero rise capacitance", [](Library& l) { l.cells[0].pins[1].riseCapacitance = 0; },
       "must be positive"},
      {"zero fall capacitance", [](Library& l) { l.cells[1].pins[1].fallCapacitance = 0; },
       "must be positive"},
      {"zero max_capacitance", [](Library& l) { l.cells[1].pins[2].maxCapacitance = 0; }, "must be positive"},
      {"zero area", [](Library& l) { l.cells[0].area = 0; }, "area must be positive"},
      {"zero transition", [](Library& l) { nandArc(l).riseTransition.values[2] = 0; },
       "rise_transition value 2 is not positive"},
      {"negative transition", [](Library& l) { nandArc(l).fallTransition.values[1] = -1e-12; },
       "fall_transition value 1 is not positive"},
      {"output without function", [](Library& l) { l.cells[1].pins[2].function.clear(); }, "has no function"},
      {"empty cell name", [](Library& l) { l.cells[1].name.clear(); }, "a cell has no name"},
      {"empty pin name", [](Library& l) { l.cells[1].pins[0].name.clear(); }, "has a pin without a name"},
      {"repeated pg_pin", [](Library& l) { l.cells[0].powerPins[3].name = "VGND"; }, "pg_pin name 'VGND'"},
      {"empty pg_type", [](Library& l) { l.cells[0].powerPins[2].pgType.clear(); },
       "pg_pin VPB has no pg_type"},
      {"empty voltage unit", [](Library& l) { l.units.voltage.clear(); }, "voltage_unit is empty"},
      {"time unit of 5", [](Library& l) { l.units.time = "5ns"; }, "is not 1, 10 or 100"},
      {"zero voltage", [](Library& l) { l.voltage = 0; }, "voltage must be positive"},
      {"repeated cell", [](Library& l) { l.cells[1].name = l.cells[0].name; }, "is repeated"},
      {"repeated pin", [](Library& l) { l.cells[1].pins[1].name = "A"; }, "pin name 'A' is repeated"},
      {"unknown related power pin", [](Library& l) { l.cells[0].pins[1].relatedPowerPin = "VDD"; },
       "related pg pin 'VDD'"},
      {"unknown related bias pin", [](Library& l) { l.cells[0].powerPins[0].relatedBiasPin = "VSUB"; },
       "related_bias_pin 'VSUB'"},
      {"unmapped voltage_name", [](Library& l) { l.voltageMap.pop_back(); }, "voltage_name 'VNB'"},
      {"repeated voltage_map", [](Library& l) { l.voltageMap[1].first = "VPWR"; }, "is empty or repeated"},
      {"comment closing early", [](Library& l) { l.comments.push_back("a */ b"); }, "comment holds */"},
      {"comment with line break", [](Library& l) { l.comments.push_back("a\nb"); }, "line break"},
      {"quote in a name", [](Library& l) { l.cells[0].pins[0].function = "\"A"; }, "holds a quote"},
      {"time scale off its unit", [](Library& l) { l.units.timeScale = 1e-12; }, "time scale"},
      {"unknown time unit", [](Library& l) { l.units.time = "1ks"; }, "unknown unit"},
      {"capacitance scale off its unit", [](Library& l) { l.units.capacitanceScale = 1e-15; },
       "capacitance scale"},
      {"unknown capacitance unit", [](Library& l) { l.units.capacitiveLoadName = "nf"; },
       "neither pf nor ff"},
  };

  for (const BadModel& bad : cases) {
    SCOPED_TRACE(bad.name);
    Library library = makeLibrary();
    bad.change(library);
    try {
      LibertyWriter::write(library);
      ADD_FAILURE() << "no throw";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(bad.message), std::string::npos) << error.what();
    }
  }
}

// The accepted side of each limit
TEST_F(LibertyWriterTest, ChecksAcceptLimits) {
  const std::vector<std::pair<std::string, std::function<void(Library&)>>> cases = {
      {"zero load", [](Library& l) { nandArc(l).riseTransition.index2[0] = 0; }},
      {"smallest positive slew", [](Library& l) { inverterRise(l).index1[0] = 1e-18; }},
      {"slews one step apart",
       [](Library& l) {
         auto& index = inverterRise(l).index1;
         index[2] = std::nextafter(index[1], 1.0);
       }},
      {"one-point slew axis",
       [](Library& l) {
         Table& table = inverterRise(l);
         table.index1.assign(1, 1.0e-11);
         table.values.resize(2);
       }},
      {"negative delay value", [](Library& l) { inverterRise(l).values[0] = -1e-12; }},
      {"non_unate", [](Library& l) { nandArc(l).timingSense = "non_unate"; }},
      {"positive_unate", [](Library& l) { nandArc(l).timingSense = "positive_unate"; }},
      {"no footprint", [](Library& l) { l.cells[0].footprint.clear(); }},
      {"no comments", [](Library& l) { l.comments.clear(); }},
      {"time unit of 100ps",
       [](Library& l) {
         l.units.time = "100ps";
         l.units.timeScale = 1e-10;
       }},
      {"smallest positive transition", [](Library& l) { nandArc(l).fallTransition.values[1] = 1e-18; }},
  };
  for (const auto& [name, change] : cases) {
    SCOPED_TRACE(name);
    Library library = makeLibrary();
    change(library);
    EXPECT_NO_THROW(LibertyWriter::write(library));
  }
}

// Driver waveforms

TEST_F(LibertyWriterTest, DriverWaveformLayout) {
  const std::string text = LibertyWriter::write(makeShapedLibrary("sky130_fd_sc_hd", 1.0));

  // Template after the table templates, groups after it and before the voltage map
  EXPECT_EQ(groupText(text, "lu_table_template (\"driver_waveform_template\")"),
            "lu_table_template (\"driver_waveform_template\") {\n"
            "        variable_1 : \"input_net_transition\";\n"
            "        variable_2 : \"normalized_voltage\";\n"
            "        index_1(\"1, 2\");\n"
            "        index_2(\"1, 2\");\n"
            "    }");
  const size_t waveformTemplate = text.find("lu_table_template (\"driver_waveform_template\")");
  EXPECT_LT(text.find("lu_table_template (\"del_1_3_2\")"), waveformTemplate);
  const size_t rise = text.find("normalized_driver_waveform (");
  const size_t fall = text.find("normalized_driver_waveform (", rise + 1);
  ASSERT_NE(fall, std::string::npos);
  EXPECT_EQ(text.find("normalized_driver_waveform (", fall + 1), std::string::npos);
  EXPECT_LT(waveformTemplate, rise);
  EXPECT_LT(fall, text.find("voltage_map("));

  // Indices, name, then one row per slew
  const std::string riseGroup = groupText(text, "normalized_driver_waveform (", rise);
  EXPECT_EQ(riseGroup.rfind("normalized_driver_waveform (\"driver_waveform_template\") {\n"
                            "        index_1(\"0.01, 0.05, 0.25\");\n"
                            "        index_2(\"0, 0.001, 0.002, 0.005, 0.01, ",
                            0),
            0u)
      << riseGroup;
  EXPECT_NE(riseGroup.find(" 0.998, 0.999, 1\");\n"
                           "        driver_waveform_name : \"hd_fo4_rise\";\n"
                           "        values(\"0, "),
            std::string::npos)
      << riseGroup;
  EXPECT_NE(riseGroup.find("\", \\\n            \"0, "), std::string::npos) << riseGroup;
  const auto rows = complexAttribute(riseGroup, "values");
  ASSERT_EQ(rows.size(), 3u);
  for (const auto& row : rows) {
    ASSERT_EQ(row.size(), 35u);
    EXPECT_EQ(row.front(), 0);
  }
  EXPECT_EQ(simpleAttribute(groupText(text, "normalized_driver_waveform (", fall), "driver_waveform_name"),
            "\"hd_fo4_fall\"");

  // Cells name both, falling first, after the footprint and before the pg pins
  EXPECT_NE(cellText(text, "tavlo_test__inv")
                .find("        cell_footprint : \"tavlo_test__inv\";\n"
                      "        driver_waveform_fall : \"hd_fo4_fall\";\n"
                      "        driver_waveform_rise : \"hd_fo4_rise\";\n"
                      "        pg_pin (\"VGND\") {\n"),
            std::string::npos);
  EXPECT_NE(cellText(text, "tavlo_test__nand2")
                .find("        area : 5;\n"
                      "        driver_waveform_fall : \"hd_fo4_fall\";\n"
                      "        driver_waveform_rise : \"hd_fo4_rise\";\n"
                      "        pg_pin (\"VGND\") {\n"),
            std::string::npos);
  expectNoMachinePath(text);
}

TEST_F(LibertyWriterTest, NoDriverWaveformsNoWaveformText) {
  const std::string text = LibertyWriter::write(makeLibrary());
  EXPECT_EQ(text.find("driver_waveform"), std::string::npos);
  EXPECT_EQ(text.find("normalized_voltage"), std::string::npos);
}

// Written values against the model, to ten significant digits
void expectSameValues(const std::vector<double>& read, const std::vector<double>& written) {
  ASSERT_EQ(read.size(), written.size());
  for (size_t i = 0; i < read.size(); ++i)
    EXPECT_NEAR(read[i], written[i], 1e-9 * std::fabs(written[i])) << "point " << i;
}

// Reads the written text through the kit's reader: groups, cell names and each row's 20% to 80% time
void expectWaveformsReadBack(const Library& library, bool shaped) {
  const std::string text = LibertyWriter::write(library);
  const auto group = kit::LibertyReader::readText(text, "written.lib");
  const auto header = kit::LibertyHeader::read(*group);
  EXPECT_DOUBLE_EQ(header.slewDerate(), library.slewDerate);

  ASSERT_EQ(header.driverWaveforms().size(), library.driverWaveforms.size());
  for (const DriverWaveformGroup& written : library.driverWaveforms) {
    SCOPED_TRACE(written.name);
    const kit::DriverWaveformTable& read = header.findDriverWaveform(written.name);
    EXPECT_EQ(read.templateName, "driver_waveform_template");
    expectSameValues(read.slews, written.slews);
    EXPECT_EQ(read.levels, written.levels);
    expectSameValues(read.times, written.times);

    const size_t columns = read.levels.size();
    for (size_t row = 0; row < read.slews.size(); ++row) {
      const std::vector<double> times(read.times.begin() + row * columns,
                                      read.times.begin() + (row + 1) * columns);
      EXPECT_EQ(times.front(), 0);
      const double width = read.slews[row] * header.slewDerate();
      const double span =
          test::timeAtLevel(read.levels, times, 0.8) - test::timeAtLevel(read.levels, times, 0.2);
      if (shaped)
        EXPECT_NEAR(span, width, 1e-3 * width) << "row " << row;
      else
        EXPECT_NEAR(times.back(), width / 0.6, 1e-9 * width / 0.6) << "row " << row;
    }
  }

  for (const Cell& cell : library.cells) {
    const auto kitCell = kit::KitCell::readCell(*group, cell.name, header);
    EXPECT_EQ(kitCell.driverWaveformRise(), cell.driverWaveformRise);
    EXPECT_EQ(kitCell.driverWaveformFall(), cell.driverWaveformFall);
  }
}

TEST_F(LibertyWriterTest, ShapedWaveformsReadBack) {
  {
    SCOPED_TRACE("hd");
    const Library library = makeShapedLibrary("sky130_fd_sc_hd", 1.0);
    EXPECT_EQ(library.driverWaveforms[0].name, "hd_fo4_rise");
    EXPECT_EQ(library.cells[1].driverWaveformFall, "hd_fo4_fall");
    expectWaveformsReadBack(library, true);
  }
  {
    SCOPED_TRACE("hdll");
    const Library library = makeShapedLibrary("sky130_fd_sc_hdll", 0.75);
    EXPECT_EQ(library.driverWaveforms[1].name, "hdll_fo4_fall");
    expectWaveformsReadBack(library, true);
  }

  // In picoseconds the same groups read back
  Library picoseconds = makeShapedLibrary("sky130_fd_sc_hdll", 0.75);
  picoseconds.units.time = "1ps";
  picoseconds.units.timeScale = 1e-12;
  const std::string text = LibertyWriter::write(picoseconds);
  EXPECT_NE(text.find("        index_1(\"10, 50, 250\");\n        index_2(\"0, 0.001"), std::string::npos);
  expectWaveformsReadBack(picoseconds, true);
}

TEST_F(LibertyWriterTest, RampWaveformReadsBack) {
  const Library library = makeRampLibrary();
  const std::string text = LibertyWriter::write(library);
  EXPECT_EQ(groupText(text, "normalized_driver_waveform ("),
            "normalized_driver_waveform (\"driver_waveform_template\") {\n"
            "        index_1(\"0.01, 0.05, 0.25\");\n"
            "        index_2(\"0, 0.5, 1\");\n"
            "        driver_waveform_name : \"ramp\";\n"
            "        values(\"0, 0.008333333333, 0.01666666667\", \\\n"
            "            \"0, 0.04166666667, 0.08333333333\", \\\n"
            "            \"0, 0.2083333333, 0.4166666667\");\n"
            "    }");
  EXPECT_NE(cellText(text, "tavlo_test__inv")
                .find("        driver_waveform_fall : \"ramp\";\n"
                      "        driver_waveform_rise : \"ramp\";\n"),
            std::string::npos);
  expectWaveformsReadBack(library, false);
}

TEST_F(LibertyWriterTest, NearThresholdCellWithoutRiseWritesNothing) {
  Library library = makeShapedLibrary("sky130_fd_sc_hd", 1.0);
  library.cells[1].driverWaveformRise.clear();
  const fs::path path = folder_ / "tt_025C_0v40.lib";
  try {
    LibertyWriter::writeFile(library, path);
    ADD_FAILURE() << "no throw";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cell tavlo_test__nand2 has no driver_waveform_rise"),
              std::string::npos)
        << error.what();
  }
  EXPECT_FALSE(fs::exists(path));
  EXPECT_FALSE(holdsPartialFile(folder_));
}

DriverWaveformGroup& riseGroup(Library& library) {
  return library.driverWaveforms[0];
}

// Row 0 of the rising group: 35 levels at the slew 10 ps, so its times lie between 0 and about 41 ps
double& riseTime(Library& library, size_t row, size_t column) {
  return library.driverWaveforms[0].times[row * 35 + column];
}

TEST_F(LibertyWriterTest, DriverWaveformChecksThrow) {
  const std::vector<BadModel> cases = {
      {"empty group name", [](Library& l) { riseGroup(l).name.clear(); }, "driver waveform name '' is empty"},
      {"repeated group name", [](Library& l) { l.driverWaveforms[1].name = "hd_fo4_rise"; },
       "driver waveform name 'hd_fo4_rise' is empty or repeated"},
      {"quote in group name",
       [](Library& l) {
         riseGroup(l).name = "hd\"rise";
         for (Cell& cell : l.cells)
           cell.driverWaveformRise = "hd\"rise";
       },
       "holds a quote"},
      {"no slews",
       [](Library& l) {
         riseGroup(l).slews.clear();
         riseGroup(l).times.clear();
       },
       "hd_fo4_rise index_1 is empty"},
      {"zero slew", [](Library& l) { riseGroup(l).slews[0] = 0; },
       "index_1 holds a slew that is not positive"},
      {"negative slew", [](Library& l) { riseGroup(l).slews[0] = -1e-15; }, "slew that is not positive"},
      {"repeated slew", [](Library& l) { riseGroup(l).slews[2] = riseGroup(l).slews[1]; },
       "index_1 is not strictly increasing at point 2"},
      {"decreasing slew", [](Library& l) { riseGroup(l).slews[0] = 6.0e-11; },
       "index_1 is not strictly increasing at point 1"},
      {"NaN slew", [](Library& l) { riseGroup(l).slews[1] = notANumber; }, "index_1 point 1 is not finite"},
      {"slews equal as written",
       [](Library& l) { riseGroup(l).slews[1] = riseGroup(l).slews[0] * (1 + 1e-12); },
       "index_1 points 0 and 1 are equal as written"},
      {"first level above 0", [](Library& l) { riseGroup(l).levels[0] = 0.0005; },
       "index_2 runs from 0.0005 to 1, not from 0 to 1"},
      {"first level below 0", [](Library& l) { riseGroup(l).levels[0] = -1e-9; }, "not from 0 to 1"},
      {"last level below 1", [](Library& l) { riseGroup(l).levels.back() = 0.9995; },
       "runs from 0 to 0.9995, not from 0 to 1"},
      {"last level above 1", [](Library& l) { riseGroup(l).levels.back() = 1 + 1e-9; }, "not from 0 to 1"},
      {"repeated level", [](Library& l) { riseGroup(l).levels[5] = riseGroup(l).levels[4]; },
       "index_2 is not strictly increasing at point 5"},
      {"NaN level", [](Library& l) { riseGroup(l).levels[3] = notANumber; }, "index_2 point 3 is not finite"},
      {"row 1 not from 0", [](Library& l) { riseTime(l, 1, 0) = 1e-15; },
       "row 1 starts at 1e-15 s, not at 0"},
      {"row 0 from below 0", [](Library& l) { riseTime(l, 0, 0) = -1e-15; }, "row 0 starts at -1e-15 s"},
      {"repeated time", [](Library& l) { riseTime(l, 0, 10) = riseTime(l, 0, 9); },
       "row 0 does not rise strictly at level 0.15"},
      {"falling time", [](Library& l) { riseTime(l, 2, 5) = riseTime(l, 2, 3); },
       "row 2 does not rise strictly at level 0.02"},
      {"last time below the one before", [](Library& l) { riseTime(l, 2, 34) = riseTime(l, 2, 33) * 0.999; },
       "row 2 does not rise strictly at level 1"},
      {"times equal as written",
       [](Library& l) {
         riseTime(l, 0, 1) = 1.0e-12;
         riseTime(l, 0, 2) = 1.0000000001e-12;
       },
       "row 0 does not rise strictly at level 0.002"},
      {"NaN time", [](Library& l) { riseTime(l, 1, 5) = notANumber; }, "row 1 time 5 is not finite"},
      {"infinite time", [](Library& l) { riseTime(l, 2, 34) = infinity; }, "row 2 time 34 is not finite"},
      {"one value short", [](Library& l) { riseGroup(l).times.pop_back(); }, "holds 104 values, not 3 x 35"},
      {"one value over", [](Library& l) { riseGroup(l).times.push_back(1e-9); },
       "holds 106 values, not 3 x 35"},
      {"a row short of a level",
       [](Library& l) {
         riseGroup(l).levels.erase(riseGroup(l).levels.begin() + 5);
       },
       "holds 105 values, not 3 x 34"},
      {"unknown rising group", [](Library& l) { l.cells[0].driverWaveformRise = "hd_fo4_ris"; },
       "cell tavlo_test__inv driver_waveform_rise names 'hd_fo4_ris'"},
      {"unknown falling group", [](Library& l) { l.cells[1].driverWaveformFall = "hdll_fo4_fall"; },
       "cell tavlo_test__nand2 driver_waveform_fall names 'hdll_fo4_fall'"},
      {"rising name on the falling edge only", [](Library& l) { l.cells[0].driverWaveformRise.clear(); },
       "cell tavlo_test__inv has no driver_waveform_rise"},
      {"no falling name", [](Library& l) { l.cells[1].driverWaveformFall.clear(); },
       "cell tavlo_test__nand2 has no driver_waveform_fall"},
      {"names without groups", [](Library& l) { l.driverWaveforms.clear(); },
       "names 'hd_fo4_rise', which is not a driver waveform of the library"},
      {"group dropped that a cell names", [](Library& l) { l.driverWaveforms.pop_back(); },
       "driver_waveform_fall names 'hd_fo4_fall'"},
  };

  for (const BadModel& bad : cases) {
    SCOPED_TRACE(bad.name);
    Library library = makeShapedLibrary("sky130_fd_sc_hd", 1.0);
    bad.change(library);
    try {
      LibertyWriter::write(library);
      ADD_FAILURE() << "no throw";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(bad.message), std::string::npos) << error.what();
    }
  }
}

// The accepted side of each waveform limit
TEST_F(LibertyWriterTest, DriverWaveformChecksAcceptLimits) {
  const std::vector<std::pair<std::string, std::function<void(Library&)>>> cases = {
      {"times one written digit apart",
       [](Library& l) {
         riseTime(l, 0, 1) = 1.0e-12;
         riseTime(l, 0, 2) = 1.000000001e-12;
       }},
      {"slews one written digit apart",
       [](Library& l) { riseGroup(l).slews[1] = riseGroup(l).slews[0] * (1 + 1e-9); }},
      {"one slew",
       [](Library& l) {
         riseGroup(l).slews.resize(1);
         riseGroup(l).times.resize(35);
       }},
      {"two levels",
       [](Library& l) {
         riseGroup(l).levels = {0, 1};
         riseGroup(l).times = {0, 1e-11, 0, 5e-11, 0, 2.5e-10};
       }},
      {"smallest positive slew", [](Library& l) { riseGroup(l).slews[0] = 1e-18; }},
      {"one group for both edges and one that no cell names",
       [](Library& l) {
         for (Cell& cell : l.cells)
           cell.driverWaveformFall = "hd_fo4_rise";
       }},
  };
  for (const auto& [name, change] : cases) {
    SCOPED_TRACE(name);
    Library library = makeShapedLibrary("sky130_fd_sc_hd", 1.0);
    change(library);
    EXPECT_NO_THROW(LibertyWriter::write(library));
  }
}

// Power

// The kit's power templates as the sky130 headers give them
std::vector<PowerTemplate> kitPowerTemplates() {
  const std::vector<double> placeholder = {1, 2, 3, 4, 5, 6, 7};
  return {{"power_inputs_1", {"input_transition_time"}, {placeholder}},
          {"power_outputs_1", {"input_transition_time", "total_output_net_capacitance"}, {placeholder, placeholder}}};
}

// Every value distinct, in joules, the first ones negative as the kit's fall_power often is
PowerTable makePowerTable(const std::string& name, const std::vector<double>& slews,
                          const std::vector<double>& loads, double& next) {
  PowerTable table;
  table.templateName = name;
  table.index1 = slews;
  table.index2 = loads;
  const size_t count = slews.size() * (loads.empty() ? 1 : loads.size());
  for (size_t i = 0; i < count; ++i) {
    table.values.push_back(next);
    next += 1.1e-16;
  }
  return table;
}

InternalPower makeOutputPower(const std::string& relatedPin, const TimingGroup& timing, double& next) {
  const Table& grid = timing.cellRise;
  return {relatedPin, makePowerTable("power_outputs_1", grid.index1, grid.index2, next),
          makePowerTable("power_outputs_1", grid.index1, grid.index2, next)};
}

InternalPower makeInputPower(const std::vector<double>& slews, double& next) {
  return {"", makePowerTable("power_inputs_1", slews, {}, next), makePowerTable("power_inputs_1", slews, {}, next)};
}

// The test library with internal power on every output arc and on the nand2's inputs, and the leakage of every
// input vector
Library makePowerLibrary() {
  Library library = makeLibrary();
  library.powerTemplates = kitPowerTemplates();
  double next = -3.3e-16;
  Cell& inverter = library.cells[0];
  Pin& inverterOutput = inverter.pins[0];
  inverterOutput.internalPowers.push_back(makeOutputPower("A", inverterOutput.timings[0], next));
  inverter.leakagePowers = {{"!A", 1.2e-11}, {"A", 3.4e-11}};

  Cell& nand = library.cells[1];
  Pin& nandOutput = nand.pins[2];
  nandOutput.internalPowers.push_back(makeOutputPower("A", nandOutput.timings[0], next));
  nandOutput.internalPowers.push_back(makeOutputPower("B", nandOutput.timings[1], next));
  nand.pins[0].internalPowers.push_back(makeInputPower({2.0e-11, 6.0e-11, 1.2e-10}, next));
  nand.pins[1].internalPowers.push_back(makeInputPower({3.0e-11, 1.8e-10}, next));
  nand.leakagePowers = {{"!A&!B", 1e-11}, {"!A&B", 2e-11}, {"A&!B", 4e-11}, {"A&B", 8e-11}};
  return library;
}

TEST_F(LibertyWriterTest, OpenStaReadsPowerWithoutWarning) {
  const fs::path library = folder_ / "power.lib";
  LibertyWriter::writeFile(makePowerLibrary(), library);
  const fs::path script = folder_ / "read.tcl";
  writeTextFile(script,
                "read_liberty " + library.string() + "\nputs \"lib cells: [llength [get_lib_cells */*]]\"\n");

  const CommandResult result = runCommand("sta -no_init -no_splash -exit '" + script.string() + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "Error"}).empty()) << result.output;
  EXPECT_EQ(linesStartingWith(result.output, {"lib cells: 2"}).size(), 1u) << result.output;
}

TEST_F(LibertyWriterTest, YosysReadsPowerWithoutWarning) {
  const fs::path library = folder_ / "power.lib";
  LibertyWriter::writeFile(makePowerLibrary(), library);

  const CommandResult result = runCommand("yosys -q -p 'read_liberty -lib " + library.string() + "'");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(linesStartingWith(result.output, {"Warning", "WARNING", "Error", "ERROR"}).empty())
      << result.output;
  EXPECT_EQ(result.output.find("arning"), std::string::npos) << result.output;

  const CommandResult listed = runCommand("yosys -p 'read_liberty -lib " + library.string() + "'");
  EXPECT_EQ(listed.status, 0) << listed.output;
  EXPECT_NE(listed.output.find("Imported 2 cell types from liberty file."), std::string::npos)
      << listed.output;
}

// As in the kit's header, power templates ahead of the timing templates, on the kit's variables. Each takes the
// kit's name with the size of the tables that use it, and placeholder indices of that length, since abc's Liberty
// reader stops on a table whose index is longer than its template's.
TEST_F(LibertyWriterTest, PowerTemplatesAsTheKitWritesThem) {
  const std::string text = LibertyWriter::write(makePowerLibrary());
  EXPECT_NE(text.find("    power_lut_template (\"power_inputs_1_2\") {\n"
                      "        variable_1 : \"input_transition_time\";\n"
                      "        index_1(\"1, 2\");\n"
                      "    }\n"
                      "    power_lut_template (\"power_inputs_1_3\") {\n"
                      "        variable_1 : \"input_transition_time\";\n"
                      "        index_1(\"1, 2, 3\");\n"
                      "    }\n"
                      "    power_lut_template (\"power_outputs_1_2_2\") {\n"
                      "        variable_1 : \"input_transition_time\";\n"
                      "        variable_2 : \"total_output_net_capacitance\";\n"
                      "        index_1(\"1, 2\");\n"
                      "        index_2(\"1, 2\");\n"
                      "    }\n"
                      "    power_lut_template (\"power_outputs_1_3_2\") {\n"
                      "        variable_1 : \"input_transition_time\";\n"
                      "        variable_2 : \"total_output_net_capacitance\";\n"
                      "        index_1(\"1, 2, 3\");\n"
                      "        index_2(\"1, 2\");\n"
                      "    }\n"
                      "    lu_table_template (\"del_1_2_2\") {\n"),
            std::string::npos)
      << text.substr(0, 1500);
  EXPECT_EQ(text.find("power_lut_template (\"power_outputs_1\")"), std::string::npos);

  // The kit's reader takes them back
  const auto header = kit::LibertyHeader::read(*kit::LibertyReader::readText(text, "written.lib"));
  const auto& outputs = header.findTableTemplate("power_outputs_1_2_2");
  EXPECT_EQ(outputs.kind, "power_lut_template");
  EXPECT_EQ(outputs.variables, kitPowerTemplates()[1].variables);
  EXPECT_EQ(outputs.indices, (std::vector<std::vector<double>>{{1, 2}, {1, 2}}));
  EXPECT_EQ(header.findTableTemplate("power_inputs_1_2").indices, (std::vector<std::vector<double>>{{1, 2}}));
}

// leakage_power groups open the cell, and their mean follows the footprint, as in the kit
TEST_F(LibertyWriterTest, LeakageGroupsAndTheirMean) {
  const std::string text = LibertyWriter::write(makePowerLibrary());
  EXPECT_EQ(cellText(text, "tavlo_test__inv")
                .rfind("cell (\"tavlo_test__inv\") {\n"
                       "        leakage_power () {\n"
                       "            value : 0.012;\n"
                       "            when : \"!A\";\n"
                       "        }\n"
                       "        leakage_power () {\n"
                       "            value : 0.034;\n"
                       "            when : \"A\";\n"
                       "        }\n"
                       "        area : 3.75;\n"
                       "        cell_footprint : \"tavlo_test__inv\";\n"
                       "        cell_leakage_power : 0.023;\n"
                       "        pg_pin (\"VGND\") {\n",
                       0),
            0u)
      << cellText(text, "tavlo_test__inv");

  // Four vectors of the nand2, their mean 3.75e-11 W, before the driver waveforms where the cell names them
  const std::string nand = cellText(text, "tavlo_test__nand2");
  size_t groups = 0;
  for (size_t at = nand.find("leakage_power ()"); at != std::string::npos; at = nand.find("leakage_power ()", at + 1))
    ++groups;
  EXPECT_EQ(groups, 4u);
  EXPECT_EQ(simpleAttribute(nand, "cell_leakage_power"), "0.0375");
  EXPECT_NE(nand.find("            value : 0.08;\n            when : \"A&B\";\n"), std::string::npos) << nand;
  Library shaped = makePowerLibrary();
  for (Cell& cell : shaped.cells)
    cell.driverWaveformRise = cell.driverWaveformFall = "ramp";
  deck::Thresholds thresholds;
  thresholds.slewLowerRise = thresholds.slewLowerFall = 0.2;
  thresholds.slewUpperRise = thresholds.slewUpperFall = 0.8;
  thresholds.slewDerate = 1;
  shaped.driverWaveforms = {measure::DriverWaveformGroups::ramp("ramp", waveformSlews, thresholds)};
  EXPECT_NE(cellText(LibertyWriter::write(shaped), "tavlo_test__nand2")
                .find("        area : 5;\n"
                      "        cell_leakage_power : 0.0375;\n"
                      "        driver_waveform_fall : \"ramp\";\n"),
            std::string::npos);
}

// On an output pin one group per related pin after the function, each fall_power, related_pin, rise_power
TEST_F(LibertyWriterTest, OutputInternalPowerAsTheKitWritesIt) {
  const Library library = makePowerLibrary();
  const std::string text = LibertyWriter::write(library);
  const std::string output = pinText(cellText(text, "tavlo_test__nand2"), "Y");
  EXPECT_EQ(output.rfind("pin (\"Y\") {\n"
                         "            direction : \"output\";\n"
                         "            function : \"(!A) | (!B)\";\n"
                         "            internal_power () {\n"
                         "                fall_power (\"power_outputs_1_2_2\") {\n"
                         "                    index_1(\"0.02, 0.12\");\n"
                         "                    index_2(\"0.0004, 0.0022\");\n"
                         "                    values(\"",
                         0),
            0u)
      << output;
  const size_t first = output.find("internal_power () {");
  const size_t second = output.find("internal_power () {", first + 1);
  ASSERT_NE(second, std::string::npos);
  EXPECT_EQ(output.find("internal_power () {", second + 1), std::string::npos);
  const std::string fromA = groupText(output, "internal_power () {", first);
  const std::string fromB = groupText(output, "internal_power () {", second);
  EXPECT_LT(fromA.find("fall_power ("), fromA.find("related_pin : \"A\";"));
  EXPECT_LT(fromA.find("related_pin : \"A\";"), fromA.find("rise_power ("));
  EXPECT_NE(fromB.find("related_pin : \"B\";"), std::string::npos);
  EXPECT_LT(second, output.find("max_capacitance"));
  EXPECT_LT(output.find("max_capacitance"), output.find("timing ()"));

  // Values in the voltage unit times the capacitive load unit, 1 pJ, one row per slew
  const auto& model = library.cells[1].pins[2].internalPowers[1];
  const auto rise = complexAttribute(groupText(fromB, "rise_power ("), "values");
  ASSERT_EQ(rise.size(), 2u);
  for (size_t row = 0; row < 2; ++row) {
    ASSERT_EQ(rise[row].size(), 2u);
    for (size_t column = 0; column < 2; ++column)
      EXPECT_NEAR(rise[row][column], model.risePower.values[row * 2 + column] / 1e-12,
                  1e-9 * std::fabs(rise[row][column]));
  }
  const auto fall = complexAttribute(groupText(fromB, "fall_power ("), "values");
  ASSERT_EQ(fall.size(), 2u);
  EXPECT_NEAR(fall[1][0], model.fallPower.values[2] / 1e-12, 1e-9 * std::fabs(fall[1][0]));
}

// On an input pin one group without related_pin, one-axis tables, between fall_capacitance and max_transition
TEST_F(LibertyWriterTest, InputInternalPowerAsTheKitWritesIt) {
  const Library library = makePowerLibrary();
  const std::string text = LibertyWriter::write(library);
  const std::string input = pinText(cellText(text, "tavlo_test__nand2"), "B");
  const auto& model = library.cells[1].pins[1].internalPowers[0];
  auto written = [](double joules) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", joules / 1e-12 + 0.0);
    return std::string(buffer);
  };
  char expected[2048];
  std::snprintf(expected, sizeof expected,
                "            fall_capacitance : 0.0018;\n"
                "            internal_power () {\n"
                "                fall_power (\"power_inputs_1_2\") {\n"
                "                    index_1(\"0.03, 0.18\");\n"
                "                    values(\"%s, %s\");\n"
                "                }\n"
                "                rise_power (\"power_inputs_1_2\") {\n"
                "                    index_1(\"0.03, 0.18\");\n"
                "                    values(\"%s, %s\");\n"
                "                }\n"
                "            }\n"
                "            max_transition : 0.18;\n",
                written(model.fallPower.values[0]).c_str(), written(model.fallPower.values[1]).c_str(),
                written(model.risePower.values[0]).c_str(), written(model.risePower.values[1]).c_str());
  EXPECT_NE(input.find(expected), std::string::npos) << input << "\n" << expected;
  EXPECT_EQ(input.find("related_pin"), std::string::npos);

  // The inverter's input has none
  EXPECT_EQ(pinText(cellText(text, "tavlo_test__inv"), "A").find("internal_power"), std::string::npos);
}

// Femtofarads make the energy unit 1 fJ, and millivolts 1 fJ with picofarads
TEST_F(LibertyWriterTest, EnergyUnitFollowsVoltageAndCapacitance) {
  Library library = makePowerLibrary();
  library.units.capacitiveLoadName = "ff";
  library.units.capacitanceScale = 1e-15;
  const double value = library.cells[1].pins[1].internalPowers[0].risePower.values[0];
  auto firstRise = [](const std::string& text) {
    return complexAttribute(groupText(pinText(cellText(text, "tavlo_test__nand2"), "B"), "rise_power ("),
                            "values")[0][0];
  };
  EXPECT_NEAR(firstRise(LibertyWriter::write(library)), value / 1e-15, 1e-9 * std::fabs(value / 1e-15));

  library = makePowerLibrary();
  library.units.voltage = "1mV";
  library.units.voltageScale = 1e-3;
  EXPECT_NEAR(firstRise(LibertyWriter::write(library)), value / 1e-15, 1e-9 * std::fabs(value / 1e-15));

  // Leakage in the library's own unit
  library = makePowerLibrary();
  library.units.leakagePower = "1pW";
  library.units.leakagePowerScale = 1e-12;
  EXPECT_EQ(simpleAttribute(cellText(LibertyWriter::write(library), "tavlo_test__inv"), "cell_leakage_power"), "23");
}

TEST_F(LibertyWriterTest, NoPowerNoPowerText) {
  const std::string text = LibertyWriter::write(makeLibrary());
  for (const char* word :
       {"power_lut_template", "internal_power", "leakage_power (", "cell_leakage_power", "rise_power", "fall_power"})
    EXPECT_EQ(text.find(word), std::string::npos) << word;
}

InternalPower& nandInputPower(Library& library) { return library.cells[1].pins[0].internalPowers[0]; }
InternalPower& nandOutputPower(Library& library) { return library.cells[1].pins[2].internalPowers[1]; }

TEST_F(LibertyWriterTest, PowerChecksThrow) {
  const std::vector<BadModel> cases = {
      {"unknown template", [](Library& l) { nandOutputPower(l).risePower.templateName = "power_outputs_2"; },
       "names 'power_outputs_2', which is not a power_lut_template"},
      {"input table on the output template",
       [](Library& l) { nandInputPower(l).fallPower.templateName = "power_outputs_1"; },
       "needs a template of 1 variables"},
      {"output table on the input template",
       [](Library& l) { nandOutputPower(l).fallPower.templateName = "power_inputs_1"; },
       "needs a template of 2 variables"},
      {"one value short", [](Library& l) { nandOutputPower(l).risePower.values.pop_back(); },
       "holds 3 values, not 2 x 2"},
      {"input table one value over", [](Library& l) { nandInputPower(l).risePower.values.push_back(1e-16); },
       "holds 4 values, not 3 x 1"},
      {"input table with loads", [](Library& l) { nandInputPower(l).risePower.index2 = {1e-15}; },
       "on an input pin has an index_2"},
      {"output table without loads",
       [](Library& l) {
         nandOutputPower(l).fallPower.index2.clear();
         nandOutputPower(l).fallPower.values.resize(2);
       },
       "index_2 is empty"},
      {"NaN energy", [](Library& l) { nandOutputPower(l).fallPower.values[1] = notANumber; },
       "fall_power value 1 is not finite"},
      {"decreasing slew", [](Library& l) { nandInputPower(l).fallPower.index1[1] = 1e-11; },
       "index_1 is not strictly increasing"},
      {"zero slew", [](Library& l) { nandInputPower(l).fallPower.index1[0] = 0; }, "slew that is not positive"},
      {"negative load", [](Library& l) { nandOutputPower(l).risePower.index2[0] = -1e-18; }, "negative load"},
      {"repeated related pin", [](Library& l) { nandOutputPower(l).relatedPin = "A"; }, "from A is repeated"},
      {"related pin not an input", [](Library& l) { nandOutputPower(l).relatedPin = "Y"; },
       "related_pin is not an input pin"},
      {"input group with a related pin", [](Library& l) { nandInputPower(l).relatedPin = "B"; },
       "of an input pin names related_pin B"},
      {"two input groups",
       [](Library& l) { l.cells[1].pins[0].internalPowers.push_back(nandInputPower(l)); },
       "an input pin takes one"},
      {"template with three variables",
       [](Library& l) {
         l.powerTemplates[1].variables.push_back("input_net_transition");
         l.powerTemplates[1].indices.push_back({1});
       },
       "has 3 variables"},
      {"template axes exchanged",
       [](Library& l) { std::swap(l.powerTemplates[1].variables[0], l.powerTemplates[1].variables[1]); },
       "variable_1 is 'total_output_net_capacitance'"},
      {"template index missing", [](Library& l) { l.powerTemplates[0].indices.clear(); },
       "has 0 indices for 1 variables"},
      {"repeated template", [](Library& l) { l.powerTemplates[1].name = "power_inputs_1"; },
       "power_lut_template name 'power_inputs_1' is empty or repeated"},
      {"a vector missing", [](Library& l) { l.cells[1].leakagePowers.pop_back(); },
       "has 3 leakage_power groups for 2 inputs"},
      {"a vector repeated", [](Library& l) { l.cells[1].leakagePowers[3].when = "!A&B"; },
       "when '!A&B' is empty or repeated"},
      {"empty when", [](Library& l) { l.cells[0].leakagePowers[0].when.clear(); }, "is empty or repeated"},
      {"zero leakage", [](Library& l) { l.cells[0].leakagePowers[1].value = 0; },
       "leakage_power when A must be positive"},
      {"NaN leakage", [](Library& l) { l.cells[1].leakagePowers[2].value = notANumber; },
       "leakage_power when A&!B is not finite"},
      {"voltage scale off its unit", [](Library& l) { l.units.voltageScale = 1e-3; }, "voltage scale"},
      {"unknown voltage unit", [](Library& l) { l.units.voltage = "1kV"; }, "voltage_unit 1kV has an unknown unit"},
      {"leakage scale off its unit", [](Library& l) { l.units.leakagePowerScale = 1e-12; },
       "leakage power scale"},
      {"unknown leakage unit", [](Library& l) { l.units.leakagePower = "1nJ"; }, "has an unknown unit"},
  };

  for (const BadModel& bad : cases) {
    SCOPED_TRACE(bad.name);
    Library library = makePowerLibrary();
    bad.change(library);
    try {
      LibertyWriter::write(library);
      ADD_FAILURE() << "no throw";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(bad.message), std::string::npos) << error.what();
    }
  }
}

TEST_F(LibertyWriterTest, PowerChecksAcceptLimits) {
  const std::vector<std::pair<std::string, std::function<void(Library&)>>> cases = {
      {"negative energy", [](Library& l) { nandOutputPower(l).risePower.values[0] = -1e-15; }},
      {"zero energy", [](Library& l) { nandInputPower(l).fallPower.values[2] = 0; }},
      {"smallest positive leakage", [](Library& l) { l.cells[0].leakagePowers[0].value = 1e-300; }},
      {"a cell without leakage", [](Library& l) { l.cells[1].leakagePowers.clear(); }},
      {"an output without internal power", [](Library& l) { l.cells[0].pins[0].internalPowers.clear(); }},
      {"a one-point input table",
       [](Library& l) {
         nandInputPower(l).risePower.index1.resize(1);
         nandInputPower(l).risePower.values.resize(1);
       }},
      {"voltage in millivolts",
       [](Library& l) {
         l.units.voltage = "1mV";
         l.units.voltageScale = 1e-3;
       }},
  };
  for (const auto& [name, change] : cases) {
    SCOPED_TRACE(name);
    Library library = makePowerLibrary();
    change(library);
    EXPECT_NO_THROW(LibertyWriter::write(library));
  }
}

}  // namespace
}  // namespace tavlo::liberty
