// ----------------------------------------------------------------------------
// PathCheckTest.cpp
// Paths check: design reader, path, Liberty, report, deck, judge
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check/PathDeck.h"
#include "check/PathJudge.h"
#include "check/PathLiberty.h"
#include "check/StaPathReport.h"
#include "check/StructuralDesign.h"
#include "check/TimedPath.h"
#include "common/Error.h"
#include "common/TextFile.h"

#include "MadeUpDriverShapes.h"

using namespace tavlo;
using namespace tavlo::check;

namespace {

const std::filesystem::path sourceFolder = TAVLO_SOURCE_DIR;
const std::filesystem::path casesFolder = std::filesystem::path(TAVLO_TEST_CASES) / "paths";

const std::string kInverter = "sky130_fd_sc_hd__inv_1";
const std::string kNand = "sky130_fd_sc_hd__nand2_1";
const std::string kBuffer = "sky130_fd_sc_hd__buf_1";

// Pins of the three sample cells, as their Liberty files give them
std::map<std::string, CellPins> samplePins(const std::string& library = "sky130_fd_sc_hd") {
  return {{library + "__inv_1", {{"A"}, "Y", {{"A", true}}}},
          {library + "__nand2_1", {{"A", "B"}, "Y", {{"A", true}, {"B", true}}}},
          {library + "__buf_1", {{"A"}, "X", {{"A", false}}}}};
}

StructuralDesign timedPathDesign() { return StructuralDesign::read(sourceFolder / "designs" / "timed_path.v"); }

// A one-module design around the given body
StructuralDesign designWith(const std::string& body) {
  return StructuralDesign::parse("module t (in, out);\n  input in;\n  output out;\n" + body + "endmodule\n", "case");
}

PathDelayRow row(const std::string& corner, double sta, double spice) {
  return {"sky130_fd_sc_hd", corner, "rise", sta, spice};
}

// The deck of the timed path with three made-up netlists, at 0.40 V with a slew derate of 0.75
PathDeck timedPathDeck() {
  auto design = timedPathDesign();
  std::map<std::string, CellNetlist> netlists = {
      {kInverter, {"../../netlists/" + kInverter + ".spice", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
      {kNand, {"../../netlists/" + kNand + ".spice", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
      {kBuffer, {"../../netlists/" + kBuffer + ".spice", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}}}};
  return PathDeck("paths_test", design, TimedPath(design, samplePins()), netlists);
}

std::string timedPathText(const PathStimulus& stimulus) {
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.75};
  return timedPathDeck().text(deck::DeckTemplate::load(sourceFolder / "templates" / "timed_path.sp"),
                              {"models.lib", "tt", 25, 0.4}, thresholds, stimulus);
}

// Time and voltage pairs of the PWL that the deck alters for one input edge
std::vector<std::pair<double, double>> inputPwl(const std::string& text, bool inputRises) {
  std::regex line("alter @vpath\\[pwl\\] = \\[ ([^\\]]+) \\]");
  std::vector<std::string> lists;
  for (auto match = std::sregex_iterator(text.begin(), text.end(), line); match != std::sregex_iterator(); ++match)
    lists.push_back((*match)[1]);
  if (lists.size() != 2)
    throw Error("the deck alters the input " + std::to_string(lists.size()) + " times, not twice");
  std::istringstream stream(lists[inputRises ? 0 : 1]);
  std::vector<std::pair<double, double>> pairs;
  double time = 0, volts = 0;
  while (stream >> time >> volts)
    pairs.emplace_back(time, volts);
  return pairs;
}

// What sta/path_delay.tcl printed for the one-inverter case
const std::string kStaOutput = "@ path edge=rise end=fall stages=1 delay=4.299999939e-11 slew=4.099999854e-11\n"
                               "@ path edge=fall end=rise stages=1 delay=5.799999717e-11 slew=6.100000069e-11\n"
                               "@ end\n";

}  // namespace

// Design reader

TEST(StructuralDesign, TimedPathHasSixteenStagesOnBothNandPins) {
  auto design = timedPathDesign();
  EXPECT_EQ(design.name(), "timed_path");
  EXPECT_EQ(design.inputs(), std::vector<std::string>{"in"});
  EXPECT_EQ(design.outputs(), std::vector<std::string>{"out"});
  EXPECT_EQ(design.cells(), (std::vector<std::string>{kInverter, kNand, kBuffer}));

  TimedPath path(design, samplePins());
  ASSERT_EQ(path.stages().size(), 16u);
  int enteredOnA = 0, enteredOnB = 0, buffers = 0, loaded = 0;
  for (const auto& stage : path.stages()) {
    if (stage.cell == kNand)
      (stage.pin == "A" ? enteredOnA : enteredOnB)++;
    buffers += stage.cell == kBuffer ? 1 : 0;
    loaded += stage.extraLoads > 0 ? 1 : 0;
  }
  EXPECT_GE(enteredOnA, 2);
  EXPECT_GE(enteredOnB, 2);
  EXPECT_GE(buffers, 2);
  EXPECT_GE(loaded, 3);
  EXPECT_EQ(path.stages().front().instance, "stage1");
  EXPECT_EQ(path.stages()[5].extraLoads, 2);
  EXPECT_EQ(path.stages().back().outputNet, "out");

  // Every side input is tied high
  for (const auto& instance : design.instances())
    for (const auto& connection : instance.connections)
      EXPECT_TRUE(connection.tie.value_or(true)) << instance.name << "." << connection.pin;
}

TEST(StructuralDesign, WrittenTextReadsBackTheSame) {
  auto design = timedPathDesign();
  auto again = StructuralDesign::parse(design.text(), "written");
  EXPECT_EQ(again.text(), design.text());
  ASSERT_EQ(again.instances().size(), design.instances().size());
  EXPECT_EQ(again.instances()[2].connections[0].pin, "A");
  EXPECT_TRUE(again.instances()[2].connections[0].tie.value_or(false));
  EXPECT_EQ(again.instances()[2].connections[1].net, "n2");
}

TEST(StructuralDesign, LibraryPrefixIsReplaced) {
  auto design = timedPathDesign().withLibrary("sky130_fd_sc_hd", "sky130_fd_sc_hdll");
  EXPECT_EQ(design.cells(), (std::vector<std::string>{"sky130_fd_sc_hdll__inv_1", "sky130_fd_sc_hdll__nand2_1",
                                                      "sky130_fd_sc_hdll__buf_1"}));
  EXPECT_EQ(design.text().find("sky130_fd_sc_hd__"), std::string::npos);
  EXPECT_THROW(timedPathDesign().withLibrary("nokit", "sky130_fd_sc_hdll"), Error);
}

TEST(StructuralDesign, CommentsAndListsAreRead) {
  auto design = StructuralDesign::parse("/* banner\n over lines */ module t (in, out); // header\n"
                                        "input in; output out; wire a, b;\n"
                                        "cell u1 (.A(in), .Y(a)); cell u2 (.A(a), .Y(b)); cell u3 (.A(b), .Y(out));\n"
                                        "endmodule // end\n",
                                        "case");
  EXPECT_EQ(design.wires(), (std::vector<std::string>{"a", "b"}));
  EXPECT_EQ(design.instances().size(), 3u);
}

TEST(StructuralDesign, AnythingOutsideTheSubsetThrows) {
  const std::vector<std::string> bodies = {
      "  assign out = in;\n",                                   // continuous assignment
      "  wire [1:0] bus;\n  cell u1 (.A(in), .Y(out));\n",      // bus
      "  cell u1 (in, out);\n",                                 // connection by position
      "  cell u1 (.A(in), .Y(out))\n",                          // no semicolon
      "  cell u1 (.A(nowhere), .Y(out));\n",                    // undeclared net
      "  cell u1 (.A(in), .A(in), .Y(out));\n",                 // pin twice
      "  cell u1 (.A(in), .Y(out));\n  cell u1 (.A(in), .Y(out));\n",  // instance twice
      "  cell u1 (.A(1'bx), .Y(out));\n",                       // unknown constant
      "  cell u1 (.A(2'b11), .Y(out));\n",                      // wide constant
      "  cell u1 (.A(in), .Y(out));\n  wire in;\n",             // port declared as a wire
      "  reg r;\n  cell u1 (.A(in), .Y(out));\n",               // reg
      "  cell #(1) u1 (.A(in), .Y(out));\n",                    // parameter
      "  cell u1 (.A(\\in ), .Y(out));\n",                      // escaped name
      "",                                                       // no instance
  };
  for (const auto& body : bodies)
    EXPECT_THROW(designWith(body), Error) << body;

  const std::vector<std::string> texts = {
      "",
      "module t (in, out);\n  input in;\n  output out;\n  cell u1 (.A(in), .Y(out));\n",       // no endmodule
      "module t (in, out);\n  input in;\n  cell u1 (.A(in), .Y(out));\nendmodule\n",           // out undeclared
      "module t (in);\n  input in;\n  output out;\n  cell u1 (.A(in), .Y(out));\nendmodule\n",  // not in header
      "module t (in, in);\n  input in;\n  cell u1 (.A(in), .Y(in));\nendmodule\n",            // header twice
      "module t (in, out);\n  input in;\n  output out;\n  cell u1 (.A(in), .Y(out));\nendmodule\nmodule u (a);\n"
      "  input a;\nendmodule\n",                                                               // second module
      "module t (in, out);\n  input in;\n  output out;\n  /* open comment\n  cell u1 (.A(in), .Y(out));\n"
      "endmodule\n",                                                                           // open comment
  };
  for (const auto& text : texts)
    EXPECT_THROW(StructuralDesign::parse(text, "case"), Error) << text;
}

TEST(StructuralDesign, ErrorNamesTheLine) {
  try {
    designWith("  cell u1 (.A(in), .Y(out));\n  assign out = in;\n");
    FAIL() << "no error for assign";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("case line 5"), std::string::npos) << error.what();
  }
}

TEST(StructuralDesign, MissingFileThrows) {
  EXPECT_THROW(StructuralDesign::read(casesFolder / "absent.v"), Error);
}

// Path tracing

TEST(TimedPath, EdgesFollowTheArcSenses) {
  TimedPath path(timedPathDesign(), samplePins());
  EXPECT_TRUE(path.outputRises(true));
  EXPECT_FALSE(path.outputRises(false));

  TimedPath one(StructuralDesign::read(casesFolder / "one_inverter.v"), samplePins());
  ASSERT_EQ(one.stages().size(), 1u);
  EXPECT_FALSE(one.outputRises(true));
  EXPECT_TRUE(one.outputRises(false));

  auto positive = samplePins();
  positive[kInverter].inverting["A"] = false;
  EXPECT_TRUE(TimedPath(StructuralDesign::read(casesFolder / "one_inverter.v"), positive).outputRises(true));
}

TEST(TimedPath, MalformedPathsThrow) {
  const std::string inv = kInverter + " ";
  const std::string nand = kNand + " ";
  const std::vector<std::string> bodies = {
      "  wire a;\n  " + nand + "u1 (.A(in), .B(a), .Y(out));\n  " + inv + "u2 (.A(in), .Y(a));\n",  // two live inputs
      "  wire a;\n  " + inv + "u1 (.A(a), .Y(out));\n",                                           // undriven net
      "  " + nand + "u1 (.A(1'b1), .B(1'b1), .Y(out));\n",                                        // every input tied
      "  " + inv + "u1 (.A(in), .Y(1'b0));\n",                                                     // tied output
      "  " + inv + "u1 (.A(in));\n",                                                               // output left open
      "  " + inv + "u1 (.A(in), .Y(out), .B(in));\n",                                              // pin the cell lacks
      "  " + inv + "u1 (.A(in), .Y(out));\n  " + inv + "u2 (.A(in), .Y(out));\n",                  // two drivers
      "  wire a, b;\n  " + inv + "u1 (.A(in), .Y(out));\n  " + inv + "u2 (.A(b), .Y(a));\n  " + inv +
          "u3 (.A(a), .Y(b));\n",                                                                  // load off the path
      "  wire a, b;\n  " + inv + "u1 (.A(in), .Y(a));\n  " + inv + "u2 (.A(a), .Y(out));\n  " + inv +
          "u3 (.A(a), .Y(b));\n  " + nand + "u4 (.A(b), .B(1'b1), .Y(unused));\n  wire unused;\n",  // load read
      "  wire a, spare;\n  " + inv + "u1 (.A(in), .Y(a));\n  " + inv + "u2 (.A(a), .Y(out));\n",  // unused wire
      "  " + inv + "u1 (.A(out), .Y(out));\n",                                                    // loop
      "  nokit__inv_1 u1 (.A(in), .Y(out));\n",                                                  // unknown cell
  };
  for (const auto& body : bodies)
    EXPECT_THROW(TimedPath(designWith(body), samplePins()), Error) << body;

  auto noArc = samplePins();
  noArc[kInverter].inverting.clear();
  EXPECT_THROW(TimedPath(StructuralDesign::read(casesFolder / "one_inverter.v"), noArc), Error);
}

// Liberty

TEST(PathLiberty, MiddleGridPointOfTheInverter) {
  auto liberty = PathLiberty::read(casesFolder / "small_inverter.lib", {kInverter}, kInverter);
  EXPECT_DOUBLE_EQ(liberty.inputSlew(), 0.1e-9);
  EXPECT_DOUBLE_EQ(liberty.outputLoad(), 0.005e-12);
  EXPECT_EQ(liberty.pointChoice(), kInverter + " A to Y cell_rise index_1[1] of 3 and index_2[1] of 3");
  EXPECT_DOUBLE_EQ(liberty.voltage(), 1.8);
  EXPECT_DOUBLE_EQ(liberty.temperature(), 25);
  EXPECT_DOUBLE_EQ(liberty.timeScale(), 1e-9);
  EXPECT_DOUBLE_EQ(liberty.capacitanceScale(), 1e-12);
  EXPECT_DOUBLE_EQ(liberty.thresholds().slewLowerRise, 0.2);
  EXPECT_DOUBLE_EQ(liberty.thresholds().slewUpperFall, 0.8);
  EXPECT_DOUBLE_EQ(liberty.thresholds().slewDerate, 1.0);
  const auto& pins = liberty.cells().at(kInverter);
  EXPECT_EQ(pins.inputs, std::vector<std::string>{"A"});
  EXPECT_EQ(pins.output, "Y");
  EXPECT_TRUE(pins.inverting.at("A"));
}

TEST(PathLiberty, MissingTruncatedOrIncompleteFileThrows) {
  EXPECT_THROW(PathLiberty::read(casesFolder / "absent.lib", {kInverter}, kInverter), Error);
  EXPECT_THROW(PathLiberty::read(casesFolder / "truncated_inverter.lib", {kInverter}, kInverter), Error);
  EXPECT_THROW(PathLiberty::read(casesFolder / "small_inverter.lib", {kInverter, kNand}, kInverter), Error);
  EXPECT_THROW(PathLiberty::read(casesFolder / "small_inverter.lib", {kInverter}, "nokit__inv_1"), Error);
}

// OpenSTA report

TEST(StaPathReport, ResultLinesAreRead) {
  auto report = StaPathReport::parse(kStaOutput);
  EXPECT_FALSE(report.rise.outputRises);
  EXPECT_TRUE(report.fall.outputRises);
  EXPECT_EQ(report.rise.stages, 1);
  EXPECT_DOUBLE_EQ(report.rise.delay, 4.299999939e-11);
  EXPECT_DOUBLE_EQ(report.fall.delay, 5.799999717e-11);
  EXPECT_DOUBLE_EQ(report.rise.slew, 4.099999854e-11);
  EXPECT_DOUBLE_EQ(report.fall.slew, 6.100000069e-11);
}

TEST(StaPathReport, AnyOtherLineThrows) {
  const std::string rise = "@ path edge=rise end=fall stages=1 delay=4.3e-11 slew=4.1e-11\n";
  const std::string fall = "@ path edge=fall end=rise stages=1 delay=5.8e-11 slew=6.1e-11\n";
  const std::vector<std::string> outputs = {
      "Warning 1245: small.lib line 108, unknown timing_sense positive_unate_and_more.\n" + kStaOutput,
      kStaOutput + "Error: something after the end\n",
      rise + fall,
      rise + "@ end\n",
      rise + rise + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=4.3e-11x slew=4.1e-11\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=-4.3e-11 slew=4.1e-11\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=0 delay=4.3e-11 slew=4.1e-11\n" + fall + "@ end\n",
      rise + "\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 slew=4.1e-11\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=4.3e-11\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=4.3e-11 slew=4.1e-11s\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=4.3e-11 slew=0\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 delay=4.3e-11 slew=-4.1e-11\n" + fall + "@ end\n",
      "@ path edge=rise end=fall stages=1 slew=4.1e-11 delay=4.3e-11\n" + fall + "@ end\n",
      "",
  };
  for (const auto& output : outputs)
    EXPECT_THROW(StaPathReport::parse(output), Error) << output;
  EXPECT_NO_THROW(StaPathReport::parse(rise + fall + "@ end\n"));
}

// Deck text

TEST(PathDeck, TimedPathDeckText) {
  auto design = timedPathDesign();
  TimedPath path(design, samplePins());
  std::map<std::string, CellNetlist> netlists = {
      {kInverter, {"../../netlists/" + kInverter + ".spice", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
      {kNand, {"../../netlists/" + kNand + ".spice", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
      {kBuffer, {"../../netlists/" + kBuffer + ".spice", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}}}};
  PathDeck deck("paths_test", design, path, netlists);
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.75};
  PathStimulus stimulus{6e-7, 2e-15, 1e-7, 2e-5, 1e-8};
  std::string text = deck.text(deck::DeckTemplate::load(sourceFolder / "templates" / "timed_path.sp"),
                               {"models.lib", "tt", 25, 0.4}, thresholds, stimulus);

  // Each netlist once, every instance once, ties on the rails
  std::regex include("\\.include \"([^\"]+)\"");
  std::vector<std::string> includes;
  for (auto match = std::sregex_iterator(text.begin(), text.end(), include); match != std::sregex_iterator(); ++match)
    includes.push_back((*match)[1]);
  EXPECT_EQ(includes, (std::vector<std::string>{"../../netlists/" + kInverter + ".spice",
                                                "../../netlists/" + kNand + ".spice",
                                                "../../netlists/" + kBuffer + ".spice"}));
  EXPECT_NE(text.find("xstage1 in vgnd vgnd vpwr vpwr n1 " + kInverter + "\n"), std::string::npos);
  EXPECT_NE(text.find("xstage2 n1 vpwr vgnd vgnd vpwr vpwr n2 " + kNand + "\n"), std::string::npos);
  EXPECT_NE(text.find("xstage3 vpwr n2 vgnd vgnd vpwr vpwr n3 " + kNand + "\n"), std::string::npos);
  EXPECT_NE(text.find("xstage5 n4 vgnd vgnd vpwr vpwr n5 " + kBuffer + "\n"), std::string::npos);
  EXPECT_NE(text.find("xextra6b n6 vgnd vgnd vpwr vpwr load6b " + kBuffer + "\n"), std::string::npos);
  EXPECT_NE(text.find("cload out 0 2e-15\n"), std::string::npos);
  EXPECT_NE(text.find("vvpwr vpwr 0 0.4\n"), std::string::npos);
  size_t instances = 0;
  for (size_t at = text.find("\nx"); at != std::string::npos; at = text.find("\nx", at + 1))
    ++instances;
  EXPECT_EQ(instances, design.instances().size());

  // Ramp of slew x derate / 60 %, both edges, output edge from the senses
  EXPECT_NE(text.find("alter @vpath[pwl] = [ 0 0 1e-07 0 8.5e-07 0.4 ]"), std::string::npos);
  EXPECT_NE(text.find("alter @vpath[pwl] = [ 0 0.4 1e-07 0.4 8.5e-07 0 ]"), std::string::npos);
  EXPECT_NE(text.find("meas tran tdelay trig v(in) val=0.2 rise=1 targ v(out) val=0.2 rise=1"), std::string::npos);
  EXPECT_NE(text.find("meas tran tdelay trig v(in) val=0.2 fall=1 targ v(out) val=0.2 fall=1"), std::string::npos);
  EXPECT_NE(text.find("echo \"@ deck=paths_test point=0 edge=rise delay=$&tdelay\""), std::string::npos);
  EXPECT_NE(text.find("echo \"@ deck=paths_test point=1 edge=fall delay=$&tdelay\""), std::string::npos);
  EXPECT_NE(text.find("tran 1e-08 2e-05 0 1e-08"), std::string::npos);
  EXPECT_EQ(text.find("{{"), std::string::npos);
}

// With the kit's ramp the deck is byte for byte what the deck wrote before the driver waveform came in
// (timed_path_ramp_deck.sp), so cached results of the kit corners stay valid
TEST(PathDeck, RampDeckIsTheTextWrittenBefore) {
  std::string before = readTextFile(casesFolder / "timed_path_ramp_deck.sp");
  PathStimulus stimulus{6e-7, 2e-15, 1e-7, 2e-5, 1e-8};
  EXPECT_EQ(timedPathText(stimulus), before);
  stimulus.waveform = deck::DriverWaveform::ramp();
  EXPECT_EQ(timedPathText(stimulus), before);
}

// Made-up shapes at a slew of 600 ns and a derate of 0.75: 20% to 80% takes 450 ns. The rising shape
// reaches its rail at -1.35 - 0.001 x (-1.2368 + 1.35) / 0.001 = -1.4632 slews and level 0.2 at -0.45, so
// 20% of the swing (0.08 V) comes 1.0132 x 450 = 455.94 ns after the edge starts at 100 ns. The falling
// shape starts at -1.25 - 0.088 = -1.338 and reaches level 0.2 at -0.55, so 0.32 V comes 0.788 x 450 =
// 354.6 ns after the start. The rising edge ends at 2.65 + 0.001 x 264.1 = 2.9141 slews, 4.3773 slews after
// its start.
TEST(PathDeck, ShapedWaveformWritesTheShapeCorners) {
  PathStimulus stimulus{6e-7, 2e-15, 1e-7, 2e-5, 1e-8};
  stimulus.waveform = deck::DriverWaveform::shaped(test::madeUpRisingShape(), test::madeUpFallingShape());
  std::string text = timedPathText(stimulus);
  auto rising = inputPwl(text, true);
  auto falling = inputPwl(text, false);
  size_t corners = deck::DriverShape::levels().size() + 2;
  ASSERT_EQ(rising.size(), corners + 1);
  ASSERT_EQ(falling.size(), corners + 1);
  auto pairAt = [](const std::vector<std::pair<double, double>>& pairs, double volts) {
    for (const auto& pair : pairs)
      if (std::fabs(pair.second - volts) < 1e-12)
        return pair;
    return std::pair<double, double>{-1, -1};
  };

  // Rails, the 20% point and the end of the rising edge
  EXPECT_EQ(rising[0], (std::pair<double, double>{0, 0}));
  EXPECT_EQ(rising[1], (std::pair<double, double>{1e-7, 0}));
  EXPECT_NEAR(pairAt(rising, 0.08).first, 1e-7 + 455.94e-9, 1e-15);
  EXPECT_NEAR(rising.back().first, 1e-7 + 4.3773 * 450e-9, 1e-15);
  EXPECT_DOUBLE_EQ(rising.back().second, 0.4);
  EXPECT_EQ(falling[1], (std::pair<double, double>{1e-7, 0.4}));
  EXPECT_NEAR(pairAt(falling, 0.32).first, 1e-7 + 354.6e-9, 1e-15);
  EXPECT_DOUBLE_EQ(falling.back().second, 0);

  // Delay still runs from the input's 50% point, and the window must hold the whole shaped edge, which the
  // ramp of 750 ns does not need
  EXPECT_NE(text.find("meas tran tdelay trig v(in) val=0.2 rise=1 targ v(out) val=0.2 rise=1"), std::string::npos);
  stimulus.stop = 1.5e-6;
  EXPECT_THROW(timedPathText(stimulus), Error);
  stimulus.waveform = deck::DriverWaveform::ramp();
  EXPECT_NO_THROW(timedPathText(stimulus));
}

TEST(PathDeck, NetsOrPortsThatDoNotFitThrow) {
  auto design = StructuralDesign::read(casesFolder / "one_inverter.v");
  TimedPath path(design, samplePins());
  CellNetlist inverter{"inv.spice", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}};
  EXPECT_NO_THROW(PathDeck("ok", design, path, {{kInverter, inverter}}));
  EXPECT_THROW(PathDeck("no_netlist", design, path, {}), Error);
  EXPECT_THROW(PathDeck("extra_port", design, path, {{kInverter, {"inv.spice", {"A", "B", "VGND", "VPWR", "Y"}}}}),
               Error);
  EXPECT_THROW(PathDeck("missing_port", design, path, {{kInverter, {"inv.spice", {"A", "VGND", "VPWR"}}}}), Error);

  auto clash = designWith("  wire Net, net;\n  " + kInverter + " u1 (.A(in), .Y(Net));\n  " + kInverter +
                          " u2 (.A(Net), .Y(net));\n  " + kInverter + " u3 (.A(net), .Y(out));\n");
  EXPECT_THROW(PathDeck("clash", clash, TimedPath(clash, samplePins()), {{kInverter, inverter}}), Error);
  auto rail = designWith("  wire vpwr;\n  " + kInverter + " u1 (.A(in), .Y(vpwr));\n  " + kInverter +
                         " u2 (.A(vpwr), .Y(out));\n");
  EXPECT_THROW(PathDeck("rail", rail, TimedPath(rail, samplePins()), {{kInverter, inverter}}), Error);

  // A window that ends inside the ramp
  PathDeck deck("short", design, path, {{kInverter, inverter}});
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "timed_path.sp");
  EXPECT_THROW(deck.text(deckTemplate, {"models.lib", "tt", 25, 1.8}, thresholds, {1e-10, 5e-15, 1e-11, 1e-10, 1e-12}),
               Error);
  EXPECT_THROW(deck.text(deckTemplate, {"models.lib", "tt", 25, 1.8}, thresholds, {1e-10, 5e-15, 1e-11, 1e-9, 0}),
               Error);
}

// Judge

TEST(PathJudge, BoundIsTenPercent) {
  EXPECT_TRUE(PathJudge::judge({row("tt_025C_1v80", 1.099, 1.0)}).passed);
  EXPECT_FALSE(PathJudge::judge({row("tt_025C_1v80", 1.101, 1.0)}).passed);
  EXPECT_TRUE(PathJudge::judge({row("tt_025C_1v80", 0.901, 1.0)}).passed);
  EXPECT_FALSE(PathJudge::judge({row("tt_025C_1v80", 0.899, 1.0)}).passed);
  EXPECT_NEAR(PathJudge::judge({row("tt_025C_1v80", 0.901, 1.0)}).worstError, 0.099, 1e-12);
}

TEST(PathJudge, WorstRowInEitherOrder) {
  std::vector<PathDelayRow> rows = {row("tt_025C_1v80", 1.02, 1.0), row("tt_025C_0v40", 0.93, 1.0)};
  auto verdict = PathJudge::judge(rows);
  ASSERT_TRUE(verdict.worst.has_value());
  EXPECT_EQ(rows[*verdict.worst].corner, "tt_025C_0v40");
  EXPECT_NEAR(verdict.worstError, 0.07, 1e-12);
  EXPECT_TRUE(verdict.passed);

  std::reverse(rows.begin(), rows.end());
  verdict = PathJudge::judge(rows);
  ASSERT_TRUE(verdict.worst.has_value());
  EXPECT_EQ(rows[*verdict.worst].corner, "tt_025C_0v40");
  EXPECT_NEAR(verdict.worstError, 0.07, 1e-12);

  // A miss anywhere fails, first or last
  std::vector<PathDelayRow> missed = {row("tt_025C_0v60", 1.2, 1.0), row("tt_025C_1v80", 1.0, 1.0)};
  EXPECT_FALSE(PathJudge::judge(missed).passed);
  std::reverse(missed.begin(), missed.end());
  EXPECT_FALSE(PathJudge::judge(missed).passed);
  EXPECT_EQ(missed[*PathJudge::judge(missed).worst].corner, "tt_025C_0v60");
}

TEST(PathJudge, NoRowsOrUnusableDelaysFail) {
  auto verdict = PathJudge::judge({});
  EXPECT_FALSE(verdict.passed);
  EXPECT_FALSE(verdict.worst.has_value());
  EXPECT_THROW(PathJudge::judge({row("tt_025C_1v80", 1.0, 0.0)}), Error);
  EXPECT_THROW(PathJudge::judge({row("tt_025C_1v80", -1.0, 1.0)}), Error);
  EXPECT_THROW(PathJudge::judge({row("tt_025C_1v80", std::nan(""), 1.0)}), Error);
}
