// ----------------------------------------------------------------------------
// SlewPilotTest.cpp
// Pilot window choice and a second simulation of its slews
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "kit/KitLocation.h"
#include "measure/Characteriser.h"
#include "measure/SlewPilot.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"

using namespace tavlo;
using measure::PilotRung;

TEST(ResolvedSlew, HundredthOfTheWindowJustPasses) {
  EXPECT_DOUBLE_EQ(*measure::findResolvedSlew({{1e-6, true, 1e-8}}), 1e-8);
  EXPECT_FALSE(measure::findResolvedSlew({{1e-6, true, 0.99e-8}}).has_value());
}

TEST(ResolvedSlew, ShortestWindowInEitherOrder) {
  std::vector<PilotRung> ladder{{1e-7, true, 2.0e-8}, {1e-6, true, 2.1e-8}, {1e-5, true, 2.2e-8}};
  EXPECT_DOUBLE_EQ(*measure::findResolvedSlew(ladder), 2.0e-8);
  std::reverse(ladder.begin(), ladder.end());
  EXPECT_DOUBLE_EQ(*measure::findResolvedSlew(ladder), 2.0e-8);
}

TEST(ResolvedSlew, FailedOrUnresolvedWindowsGiveNothing) {
  EXPECT_FALSE(measure::findResolvedSlew({}).has_value());
  EXPECT_FALSE(measure::findResolvedSlew({{1e-7, false, 0}, {1e-3, true, 1e-6}}).has_value());
  EXPECT_DOUBLE_EQ(*measure::findResolvedSlew({{1e-7, false, 0}, {1e-6, true, 3e-8}}), 3e-8);
}

// Rise and fall slow down by 200000 and 50000 times, their mean by 157142.857
TEST(EdgeScales, EachEdgeOnItsOwn) {
  std::map<double, measure::PilotSlews> slews{{1.8, {1e-10, 4e-11}}, {0.4, {2e-5, 2e-6}}};
  auto rise = measure::SlewPilot::edgeScales(slews, 1.8, true);
  auto fall = measure::SlewPilot::edgeScales(slews, 1.8, false);
  EXPECT_DOUBLE_EQ(rise.at(0.4), 200000);
  EXPECT_DOUBLE_EQ(fall.at(0.4), 50000);
  EXPECT_DOUBLE_EQ(rise.at(1.8), 1);
  EXPECT_DOUBLE_EQ(fall.at(1.8), 1);
  EXPECT_NEAR(measure::SlewPilot::scales(slews, 1.8).at(0.4), 157142.857, 0.001);
}

TEST(EdgeScales, ExchangedEdgesExchangeTheScales) {
  std::map<double, measure::PilotSlews> slews{{1.8, {4e-11, 1e-10}}, {0.4, {2e-6, 2e-5}}};
  EXPECT_DOUBLE_EQ(measure::SlewPilot::edgeScales(slews, 1.8, true).at(0.4), 50000);
  EXPECT_DOUBLE_EQ(measure::SlewPilot::edgeScales(slews, 1.8, false).at(0.4), 200000);
}

TEST(EdgeScales, MissingReferenceOrSlewFails) {
  std::map<double, measure::PilotSlews> slews{{0.4, {2e-5, 2e-6}}, {0.6, {2e-7, 2e-8}}};
  EXPECT_THROW(measure::SlewPilot::edgeScales(slews, 1.8, true), Error);
  slews[1.8] = {1e-10, 0};
  EXPECT_NO_THROW(measure::SlewPilot::edgeScales(slews, 1.8, true));
  EXPECT_THROW(measure::SlewPilot::edgeScales(slews, 1.8, false), Error);
  slews[1.8] = {1e-10, 4e-11};
  slews[0.6].rise = 0;
  EXPECT_THROW(measure::SlewPilot::edgeScales(slews, 1.8, true), Error);
  EXPECT_NO_THROW(measure::SlewPilot::edgeScales(slews, 1.8, false));
}

// The pilot's fanout-of-four slews at 1.80 V against a deck written here by hand, with a fixed 2 ns window and a
// step of 0.2 ps. The two edges differ by far more than the tolerance, so exchanged edges would fail.
TEST(SlewPilot, SecondSimulationAt1v80) {
  auto folder = std::filesystem::temp_directory_path() / ("tavlo_pilot_" + std::to_string(::getpid()));
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  std::string cell = location.cellName("inv_1");
  auto netlist = netlist::NetlistPreparer(spice, folder / "netlists").prepare(cell);
  run::SpiceRunner runner(folder / "work", folder / "cache", 2);

  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  deck::CircuitSetting circuit{location.modelLibrary(), "tt", netlist, 25};
  measure::SlewPilot pilot(runner, std::filesystem::path(TAVLO_SOURCE_DIR) / "templates", circuit, thresholds);
  auto slews = pilot.measure("pilot_test", cell, spice.subcircuit(cell).ports, {1.8}, 1e-11).at(1.8);

  std::string text = "* hand-written fanout-of-four check\n";
  text += ".lib \"" + location.modelLibrary().string() + "\" tt\n";
  text += ".include \"" + netlist.string() + "\"\n";
  text += ".option gmin=1e-15\n.temp 25\nvdd vdd 0 1.8\n";
  text += "va a 0 pwl(0 0 100p 0 116.667p 1.8)\n";
  text += "xd a 0 0 vdd vdd y " + cell + "\n";
  for (int copy = 1; copy <= 4; ++copy)
    text += "xl" + std::to_string(copy) + " y 0 0 vdd vdd z" + std::to_string(copy) + " " + cell + "\n";
  text += ".control\n";
  text += "tran 0.2p 2n 0 0.2p\n";
  text += "meas tran fall trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n";
  text += "echo \"@ point=0 slew=$&fall\"\ndestroy all\n";
  text += "alter @va[pwl] = [ 0 1.8 100p 1.8 116.667p 0 ]\n";
  text += "tran 0.2p 2n 0 0.2p\n";
  text += "meas tran rise trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n";
  text += "echo \"@ point=1 slew=$&rise\"\ndestroy all\nquit\n.endc\n.end\n";
  auto outcome = runner.run({{"fanout_by_hand", text, 2}}, "test").at(0);
  ASSERT_FALSE(outcome.result.failed) << outcome.output;
  double fall = outcome.result.points.at(0).value("slew");
  double rise = outcome.result.points.at(1).value("slew");

  EXPECT_GT(std::fabs(rise - fall) / fall, 0.1);
  EXPECT_NEAR(slews.rise, rise, 0.02 * rise);
  EXPECT_NEAR(slews.fall, fall, 0.02 * fall);
  std::filesystem::remove_all(folder);
}

// Windows of NLDM points from made-up 1.80 V tables whose four corners all differ: delay 1, 2, 3, 4 ns and
// transition 2, 3, 4, 5 ns over slews 1 and 3 ns and loads 1 and 3 fF
namespace {

measure::TableModel madeUpTable(std::vector<double> values) {
  return {measure::TableAxis("input_net_transition", {1e-9, 3e-9}),
          measure::TableAxis("total_output_net_capacitance", {1e-15, 3e-15}), std::move(values)};
}

}  // namespace

TEST(PointWindow, EndTakesTheLongerEstimateAndStartAndStepTheMeanScale) {
  auto delay = madeUpTable({1e-9, 2e-9, 3e-9, 4e-9});
  auto transition = madeUpTable({2e-9, 3e-9, 4e-9, 5e-9});

  // By hand at scale 1000, slew 2 us, load 2 fF: the table at 2 ns and 2 fF gives 2.5 ns and 3.5 ns
  auto mean = measure::placeWindow(delay, transition, 2e-6, 2e-15, 1000, 1000, 1e-6, 1);
  EXPECT_NEAR(mean.start, 0.05 * 1e-6 + 0.5 * 3.5e-6, 1e-15);
  EXPECT_NEAR(mean.maxStep, 3.5e-6 / 50, 1e-15);
  EXPECT_NEAR(mean.stop, mean.start + 1e-6 + 3 * (2.5e-6 + 3.5e-6), 1e-15);

  // A slower output edge lengthens the end alone; a faster one leaves it as the mean scale puts it
  auto slower = measure::placeWindow(delay, transition, 2e-6, 2e-15, 1000, 2000, 1e-6, 1);
  auto faster = measure::placeWindow(delay, transition, 2e-6, 2e-15, 1000, 500, 1e-6, 1);
  EXPECT_GT(slower.stop, mean.stop);
  EXPECT_DOUBLE_EQ(slower.start, mean.start);
  EXPECT_DOUBLE_EQ(slower.maxStep, mean.maxStep);
  EXPECT_DOUBLE_EQ(faster.stop, mean.stop);

  // At scale 2000 the table is read at 1 ns, its first row: 1.5 ns and 2.5 ns
  EXPECT_NEAR(slower.stop, slower.start + 1e-6 + 3 * 2000 * (1.5e-9 + 2.5e-9), 1e-15);
  auto longer = measure::placeWindow(delay, transition, 2e-6, 2e-15, 1000, 2000, 1e-6, 4);
  EXPECT_NEAR(longer.stop - longer.start, 4 * (slower.stop - slower.start), 1e-15);
  EXPECT_THROW(measure::placeWindow(delay, transition, 2e-6, 2e-15, 1000, 0, 1e-6, 1), Error);
}
