// ----------------------------------------------------------------------------
// KitReaderTest.cpp
// Liberty and LEF readers on hand cases and the kit
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <iostream>
#include <memory>
#include <string>

#include "common/TextFile.h"
#include "kit/KitCell.h"
#include "kit/KitLocation.h"
#include "kit/LefReader.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"

namespace tavlo::kit {
namespace {

const std::string casesFolder = TAVLO_TEST_CASES;

std::string casePath(const std::string& name) {
  return casesFolder + "/" + name;
}

std::string smallText() {
  return readTextFile(casePath("liberty/small.lib"));
}

// Text with one exact piece replaced; the piece must be there
std::string replaced(const std::string& text, const std::string& piece, const std::string& replacement) {
  auto at = text.find(piece);
  if (at == std::string::npos)
    throw Error("test piece not in the case: " + piece);
  return text.substr(0, at) + replacement + text.substr(at + piece.size());
}

// Text without the line that holds the piece
std::string withoutLine(const std::string& text, const std::string& piece) {
  auto at = text.find(piece);
  if (at == std::string::npos)
    throw Error("test piece not in the case: " + piece);
  auto begin = text.rfind('\n', at);
  begin = begin == std::string::npos ? 0 : begin + 1;
  auto end = text.find('\n', at);
  return text.substr(0, begin) + text.substr(end + 1);
}

std::unique_ptr<LibertyGroup> readCase(const std::string& text) {
  return LibertyReader::readText(text, "case.lib");
}

// Runs the call and returns the LibertyError it throws
LibertyError catchLibertyError(const std::function<void()>& call) {
  try {
    call();
  } catch (const LibertyError& error) {
    return error;
  }
  ADD_FAILURE() << "no LibertyError thrown";
  return LibertyError("none", 0, "none");
}

void expectReadError(const std::string& text, int line, const std::string& part) {
  auto error = catchLibertyError([&] { LibertyReader::readText(text, "case.lib"); });
  EXPECT_EQ(error.fileName(), "case.lib") << text;
  EXPECT_EQ(error.line(), line) << error.what();
  EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
}

void expectClose(double actual, double expected) {
  EXPECT_NEAR(actual, expected, std::abs(expected) * 1e-12) << "expected " << expected;
}

// Liberty reader on hand cases

TEST(LibertyReaderTest, ReadsSmallCase) {
  auto library = LibertyReader::readFile(casePath("liberty/small.lib"));
  EXPECT_EQ(library->type(), "library");
  EXPECT_EQ(library->name(), "demo_lib");
  EXPECT_EQ(library->line(), 2);
  EXPECT_EQ(library->sourceName(), casePath("liberty/small.lib"));

  // Simple attributes, with and without quotes and semicolon
  EXPECT_EQ(library->findValue("delay_model"), std::optional<std::string>("table_lookup"));
  EXPECT_EQ(library->findValue("time_unit"), std::optional<std::string>("1ps"));
  EXPECT_EQ(library->findValue("input_threshold_pct_rise"), std::optional<std::string>("50"));
  EXPECT_EQ(library->findValue("input_threshold_pct_fall"), std::optional<std::string>("45"));
  EXPECT_EQ(library->findAttribute("input_threshold_pct_fall")->line, 14);
  EXPECT_FALSE(library->findValue("no_such_attribute"));

  // Complex attributes and define
  const LibertyAttribute* define = library->findAttribute("define");
  ASSERT_NE(define, nullptr);
  EXPECT_TRUE(define->complex);
  EXPECT_EQ(define->values, (std::vector<std::string>{"my_flag", "library", "string"}));
  const LibertyAttribute* load = library->findAttribute("capacitive_load_unit");
  ASSERT_NE(load, nullptr);
  EXPECT_EQ(load->values, (std::vector<std::string>{"1", "ff"}));

  // Groups
  EXPECT_EQ(library->findGroups("operating_conditions").size(), 2u);
  EXPECT_EQ(library->findGroups("cell").size(), 2u);
  const LibertyGroup* inverter = library->findGroup("cell", "demo__inv_1");
  ASSERT_NE(inverter, nullptr);
  EXPECT_EQ(inverter->findGroups("pin").size(), 2u);
  EXPECT_EQ(library->findGroup("cell", "demo__nand2_1"), nullptr);

  // Values continued over a backslash
  const LibertyGroup* output = inverter->findGroup("pin", "Y");
  ASSERT_NE(output, nullptr);
  const LibertyGroup* rise = output->findGroups("timing").at(0)->findGroups("cell_rise").at(0);
  const LibertyAttribute* values = rise->findAttribute("values");
  ASSERT_NE(values, nullptr);
  EXPECT_EQ(values->values, (std::vector<std::string>{"1, 2, 3", "4, 5, 6"}));
  EXPECT_EQ(rise->numberList(*values), (std::vector<double>{1, 2, 3, 4, 5, 6}));

  // Line numbers after a continuation
  const LibertyGroup* fall = output->findGroups("timing").at(0)->findGroups("cell_fall").at(0);
  EXPECT_EQ(fall->line(), 99);
}

TEST(LibertyReaderTest, RejectsGarbledFile) {
  auto error = catchLibertyError([] { LibertyReader::readFile(casePath("liberty/garbled.lib")); });
  EXPECT_EQ(error.fileName(), casePath("liberty/garbled.lib"));
  EXPECT_EQ(error.line(), 8);
}

TEST(LibertyReaderTest, RejectsTruncatedFile) {
  auto error = catchLibertyError([] { LibertyReader::readFile(casePath("liberty/truncated.lib")); });
  EXPECT_NE(std::string(error.what()).find("end of input"), std::string::npos) << error.what();
}

TEST(LibertyReaderTest, RejectsEveryCutOfTheSmallCase) {
  // Every cut before the last closing brace leaves a group open or a token broken
  const std::string text = smallText();
  const auto lastBrace = text.rfind('}');
  for (std::size_t length = 0; length < lastBrace; length += 7)
    EXPECT_THROW(LibertyReader::readText(text.substr(0, length), "cut.lib"), LibertyError) << length;
  EXPECT_NO_THROW(LibertyReader::readText(text.substr(0, lastBrace + 1), "cut.lib"));
}

TEST(LibertyReaderTest, RejectsGrammarErrors) {
  expectReadError("", 1, "no group");
  expectReadError("/* only a comment */\n", 2, "no group");
  expectReadError("library (a) {\n  x : \"open\n}\n", 2, "unterminated string");
  expectReadError("library (a) {\n  /* open\n  x : 1 ;\n}\n", 2, "unterminated comment");
  expectReadError("library (a) {\n  cell (b) {\n    area : 1 ;\n}\n", 5, "end of input inside library");
  expectReadError("library (a) {\n  cell (b) {\n  }\n}\n}\n", 5, "after the library group");
  expectReadError("time_unit : \"1ns\" ;\nlibrary (a) {\n}\n", 1, "outside a group");
  expectReadError("library (a) {\n}\nx : 1 ;\n", 3, "outside the library group");
  expectReadError("library (a) ;\n", 1, "outside a group");
  expectReadError("library (a) {\n  x : 1 \\ y\n}\n", 2, "backslash");
  expectReadError("library (a) {\n  x : 1 ;\n  \x01\n}\n", 3, "unexpected character");
  expectReadError("library (a) {\n  x : b c ;\n}\n", 2, "expected ';'");
  expectReadError("library (a) {\n  x : 1 y : 2 ;\n}\n", 2, "expected ';'");
  expectReadError("library (a) {\n  x : ;\n}\n", 2, "expected a value");
  expectReadError("library (a) {\n  x (1 2) ;\n}\n", 2, "expected ',' or ')'");
  expectReadError("library (a) {\n  x (1, ) ;\n}\n", 2, "expected a value");
  expectReadError("library (a) {\n  x (1, 2\n", 3, "end of input");
  expectReadError("library (a) {\n  x = 1 ;\n}\n", 2, "expected ':' or '('");
  expectReadError("library (a) {\n  ; \n}\n", 2, "unexpected ';'");
  expectReadError("library (a) {\n  1.5 : 2 ;\n}\n", 2, "unexpected word");
  expectReadError("library (a) {\n  x : 1 }\n", 2, "expected ';'");
  expectReadError("library (a) {\n  x : 1 ;\n", 3, "end of input inside library");
}

TEST(LibertyReaderTest, AcceptsLineEndWithoutSemicolon) {
  auto library = readCase("library (a) {\n  x : 1\n  y (2, \"3\")\n  z : \"4\"\n}");
  EXPECT_EQ(library->findValue("x"), std::optional<std::string>("1"));
  EXPECT_EQ(library->findAttribute("y")->values, (std::vector<std::string>{"2", "3"}));
  EXPECT_EQ(library->findValue("z"), std::optional<std::string>("4"));
}

TEST(LibertyReaderTest, AcceptsLineComments) {
  auto library = LibertyReader::readText("library (a) { // note\n  x : 1 ; // note\n}\n", "case.lib");
  EXPECT_EQ(library->findValue("x"), std::optional<std::string>("1"));
}

TEST(LibertyReaderTest, RejectsDeepNesting) {
  std::string text;
  for (int i = 0; i < 70; ++i)
    text += "g (x) {\n";
  for (int i = 0; i < 70; ++i)
    text += "}\n";
  EXPECT_THROW(LibertyReader::readText(text, "deep.lib"), LibertyError);
}

TEST(LibertyReaderTest, ReadsGzipCase) {
  auto plain = LibertyReader::readFile(casePath("liberty/small.lib"));
  auto compressed = LibertyReader::readFile(casePath("liberty/small.lib.gz"));
  EXPECT_EQ(compressed->name(), plain->name());
  EXPECT_EQ(compressed->attributes().size(), plain->attributes().size());
  EXPECT_EQ(compressed->groups().size(), plain->groups().size());
  EXPECT_EQ(compressed->findValue("time_unit"), plain->findValue("time_unit"));
}

TEST(LibertyReaderTest, RejectsDamagedGzip) {
  for (const char* name : {"liberty/truncated.lib.gz", "liberty/tail_cut.lib.gz", "liberty/damaged.lib.gz"}) {
    auto error = catchLibertyError([&] { LibertyReader::readFile(casePath(name)); });
    EXPECT_EQ(error.line(), 0) << name;
    EXPECT_NE(std::string(error.what()).find("gzip"), std::string::npos) << error.what();
  }
  auto error = catchLibertyError([] { LibertyReader::readFile(casePath("liberty/not_gzip.lib.gz")); });
  EXPECT_NE(std::string(error.what()).find("not gzip"), std::string::npos) << error.what();
}

TEST(LibertyReaderTest, RejectsMissingFile) {
  EXPECT_THROW(LibertyReader::readFile(casePath("liberty/absent.lib")), LibertyError);
  EXPECT_THROW(LibertyReader::readFile(casePath("liberty/absent.lib.gz")), LibertyError);
}

TEST(LibertyGroupTest, RejectsTwiceGivenNames) {
  auto library =
      readCase("library (a) {\n  x : 1 ;\n  x : 2 ;\n  y (1) ;\n  cell (c) {\n  }\n  cell (c) {\n  }\n}\n");
  EXPECT_THROW(library->findValue("x"), LibertyError);
  EXPECT_THROW(library->findValue("y"), LibertyError);
  EXPECT_THROW(library->findGroup("cell", "c"), LibertyError);
  EXPECT_THROW(library->requireValue("z"), LibertyError);
  EXPECT_THROW(library->requireNumberList("y2"), LibertyError);
}

TEST(LibertyGroupTest, ReadsNumbersStrictly) {
  auto library = LibertyReader::readText("library (a) {\n  x : 1.5e-3 ;\n  y : 1.5x ;\n  z : \"\" ;\n"
                                         "  w : +2 ;\n  v (\"1, 2,\") ;\n}\n",
                                         "case.lib");
  EXPECT_DOUBLE_EQ(library->requireNumber("x"), 1.5e-3);
  EXPECT_DOUBLE_EQ(library->requireNumber("w"), 2.0);
  EXPECT_THROW(library->requireNumber("y"), LibertyError);
  EXPECT_THROW(library->requireNumber("z"), LibertyError);
  EXPECT_THROW(library->requireNumberList("v"), LibertyError);
}

// Header of the hand case

TEST(LibertyHeaderTest, ReadsSmallHeader) {
  auto library = LibertyReader::readFile(casePath("liberty/small.lib"));
  auto header = LibertyHeader::read(*library);
  EXPECT_EQ(header.libraryName(), "demo_lib");

  // Units
  const auto& units = header.units();
  EXPECT_EQ(units.time, "1ps");
  EXPECT_EQ(units.voltage, "1V");
  EXPECT_EQ(units.current, "1uA");
  EXPECT_EQ(units.leakagePower, "1pW");
  EXPECT_EQ(units.pullingResistance, "1kohm");
  EXPECT_DOUBLE_EQ(units.capacitiveLoadValue, 1.0);
  EXPECT_EQ(units.capacitiveLoadName, "ff");
  EXPECT_DOUBLE_EQ(units.timeScale, 1e-12);
  EXPECT_DOUBLE_EQ(units.capacitanceScale, 1e-15);
  EXPECT_DOUBLE_EQ(units.leakagePowerScale, 1e-12);
  EXPECT_DOUBLE_EQ(units.currentScale, 1e-6);
  EXPECT_DOUBLE_EQ(units.resistanceScale, 1e3);

  // Thresholds as written
  const auto& thresholds = header.thresholds();
  EXPECT_DOUBLE_EQ(thresholds.inputRise, 50);
  EXPECT_DOUBLE_EQ(thresholds.inputFall, 45);
  EXPECT_DOUBLE_EQ(thresholds.outputRise, 55);
  EXPECT_DOUBLE_EQ(thresholds.outputFall, 50);
  EXPECT_DOUBLE_EQ(thresholds.slewLowerRise, 10);
  EXPECT_DOUBLE_EQ(thresholds.slewLowerFall, 20);
  EXPECT_DOUBLE_EQ(thresholds.slewUpperRise, 90);
  EXPECT_DOUBLE_EQ(thresholds.slewUpperFall, 80);
  EXPECT_DOUBLE_EQ(header.slewDerate(), 0.5);
  EXPECT_EQ(header.delayModel(), "table_lookup");

  // Conditions
  EXPECT_DOUBLE_EQ(header.nominalVoltage(), 0.5);
  EXPECT_DOUBLE_EQ(header.nominalTemperature(), 25);
  EXPECT_EQ(header.defaultOperatingConditions(), "tt_025C_0v50");
  ASSERT_EQ(header.operatingConditions().size(), 2u);
  const auto& slow = header.findOperatingConditions("ss_100C_0v45");
  EXPECT_DOUBLE_EQ(slow.process, 1.2);
  EXPECT_DOUBLE_EQ(slow.voltage, 0.45);
  EXPECT_DOUBLE_EQ(slow.temperature, 100);
  EXPECT_EQ(slow.treeType, "worst_case_tree");
  EXPECT_THROW(header.findOperatingConditions("ff_n40C_0v55"), LibertyError);

  // Templates
  ASSERT_EQ(header.tableTemplates().size(), 3u);
  const auto& delay = header.findTableTemplate("delay_2x3");
  EXPECT_EQ(delay.kind, "lu_table_template");
  const std::vector<std::string> delayVariables{"input_net_transition", "total_output_net_capacitance"};
  EXPECT_EQ(delay.variables, delayVariables);
  EXPECT_EQ(delay.indices.at(1), (std::vector<double>{10, 20, 30}));
  const auto& power = header.findTableTemplate("power_2");
  EXPECT_EQ(power.kind, "power_lut_template");
  EXPECT_EQ(power.variables, (std::vector<std::string>{"input_transition_time"}));
  EXPECT_THROW(header.findTableTemplate("del_1_7_7"), LibertyError);

  // Voltage map
  ASSERT_EQ(header.voltageMap().size(), 2u);
  EXPECT_EQ(header.voltageMap()[0].first, "VPWR");
  EXPECT_DOUBLE_EQ(header.voltageMap()[0].second, 0.5);
  EXPECT_EQ(header.voltageMap()[1].first, "VGND");
}

TEST(LibertyHeaderTest, MissingHeaderAttributeThrows) {
  const std::string text = smallText();
  for (const char* name :
       {"time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
        "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "delay_model", "nom_process", "nom_voltage", "nom_temperature",
        "default_operating_conditions"}) {
    auto library = LibertyReader::readText(withoutLine(text, std::string("  ") + name), "case.lib");
    EXPECT_THROW(LibertyHeader::read(*library), LibertyError) << name;
  }
}

TEST(LibertyHeaderTest, ThresholdLimits) {
  const std::string text = smallText();
  const std::string upper = "slew_upper_threshold_pct_rise : 90";

  // Upper equal to lower, then just above it
  auto equal = readCase(replaced(text, upper, "slew_upper_threshold_pct_rise : 10"));
  EXPECT_THROW(LibertyHeader::read(*equal), LibertyError);
  auto above = readCase(replaced(text, upper, "slew_upper_threshold_pct_rise : 10.5"));
  EXPECT_DOUBLE_EQ(LibertyHeader::read(*above).thresholds().slewUpperRise, 10.5);

  // Percent bounds
  auto hundred = readCase(replaced(text, upper, "slew_upper_threshold_pct_rise : 100"));
  EXPECT_THROW(LibertyHeader::read(*hundred), LibertyError);
  auto zero = readCase(replaced(text, "input_threshold_pct_fall : 45", "input_threshold_pct_fall : 0"));
  EXPECT_THROW(LibertyHeader::read(*zero), LibertyError);
  auto derate = readCase(replaced(text, "slew_derate_from_library : 0.5", "slew_derate_from_library : 0"));
  EXPECT_THROW(LibertyHeader::read(*derate), LibertyError);
}

TEST(LibertyHeaderTest, RejectsUnknownDefaultConditions) {
  auto library = readCase(replaced(smallText(), "default_operating_conditions : \"tt_025C_0v50\"",
                                   "default_operating_conditions : x"));
  EXPECT_THROW(LibertyHeader::read(*library), LibertyError);
}

TEST(LibertyHeaderTest, RejectsBadUnits) {
  const std::string text = smallText();
  for (const char* unit : {"\"ps\"", "\"1pm\"", "\"1xs\"", "\"0ps\"", "\"-1ps\"", "\"1 ps\"", "\"\""}) {
    auto library = LibertyReader::readText(replaced(text, "\"1ps\"", unit), "case.lib");
    EXPECT_THROW(LibertyHeader::read(*library), LibertyError) << unit;
  }
  auto load = readCase(replaced(text, "capacitive_load_unit (1, ff)", "capacitive_load_unit (1, nf)"));
  EXPECT_THROW(LibertyHeader::read(*load), LibertyError);
}

TEST(LibertyHeaderTest, ParsesUnits) {
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("1ns", "s"), 1e-9);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("10ps", "s"), 1e-11);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("100ps", "s"), 1e-10);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("1nW", "W"), 1e-9);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("1mA", "A"), 1e-3);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("1V", "V"), 1.0);
  EXPECT_DOUBLE_EQ(LibertyHeader::parseUnit("1kohm", "ohm"), 1e3);
  EXPECT_THROW(LibertyHeader::parseUnit("1ns", "W"), Error);
  EXPECT_THROW(LibertyHeader::parseUnit("1Gs", "s"), Error);
}

// Driver waveforms of the hand case, in picoseconds

const std::string waveformTemplate = "  lu_table_template (driver_waveform_template) {\n"
                                     "    variable_1 : input_net_transition ;\n"
                                     "    variable_2 : normalized_voltage ;\n"
                                     "    index_1 (\"1, 2\") ;\n"
                                     "    index_2 (\"1, 2\") ;\n"
                                     "  }\n";

const std::string risingWaveform = "  normalized_driver_waveform (driver_waveform_template) {\n"
                                   "    index_1 (\"10, 100\") ;\n"
                                   "    index_2 (\"0, 0.25, 1\") ;\n"
                                   "    driver_waveform_name : \"demo_rise\" ;\n"
                                   "    values (\"0, 4, 20\", \\\n"
                                   "            \"0, 35, 150\") ;\n"
                                   "  }\n";

const std::string fallingWaveform = "  normalized_driver_waveform (driver_waveform_template) {\n"
                                    "    driver_waveform_name : demo_fall ;\n"
                                    "    index_1 (\"20\") ;\n"
                                    "    index_2 (\"0, 0.5, 0.75, 1\") ;\n"
                                    "    values (\"0, 12, 19, 30\") ;\n"
                                    "  }\n";

// The hand case with the template and both groups before its voltage map, and the inverter naming them
std::string waveformText(const std::string& rising = risingWaveform) {
  std::string text = replaced(smallText(), "  voltage_map (VPWR, 0.5) ;",
                              waveformTemplate + rising + fallingWaveform + "  voltage_map (VPWR, 0.5) ;");
  return replaced(text, "    cell_footprint : \"demo__inv\" ;\n",
                  "    cell_footprint : \"demo__inv\" ;\n"
                  "    driver_waveform_fall : \"demo_fall\" ;\n"
                  "    driver_waveform_rise : \"demo_rise\" ;\n");
}

TEST(LibertyHeaderTest, ReadsDriverWaveforms) {
  auto library = readCase(waveformText());
  auto header = LibertyHeader::read(*library);
  ASSERT_EQ(header.driverWaveforms().size(), 2u);

  // Rows and indices in seconds, levels as written
  const auto& rise = header.findDriverWaveform("demo_rise");
  EXPECT_EQ(rise.name, "demo_rise");
  EXPECT_EQ(rise.templateName, "driver_waveform_template");
  ASSERT_EQ(rise.slews.size(), 2u);
  expectClose(rise.slews[0], 10e-12);
  expectClose(rise.slews[1], 100e-12);
  EXPECT_EQ(rise.levels, (std::vector<double>{0, 0.25, 1}));
  ASSERT_EQ(rise.times.size(), 6u);
  EXPECT_EQ(rise.times[0], 0);
  expectClose(rise.times[1], 4e-12);
  expectClose(rise.times[2], 20e-12);
  EXPECT_EQ(rise.times[3], 0);
  expectClose(rise.times[4], 35e-12);
  expectClose(rise.times[5], 150e-12);

  const auto& fall = header.findDriverWaveform("demo_fall");
  ASSERT_EQ(fall.slews.size(), 1u);
  expectClose(fall.slews[0], 20e-12);
  EXPECT_EQ(fall.levels, (std::vector<double>{0, 0.5, 0.75, 1}));
  ASSERT_EQ(fall.times.size(), 4u);
  expectClose(fall.times[2], 19e-12);
  expectClose(fall.times[3], 30e-12);
  EXPECT_THROW(header.findDriverWaveform("ramp"), LibertyError);

  // The template stays an ordinary template; the hand case without groups has none
  EXPECT_EQ(header.findTableTemplate("driver_waveform_template").variables,
            (std::vector<std::string>{"input_net_transition", "normalized_voltage"}));
  EXPECT_TRUE(LibertyHeader::read(*readCase(smallText())).driverWaveforms().empty());
}

TEST(LibertyHeaderTest, RejectsGarbledDriverWaveform) {
  const std::string rows = "\"0, 4, 20\", \\\n            \"0, 35, 150\"";
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"no index_1", withoutLine(risingWaveform, "index_1")},
      {"no index_2", withoutLine(risingWaveform, "index_2")},
      {"no name", withoutLine(risingWaveform, "driver_waveform_name")},
      {"empty name", replaced(risingWaveform, "\"demo_rise\"", "\"\"")},
      {"name given twice",
       replaced(risingWaveform, "    index_1", "    driver_waveform_name : x ;\n    index_1")},
      {"no values", replaced(risingWaveform, "    values (" + rows + ") ;\n", "")},
      {"row one short", replaced(risingWaveform, rows, "\"0, 4, 20\", \"0, 35\"")},
      {"row one over", replaced(risingWaveform, rows, "\"0, 4, 20\", \"0, 35, 150, 160\"")},
      {"ragged rows of the right count", replaced(risingWaveform, rows, "\"0, 4\", \"20, 0, 35, 150\"")},
      {"one row short", replaced(risingWaveform, rows, "\"0, 4, 20\"")},
      {"one row over", replaced(risingWaveform, rows, rows + ", \"0, 40, 160\"")},
      {"rows in one string", replaced(risingWaveform, rows, "\"0, 4, 20, 0, 35, 150\"")},
      {"garbled time", replaced(risingWaveform, "\"0, 35, 150\"", "\"0, 35x, 150\"")},
      {"time repeated", replaced(risingWaveform, "\"0, 35, 150\"", "\"0, 35, 35\"")},
      {"time falling", replaced(risingWaveform, "\"0, 4, 20\"", "\"4, 0, 20\"")},
      {"slews unordered", replaced(risingWaveform, "\"10, 100\"", "\"100, 10\"")},
      {"slews repeated", replaced(risingWaveform, "\"10, 100\"", "\"10, 10\"")},
      {"zero slew", replaced(risingWaveform, "\"10, 100\"", "\"0, 100\"")},
      {"levels unordered", replaced(risingWaveform, "\"0, 0.25, 1\"", "\"0, 1, 0.25\"")},
      {"levels from above 0", replaced(risingWaveform, "\"0, 0.25, 1\"", "\"0.01, 0.25, 1\"")},
      {"levels short of 1", replaced(risingWaveform, "\"0, 0.25, 1\"", "\"0, 0.25, 0.99\"")},
      {"levels past 1", replaced(risingWaveform, "\"0, 0.25, 1\"", "\"0, 0.25, 1.01\"")},
      {"simple index", replaced(risingWaveform, "index_1 (\"10, 100\")", "index_1 : 10")},
      {"unknown template", replaced(risingWaveform, "(driver_waveform_template)", "(del_1_7_7)")},
      {"template of delays", replaced(risingWaveform, "(driver_waveform_template)", "(delay_2x3)")},
      {"two names", replaced(risingWaveform, "(driver_waveform_template)",
                             "(driver_waveform_template, driver_waveform_template)")},
      {"unexpected attribute",
       replaced(risingWaveform, "    index_1", "    index_3 (\"1, 2\") ;\n    index_1")},
      {"unexpected group", replaced(risingWaveform, "    index_1", "    values (x) {\n    }\n    index_1")},
      {"name of the other group", replaced(risingWaveform, "\"demo_rise\"", "\"demo_fall\"")},
  };
  for (const auto& [name, rising] : cases) {
    SCOPED_TRACE(name);
    auto library = readCase(waveformText(rising));
    EXPECT_THROW(LibertyHeader::read(*library), LibertyError);
  }

  // A template with other variables
  auto library = readCase(replaced(waveformText(), "variable_2 : normalized_voltage", "variable_2 : time"));
  EXPECT_THROW(LibertyHeader::read(*library), LibertyError);

  // The accepted side: one row of two levels from 0 to 1, and times one step apart
  std::string accepted = replaced(risingWaveform, "\"10, 100\"", "\"10\"");
  accepted = replaced(accepted, "\"0, 0.25, 1\"", "\"0, 1\"");
  accepted = replaced(accepted, rows, "\"0, 1e-9\"");
  EXPECT_NO_THROW(LibertyHeader::read(*readCase(waveformText(accepted))));
}

// Cells of the hand case

class SmallCellTest : public ::testing::Test {
protected:
  void SetUp() override {
    library_ = LibertyReader::readFile(casePath("liberty/small.lib"));
    header_ = std::make_unique<LibertyHeader>(LibertyHeader::read(*library_));
  }

  KitCell readText(const std::string& text, const std::string& cellName) {
    library_ = LibertyReader::readText(text, "case.lib");
    header_ = std::make_unique<LibertyHeader>(LibertyHeader::read(*library_));
    return KitCell::readCell(*library_, cellName, *header_);
  }

  std::unique_ptr<LibertyGroup> library_;
  std::unique_ptr<LibertyHeader> header_;
};

TEST_F(SmallCellTest, ReadsInverter) {
  auto cell = KitCell::readCell(*library_, "demo__inv_1", *header_);
  EXPECT_EQ(cell.name(), "demo__inv_1");
  EXPECT_DOUBLE_EQ(cell.area(), 3.75);
  EXPECT_EQ(cell.footprint(), "demo__inv");
  EXPECT_FALSE(cell.latch());

  // Power pins
  ASSERT_EQ(cell.powerPins().size(), 3u);
  EXPECT_EQ(cell.powerPins()[0].name, "VGND");
  EXPECT_EQ(cell.powerPins()[0].pgType, "primary_ground");
  EXPECT_EQ(cell.powerPins()[0].relatedBiasPin, "VNB");
  EXPECT_EQ(cell.powerPins()[1].physicalConnection, "device_layer");
  EXPECT_EQ(cell.powerPins()[2].voltageName, "VPWR");
  EXPECT_EQ(cell.powerPins()[2].relatedBiasPin, "");

  // Input pin in farads
  const KitPin& input = cell.requirePin("A");
  EXPECT_EQ(input.direction, "input");
  expectClose(*input.capacitance, 2.0e-15);
  expectClose(*input.riseCapacitance, 2.1e-15);
  expectClose(*input.fallCapacitance, 1.9e-15);
  EXPECT_FALSE(input.maxCapacitance);
  EXPECT_EQ(input.relatedPowerPin, "VPWR");
  EXPECT_EQ(input.relatedGroundPin, "VGND");
  EXPECT_TRUE(input.timings.empty());

  // Output pin
  const KitPin& output = cell.requirePin("Y");
  EXPECT_EQ(output.function, "(!A)");
  EXPECT_FALSE(output.capacitance);
  expectClose(*output.maxCapacitance, 150e-15);
  ASSERT_EQ(output.timings.size(), 1u);
  const KitTiming& timing = output.timings[0];
  EXPECT_EQ(timing.relatedPin, "A");
  EXPECT_EQ(timing.timingSense, "negative_unate");
  EXPECT_EQ(timing.timingType, "combinational");
  EXPECT_EQ(timing.when, "");
  EXPECT_EQ(timing.tables.size(), 4u);

  // Indices from the table
  const KitTable* rise = timing.findTable("cell_rise");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->templateName, "delay_2x3");
  ASSERT_EQ(rise->index1.size(), 2u);
  expectClose(rise->index1[0], 10e-12);
  expectClose(rise->index1[1], 100e-12);
  ASSERT_EQ(rise->index2.size(), 3u);
  expectClose(rise->index2[0], 1e-15);
  expectClose(rise->index2[2], 100e-15);
  ASSERT_EQ(rise->values.size(), 6u);
  expectClose(rise->values[0], 1e-12);
  expectClose(rise->values[5], 6e-12);

  // Indices from the template
  const KitTable* fall = timing.findTable("cell_fall");
  ASSERT_NE(fall, nullptr);
  ASSERT_EQ(fall->index1.size(), 2u);
  expectClose(fall->index1[1], 2e-12);
  ASSERT_EQ(fall->index2.size(), 3u);
  expectClose(fall->index2[1], 20e-15);
  expectClose(fall->values[3], 4.5e-12);

  // One index from each
  const KitTable* riseTransition = timing.findTable("rise_transition");
  ASSERT_NE(riseTransition, nullptr);
  expectClose(riseTransition->index1[0], 3e-12);
  expectClose(riseTransition->index2[2], 30e-15);

  // Scalar
  const KitTable* fallTransition = timing.findTable("fall_transition");
  ASSERT_NE(fallTransition, nullptr);
  EXPECT_TRUE(fallTransition->index1.empty());
  EXPECT_TRUE(fallTransition->index2.empty());
  ASSERT_EQ(fallTransition->values.size(), 1u);
  expectClose(fallTransition->values[0], 42e-12);

  EXPECT_EQ(cell.findPin("B"), nullptr);
  EXPECT_THROW(cell.requirePin("B"), Error);
}

TEST_F(SmallCellTest, ReadsLatchConstraints) {
  auto cell = KitCell::readCell(*library_, "demo__latch_1", *header_);
  ASSERT_TRUE(cell.latch());
  EXPECT_EQ(cell.latch()->names, (std::vector<std::string>{"IQ", "IQ_N"}));
  EXPECT_EQ(cell.latch()->enable, "!GATE_N");
  EXPECT_EQ(cell.latch()->dataIn, "D");

  const KitPin& data = cell.requirePin("D");
  ASSERT_EQ(data.timings.size(), 1u);
  const KitTiming& hold = data.timings[0];
  EXPECT_EQ(hold.relatedPin, "GATE_N");
  EXPECT_EQ(hold.timingType, "hold_rising");
  EXPECT_EQ(hold.timingSense, "");

  const KitTable* rise = hold.findTable("rise_constraint");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->variables, (std::vector<std::string>{"related_pin_transition"}));
  ASSERT_EQ(rise->index1.size(), 2u);
  expectClose(rise->index1[0], 5e-12);
  EXPECT_TRUE(rise->index2.empty());
  expectClose(rise->values[0], -3.5e-12);

  const KitTable* fall = hold.findTable("fall_constraint");
  ASSERT_NE(fall, nullptr);
  expectClose(fall->index1[1], 70e-12);
}

TEST_F(SmallCellTest, ReadsDriverWaveformNames) {
  auto cell = readText(waveformText(), "demo__inv_1");
  EXPECT_EQ(cell.driverWaveformRise(), "demo_rise");
  EXPECT_EQ(cell.driverWaveformFall(), "demo_fall");
  auto latch = readText(waveformText(), "demo__latch_1");
  EXPECT_EQ(latch.driverWaveformRise(), "");
  EXPECT_EQ(latch.driverWaveformFall(), "");
}

TEST_F(SmallCellTest, RejectsUnknownDriverWaveformName) {
  const std::string text = waveformText();
  const std::string rise = "driver_waveform_rise : \"demo_rise\"";
  const std::string fall = "driver_waveform_fall : \"demo_fall\"";
  EXPECT_THROW(readText(replaced(text, rise, "driver_waveform_rise : \"nokit\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, fall, "driver_waveform_fall : \"ramp\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, fall, "driver_waveform_fall : \"\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, fall, fall + " ;\n    driver_waveform_fall : \"demo_rise\""), "demo__inv_1"),
               LibertyError);

  // Names in a library without groups
  const std::string footprint = "    cell_footprint : \"demo__inv\" ;\n";
  const std::string named =
      replaced(smallText(), footprint, footprint + "    driver_waveform_rise : \"ramp\" ;\n");
  EXPECT_THROW(readText(named, "demo__inv_1"), LibertyError);
}

TEST_F(SmallCellTest, RejectsMissingCell) {
  EXPECT_THROW(KitCell::readCell(*library_, "demo__nand2_1", *header_), LibertyError);
}

TEST_F(SmallCellTest, RejectsValueCountsOffByOne) {
  const std::string text = smallText();
  const std::string rows = "\"1, 2, 3\", \\\n                  \"4, 5, 6\"";
  EXPECT_THROW(readText(replaced(text, rows, "\"1, 2, 3\", \"4, 5\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, rows, "\"1, 2, 3\", \"4, 5, 6, 7\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, rows, "\"1, 2, 3\""), "demo__inv_1"), LibertyError);

  // Row lengths that add up to the right count
  EXPECT_THROW(readText(replaced(text, rows, "\"1, 2\", \"3, 4, 5, 6\""), "demo__inv_1"), LibertyError);

  // A single string of the full count is accepted, one short or one over is not
  EXPECT_NO_THROW(readText(replaced(text, rows, "\"1, 2, 3, 4, 5, 6\""), "demo__inv_1"));
  const std::string flat = "\"1.5, 2.5, 3.5, 4.5, 5.5, 6.5\"";
  EXPECT_THROW(readText(replaced(text, flat, "\"1.5, 2.5, 3.5, 4.5, 5.5\""), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(replaced(text, flat, "\"1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5\""), "demo__inv_1"),
               LibertyError);
  EXPECT_THROW(readText(replaced(text, "values (\"-3.5, 2\")", "values (\"-3.5\")"), "demo__latch_1"),
               LibertyError);
  EXPECT_THROW(readText(replaced(text, "values (\"42\")", "values (\"42, 43\")"), "demo__inv_1"),
               LibertyError);
}

TEST_F(SmallCellTest, RejectsBadTables) {
  const std::string text = smallText();

  // Unknown template
  EXPECT_THROW(readText(replaced(text, "cell_fall (delay_2x3)", "cell_fall (delay_9x9)"), "demo__inv_1"),
               LibertyError);

  // Index in neither table nor template
  EXPECT_THROW(readText(withoutLine(text, "index_1 (\"5, 50\")"), "demo__latch_1"), LibertyError);

  // Index out of order, and index_2 on a one-variable table
  EXPECT_THROW(readText(replaced(text, "index_1 (\"10, 100\")", "index_1 (\"100, 10\")"), "demo__inv_1"),
               LibertyError);
  EXPECT_THROW(readText(replaced(text, "index_1 (\"7, 70\")", "index_2 (\"7, 70\")"), "demo__latch_1"),
               LibertyError);

  // A garbled number
  EXPECT_THROW(readText(replaced(text, "\"7, 8, 9\"", "\"7, 8x, 9\""), "demo__inv_1"), LibertyError);

  // Missing timing_type and missing area
  EXPECT_THROW(readText(withoutLine(text, "timing_type : combinational"), "demo__inv_1"), LibertyError);
  EXPECT_THROW(readText(withoutLine(text, "area : 3.75"), "demo__inv_1"), LibertyError);
}

// The kit's Liberty files

class KitLibertyTest : public ::testing::Test {
protected:
  void SetUp() override { ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set"; }

  static const LibertyGroup& hdLibrary() {
    static std::unique_ptr<LibertyGroup> library =
        LibertyReader::readFile(KitLocation::find("sky130_fd_sc_hd").libertyFile("tt_025C_1v80"));
    return *library;
  }
};

TEST_F(KitLibertyTest, HdHeader) {
  auto header = LibertyHeader::read(hdLibrary());
  EXPECT_EQ(header.libraryName(), "sky130_fd_sc_hd__tt_025C_1v80");
  const auto& thresholds = header.thresholds();
  EXPECT_DOUBLE_EQ(thresholds.inputRise, 50);
  EXPECT_DOUBLE_EQ(thresholds.inputFall, 50);
  EXPECT_DOUBLE_EQ(thresholds.outputRise, 50);
  EXPECT_DOUBLE_EQ(thresholds.outputFall, 50);
  EXPECT_DOUBLE_EQ(thresholds.slewLowerRise, 20);
  EXPECT_DOUBLE_EQ(thresholds.slewLowerFall, 20);
  EXPECT_DOUBLE_EQ(thresholds.slewUpperRise, 80);
  EXPECT_DOUBLE_EQ(thresholds.slewUpperFall, 80);
  EXPECT_DOUBLE_EQ(header.slewDerate(), 1.0);
  EXPECT_EQ(header.units().time, "1ns");
  EXPECT_DOUBLE_EQ(header.units().timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(header.units().capacitiveLoadValue, 1.0);
  EXPECT_EQ(header.units().capacitiveLoadName, "pf");
  EXPECT_DOUBLE_EQ(header.units().capacitanceScale, 1e-12);
  EXPECT_EQ(header.units().leakagePower, "1nW");
  EXPECT_EQ(header.delayModel(), "table_lookup");
  EXPECT_EQ(header.defaultOperatingConditions(), "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(header.findOperatingConditions("tt_025C_1v80").voltage, 1.8);
  EXPECT_EQ(header.findTableTemplate("del_1_7_7").variables.size(), 2u);
  EXPECT_FALSE(header.voltageMap().empty());
}

// The kit's straight ramp: every row runs over slew / 0.6 from 0, to the rounding of the file
TEST_F(KitLibertyTest, HdRampWaveform) {
  const auto& library = hdLibrary();
  auto header = LibertyHeader::read(library);
  ASSERT_EQ(header.driverWaveforms().size(), 1u);
  const auto& ramp = header.findDriverWaveform("ramp");
  EXPECT_EQ(ramp.templateName, "driver_waveform_template");
  ASSERT_EQ(ramp.slews.size(), 8u);
  expectClose(ramp.slews.front(), 0.01e-9);
  expectClose(ramp.slews.back(), 1.5e-9);
  EXPECT_EQ(ramp.levels, (std::vector<double>{0, 0.5, 1}));
  ASSERT_EQ(ramp.times.size(), 24u);
  for (std::size_t row = 0; row < ramp.slews.size(); ++row) {
    SCOPED_TRACE(row);
    const double duration = ramp.slews[row] / 0.6;
    EXPECT_EQ(ramp.times[3 * row], 0);
    EXPECT_NEAR(ramp.times[3 * row + 1], duration / 2, 1e-5 * duration);
    EXPECT_NEAR(ramp.times[3 * row + 2], duration, 1e-5 * duration);
  }

  auto cell = KitCell::readCell(library, "sky130_fd_sc_hd__inv_1", header);
  EXPECT_EQ(cell.driverWaveformRise(), "ramp");
  EXPECT_EQ(cell.driverWaveformFall(), "ramp");
}

TEST_F(KitLibertyTest, HdInverterIndices) {
  const auto& library = hdLibrary();
  auto header = LibertyHeader::read(library);
  auto cell = KitCell::readCell(library, "sky130_fd_sc_hd__inv_1", header);
  EXPECT_DOUBLE_EQ(cell.area(), 3.7536);
  expectClose(*cell.requirePin("A").riseCapacitance, 0.00239e-12);

  const KitPin& output = cell.requirePin("Y");
  ASSERT_EQ(output.timings.size(), 1u);
  EXPECT_EQ(output.timings[0].timingSense, "negative_unate");
  for (const char* kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
    const KitTable* table = output.timings[0].findTable(kind);
    ASSERT_NE(table, nullptr) << kind;
    ASSERT_EQ(table->index1.size(), 7u);
    ASSERT_EQ(table->index2.size(), 7u);
    EXPECT_EQ(table->values.size(), 49u);
    expectClose(table->index1.front(), 0.01e-9);
    expectClose(table->index1.back(), 1.5e-9);
    expectClose(table->index2.front(), 0.0005e-12);
    expectClose(table->index2.back(), 0.181284e-12);
  }
  expectClose(output.timings[0].findTable("cell_rise")->values[0], 0.0203433e-9);
}

TEST_F(KitLibertyTest, HdLatchConstraints) {
  const auto& library = hdLibrary();
  auto header = LibertyHeader::read(library);
  auto cell = KitCell::readCell(library, "sky130_fd_sc_hd__dlxtn_1", header);
  ASSERT_TRUE(cell.latch());
  EXPECT_EQ(cell.latch()->enable, "!GATE_N");

  const KitPin& data = cell.requirePin("D");
  ASSERT_EQ(data.timings.size(), 2u);
  EXPECT_EQ(data.timings[0].timingType, "setup_rising");
  EXPECT_EQ(data.timings[1].timingType, "hold_rising");
  const KitTable* setup = data.timings[0].findTable("rise_constraint");
  ASSERT_NE(setup, nullptr);
  EXPECT_EQ(setup->index1.size(), 3u);
  EXPECT_EQ(setup->index2.size(), 3u);
  EXPECT_EQ(setup->values.size(), 9u);

  const KitPin& gate = cell.requirePin("GATE_N");
  ASSERT_EQ(gate.timings.size(), 1u);
  EXPECT_EQ(gate.timings[0].timingType, "min_pulse_width");
  const KitTable* pulse = gate.timings[0].findTable("fall_constraint");
  ASSERT_NE(pulse, nullptr);
  EXPECT_EQ(pulse->index1.size(), 3u);
  EXPECT_TRUE(pulse->index2.empty());
}

TEST_F(KitLibertyTest, HdReadTime) {
  auto path = KitLocation::find("sky130_fd_sc_hd").libertyFile("tt_025C_1v80");
  auto start = std::chrono::steady_clock::now();
  auto library = LibertyReader::readFile(path);
  std::chrono::duration<double> elapsed = std::chrono::steady_clock::now() - start;
  EXPECT_GT(library->findGroups("cell").size(), 400u);
  EXPECT_LT(elapsed.count(), 2.0);
  std::cout << "read " << path.filename().string() << " in " << elapsed.count() << " s\n";
}

TEST_F(KitLibertyTest, HdllGzipHeader) {
  auto library = LibertyReader::readFile(KitLocation::find("sky130_fd_sc_hdll").libertyFile("tt_025C_1v80"));
  auto header = LibertyHeader::read(*library);
  EXPECT_EQ(header.libraryName(), "sky130_fd_sc_hdll__tt_025C_1v80");
  EXPECT_DOUBLE_EQ(header.thresholds().inputRise, 50);
  EXPECT_DOUBLE_EQ(header.thresholds().slewLowerFall, 20);
  EXPECT_DOUBLE_EQ(header.thresholds().slewUpperRise, 80);
  EXPECT_DOUBLE_EQ(header.slewDerate(), 0.75);
  EXPECT_DOUBLE_EQ(header.units().timeScale, 1e-9);
  EXPECT_DOUBLE_EQ(header.units().capacitanceScale, 1e-12);

  // No driver waveform in the hdll file
  EXPECT_TRUE(header.driverWaveforms().empty());

  auto cell = KitCell::readCell(*library, "sky130_fd_sc_hdll__inv_1", header);
  EXPECT_EQ(cell.driverWaveformRise(), "");
  EXPECT_EQ(cell.driverWaveformFall(), "");
  const KitTable* rise = cell.requirePin("Y").timings.at(0).findTable("cell_rise");
  ASSERT_NE(rise, nullptr);
  EXPECT_EQ(rise->values.size(), rise->index1.size() * rise->index2.size());
}

// LEF

TEST(LefReaderTest, ReadsHandCase) {
  auto size = LefReader::readMacroSize(casePath("lef/small.lef"), "demo__inv_1");
  EXPECT_DOUBLE_EQ(size.width, 1.38);
  EXPECT_DOUBLE_EQ(size.height, 2.72);
  EXPECT_NEAR(size.area(), 3.7536, 1e-12);
}

TEST(LefReaderTest, RejectsMissingOrGarbledSize) {
  const std::string path = casePath("lef/small.lef");
  EXPECT_THROW(LefReader::readMacroSize(path, "demo__nosize_1"), Error);
  EXPECT_THROW(LefReader::readMacroSize(path, "demo__noby_1"), Error);
  EXPECT_THROW(LefReader::readMacroSize(path, "demo__twice_1"), Error);
  EXPECT_THROW(LefReader::readMacroSize(path, "demo__open_1"), Error);
  EXPECT_THROW(LefReader::readMacroSize(path, "demo__nand2_1"), Error);
  EXPECT_THROW(LefReader::readMacroSize(casePath("lef/absent.lef"), "demo__inv_1"), Error);
}

TEST(LefReaderTest, ReadsKitInverter) {
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  auto hd = KitLocation::find("sky130_fd_sc_hd");
  auto size = LefReader::readMacroSize(hd.lefFile(), "sky130_fd_sc_hd__inv_1");
  EXPECT_DOUBLE_EQ(size.width, 1.38);
  EXPECT_DOUBLE_EQ(size.height, 2.72);
  EXPECT_NEAR(size.area(), 3.7536, 1e-9);

  auto hdll = KitLocation::find("sky130_fd_sc_hdll");
  auto hdllSize = LefReader::readMacroSize(hdll.lefFile(), "sky130_fd_sc_hdll__inv_1");
  EXPECT_DOUBLE_EQ(hdllSize.height, 2.72);
}

}  // namespace
}  // namespace tavlo::kit
