// ----------------------------------------------------------------------------
// ShapedEdgeSimulationTest.cpp
// Second simulation of an NLDM point with an FO4 edge
// ----------------------------------------------------------------------------
#include <cmath>
#include <unistd.h>

#include <gtest/gtest.h>

#include "deck/DeckTemplate.h"
#include "deck/NldmDeck.h"
#include "kit/KitLocation.h"
#include "measure/DriverShapeTable.h"
#include "netlist/NetlistPreparer.h"
#include "netlist/SpiceLibrary.h"
#include "run/SpiceRunner.h"

using namespace tavlo;

namespace {

// The PWL of one edge written out by hand from the table's stage 4 times: the rails continue the first and
// last segments, the 20% to 80% time is the slew, and the source holds its rail until start
std::string edgeByHand(const measure::DriverEdgeRecord& record, double slew, double start, double volts, bool rising) {
  const auto& times = record.stages[1];
  const auto& levels = deck::DriverShape::levels();
  size_t last = times.size() - 1;
  double firstRail = times[0] - levels[0] * (times[1] - times[0]) / (levels[1] - levels[0]);
  double lastRail = times[last] + (1 - levels[last]) * (times[last] - times[last - 1]) / (levels[last] - levels[last - 1]);
  auto voltage = [&](double level) { return rising ? level * volts : (1 - level) * volts; };
  auto time = [&](double normalized) { return start + (normalized - firstRail) * slew; };

  char pair[64];
  std::string text = "pwl(0 " + std::to_string(voltage(0));
  std::snprintf(pair, sizeof pair, " %.12g %.12g", time(firstRail), voltage(0));
  text += pair;
  for (size_t index = 0; index < times.size(); ++index) {
    std::snprintf(pair, sizeof pair, " %.12g %.12g", time(times[index]), voltage(levels[index]));
    text += pair;
  }
  std::snprintf(pair, sizeof pair, " %.12g %.12g)", time(lastRail), voltage(1));
  return text + pair;
}

}  // namespace

// One point of hd inv_1 at 0.40 V per input edge, from the NLDM deck and from a deck written here. The rising
// and falling inputs give delays far apart, so exchanged shapes or edges would fail.
TEST(ShapedEdgeSimulation, NldmPointAgainstHandWrittenDeck) {
  auto folder = std::filesystem::temp_directory_path() / ("tavlo_shaped_" + std::to_string(::getpid()));
  auto location = kit::KitLocation::find("sky130_fd_sc_hd");
  netlist::SpiceLibrary spice(location.netlistFile());
  std::string cell = location.cellName("inv_1");
  auto netlist = netlist::NetlistPreparer(spice, folder / "netlists").prepare(cell);
  run::SpiceRunner runner(folder / "work", folder / "cache", 2);
  auto include = run::SpiceRunner::includePath(netlist, folder / "work");

  auto driver = measure::DriverShapeTable::read(std::filesystem::path(TAVLO_TEST_CASES) / "driver" / "driver_good.csv")
                    .at(0);
  deck::Thresholds thresholds{0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0};
  const double volts = 0.4, slew = 1.2e-5, load = 4.5e-15, start = 4e-6, stop = 2.4e-4, step = 5e-8;

  std::vector<deck::StimulusPoint> points;
  for (bool inputRises : {true, false}) {
    deck::StimulusPoint point;
    point.id = int(points.size());
    point.voltage = volts;
    point.slew = slew;
    point.load = load;
    point.inputRises = inputRises;
    point.outputRises = !inputRises;
    point.start = start;
    point.stop = stop;
    point.maxStep = step;
    point.waveform = driver.waveform();
    points.push_back(point);
  }
  deck::NldmDeck nldm("shaped_point", cell, spice.subcircuit(cell).ports, {"A"}, "A", "Y");
  auto deckTemplate = deck::DeckTemplate::load(std::filesystem::path(TAVLO_SOURCE_DIR) / "templates" / "nldm_arc.sp");
  std::string generated =
      nldm.arcText(deckTemplate, {location.modelLibrary(), "tt", include, 25}, thresholds, points);

  std::vector<run::DeckJob> jobs{{"shaped_point", generated, 2}};
  for (bool inputRises : {true, false}) {
    const auto& record = inputRises ? driver.rise : driver.fall;
    std::string text = "* hand-written inverter point with an FO4 edge\n";
    text += ".lib \"" + location.modelLibrary().string() + "\" tt\n";
    text += ".include \"" + include.string() + "\"\n";
    text += ".option gmin=1e-15 method=gear chgtol=1e-18\n.temp 25\n";
    text += "vp p 0 0.4\nvn n 0 0\n";
    text += "va a 0 " + edgeByHand(record, slew, start, volts, inputRises) + "\n";
    text += "xd a n n p p y " + cell + "\ncy y 0 4.5f\n";
    text += ".control\ntran 5e-8 2.4e-4 0 5e-8\n";
    std::string in = inputRises ? "rise=1" : "fall=1";
    std::string out = inputRises ? "fall=1" : "rise=1";
    text += "meas tran d trig v(a) val=0.2 " + in + " targ v(y) val=0.2 " + out + "\n";
    text += inputRises ? "meas tran s trig v(y) val=0.32 fall=1 targ v(y) val=0.08 fall=1\n"
                       : "meas tran s trig v(y) val=0.08 rise=1 targ v(y) val=0.32 rise=1\n";
    text += "echo \"@ point=0 delay=$&d transition=$&s\"\nquit\n.endc\n.end\n";
    jobs.push_back({std::string("by_hand_") + (inputRises ? "rise" : "fall"), text, 1});
  }
  auto outcomes = runner.run(jobs, "test");
  for (const auto& outcome : outcomes)
    ASSERT_FALSE(outcome.result.failed) << outcome.output;

  for (int point = 0; point < 2; ++point) {
    SCOPED_TRACE(point == 0 ? "rising input" : "falling input");
    const auto& mine = outcomes[0].result.points.at(point);
    const auto& hand = outcomes[1 + point].result.points.at(0);
    EXPECT_NEAR(mine.value("delay"), hand.value("delay"), 1e-3 * hand.value("delay"));
    EXPECT_NEAR(mine.value("transition"), hand.value("transition"), 1e-3 * hand.value("transition"));
  }
  double riseDelay = outcomes[1].result.points.at(0).value("delay");
  double fallDelay = outcomes[2].result.points.at(0).value("delay");
  EXPECT_GT(std::fabs(riseDelay - fallDelay) / std::min(riseDelay, fallDelay), 0.1);
  std::filesystem::remove_all(folder);
}
