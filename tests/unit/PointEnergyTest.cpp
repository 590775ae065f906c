// ----------------------------------------------------------------------------
// PointEnergyTest.cpp
// Internal energy, static test and side-state means
// ----------------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "common/Error.h"
#include "measure/Characteriser.h"
#include "measure/HeldState.h"
#include "measure/PointEnergy.h"
#include "run/ResultParser.h"

using namespace tavlo;
using namespace tavlo::measure;

namespace {

// By hand: 0.40 V, 2 fF, a window of 100 us whose input crosses 50% at 20 us. The supply delivers 30 fA before
// the edge and 10 fA at the end, and 5 fC over the window.
EnergyReadings handReadings() {
  EnergyReadings readings;
  readings.inputHalfway = 2e-5;
  readings.charge = -5e-15;
  readings.startCurrent = -3e-14;
  readings.lateCurrent = -1e-14;
  readings.endCurrent = -1e-14;
  readings.tailCharge = -1e-19;  // exactly the end current over the last 10 us
  return readings;
}

EnergyWindow handWindow(bool outputRises) { return {0.4, 2e-15, outputRises, 1e-4}; }

// Supply 2 fJ; leakage 0.4 V x (30 fA x 20 us + 10 fA x 80 us) = 0.56 aJ; load 2 fF x 0.16 V^2 = 0.32 fJ
constexpr double kSupply = 2e-15;
constexpr double kLeakage = 5.6e-19;
constexpr double kLoad = 3.2e-16;

// A tail charge whose excess over the end current's leakage is the given energy
double tailChargeFor(double excess) { return -(excess / 0.4 + 1e-19); }

run::PointResult echoedPoint() {
  run::PointResult result;
  result.point = 3;
  result.fields = {{"deck", "test"},           {"point", "3"},
                   {"delay", "1e-06"},         {"transition", "2e-06"},
                   {"input_half", "2E-05"},    {"charge", "-5E-15"},
                   {"tail_charge", "-1E-19"},  {"start_current", "-3E-14"},
                   {"late_current", "-2E-14"}, {"end_current", "-1E-14"}};
  return result;
}

}  // namespace

TEST(PointEnergy, RisingOutputByHand) {
  auto energy = computeEnergy(handReadings(), handWindow(true));
  EXPECT_NEAR(energy.supply, kSupply, 1e-28);
  EXPECT_NEAR(energy.leakage, kLeakage, 1e-30);
  EXPECT_NEAR(energy.loadEnergy, kLoad, 1e-28);
  EXPECT_NEAR(energy.internal, kSupply - kLeakage - kLoad, 1e-28);
}

TEST(PointEnergy, FallingOutputHasNoLoadTerm) {
  auto energy = computeEnergy(handReadings(), handWindow(false));
  EXPECT_EQ(energy.loadEnergy, 0);
  EXPECT_NEAR(energy.internal, kSupply - kLeakage, 1e-28);
}

// The start current holds until the 50% point and the end current after it; exchanged currents or a moved
// 50% point give another leakage
TEST(PointEnergy, LeakageTakesEachCurrentOnItsSideOfTheHalfwayPoint) {
  auto exchanged = handReadings();
  std::swap(exchanged.startCurrent, exchanged.endCurrent);
  EXPECT_NEAR(computeEnergy(exchanged, handWindow(false)).leakage, 0.4 * (1e-14 * 2e-5 + 3e-14 * 8e-5), 1e-30);

  auto later = handReadings();
  later.inputHalfway = 6e-5;
  EXPECT_NEAR(computeEnergy(later, handWindow(false)).leakage, 0.4 * (3e-14 * 6e-5 + 1e-14 * 4e-5), 1e-30);
}

// ngspice's source current is negative while the supply delivers; a positive one is energy returned
TEST(PointEnergy, SourceCurrentSign) {
  auto returned = handReadings();
  returned.charge = 5e-15;
  returned.startCurrent = 3e-14;
  returned.endCurrent = 1e-14;
  returned.tailCharge = 1e-19;
  auto energy = computeEnergy(returned, handWindow(false));
  EXPECT_NEAR(energy.supply, -kSupply, 1e-28);
  EXPECT_NEAR(energy.leakage, -kLeakage, 1e-30);
  EXPECT_NEAR(energy.internal, -kSupply + kLeakage, 1e-28);
}

// The bound is 0.1% of the internal energy, here 1.68 aJ, on either side of zero
TEST(PointEnergy, StaticJustInsideAndJustPastTheBound) {
  double bound = 1e-3 * (kSupply - kLeakage - kLoad);
  for (double sign : {1.0, -1.0}) {
    auto readings = handReadings();
    readings.tailCharge = tailChargeFor(sign * 0.999 * bound);
    auto inside = computeEnergy(readings, handWindow(true));
    EXPECT_TRUE(inside.settled) << sign;
    EXPECT_NEAR(inside.tailBound, bound, 1e-30);
    EXPECT_NEAR(inside.tailExcess, sign * 0.999 * bound, 1e-25);

    readings.tailCharge = tailChargeFor(sign * 1.001 * bound);
    EXPECT_FALSE(computeEnergy(readings, handWindow(true)).settled) << sign;
  }
  EXPECT_TRUE(computeEnergy(handReadings(), handWindow(true)).settled);
}

// A small internal energy takes the 1e-19 J floor
TEST(PointEnergy, StaticFloorJustInsideAndJustPast) {
  auto readings = handReadings();
  readings.charge = -(kLeakage + 1e-17) / 0.4;  // internal 10 aJ on a falling output, whose 0.1% is 0.01 aJ
  readings.tailCharge = tailChargeFor(0.99e-19);
  auto inside = computeEnergy(readings, handWindow(false));
  EXPECT_NEAR(inside.internal, 1e-17, 1e-28);
  EXPECT_DOUBLE_EQ(inside.tailBound, 1e-19);
  EXPECT_TRUE(inside.settled);
  readings.tailCharge = tailChargeFor(1.01e-19);
  EXPECT_FALSE(computeEnergy(readings, handWindow(false)).settled);
}

TEST(PointEnergy, ReadsEchoedFields) {
  auto readings = readEnergy(echoedPoint(), 1e-4);
  EXPECT_DOUBLE_EQ(readings.inputHalfway, 2e-5);
  EXPECT_DOUBLE_EQ(readings.charge, -5e-15);
  EXPECT_DOUBLE_EQ(readings.tailCharge, -1e-19);
  EXPECT_DOUBLE_EQ(readings.startCurrent, -3e-14);
  EXPECT_DOUBLE_EQ(readings.lateCurrent, -2e-14);
  EXPECT_DOUBLE_EQ(readings.endCurrent, -1e-14);
}

TEST(PointEnergy, MissingOrGarbledFieldFails) {
  for (const std::string field :
       {"input_half", "charge", "tail_charge", "start_current", "late_current", "end_current"}) {
    auto missing = echoedPoint();
    missing.fields.erase(field);
    EXPECT_THROW(readEnergy(missing, 1e-4), Error) << field;

    auto garbled = echoedPoint();
    garbled.fields[field] = "-5E-15x";
    EXPECT_THROW(readEnergy(garbled, 1e-4), Error) << field;

    auto empty = echoedPoint();
    empty.fields[field] = "";
    EXPECT_THROW(readEnergy(empty, 1e-4), Error) << field;
  }

  // A 50% point outside the window
  auto outside = echoedPoint();
  outside.fields["input_half"] = "2E-04";
  EXPECT_THROW(readEnergy(outside, 1e-4), Error);
  outside.fields["input_half"] = "0";
  EXPECT_THROW(readEnergy(outside, 1e-4), Error);
}

// A failed energy measure leaves its echo empty, which fails the point as ngspice prints it
TEST(PointEnergy, FailedMeasureFailsThePoint) {
  std::string output =
      "Error: measure  iend  find(AT) : out of interval\n"
      "Error: &iend: no such variable.\n"
      " meas tran iend find i(vvpwr) at=1e-04 failed!\n"
      "@ deck=test point=0 delay=1e-06 transition=2e-06 input_half=2E-05 charge=-5E-15 tail_charge=-1E-19 "
      "start_current=-3E-14 end_current=\n";
  auto result = run::parseDeckOutput(output, 1);
  EXPECT_FALSE(result.failed);
  ASSERT_EQ(result.points.count(0), 1u);
  EXPECT_TRUE(result.points.at(0).failed);
  EXPECT_THROW(readEnergy(result.points.at(0), 1e-4), Error);
}

TEST(PointEnergy, RefusesWindowWithoutSupplyOrHalfwayPoint) {
  EXPECT_THROW(computeEnergy(handReadings(), {0, 2e-15, true, 1e-4}), Error);
  EXPECT_THROW(computeEnergy(handReadings(), {0.4, 2e-15, true, 1e-5}), Error);
}

// Side states

TEST(StateEnergies, MeanLargestAndSmallestInEitherOrder) {
  std::vector<double> forward = {1.5e-16, -2e-17, 4.25e-16};
  std::vector<double> backward(forward.rbegin(), forward.rend());
  for (const auto& energies : {forward, backward}) {
    auto combined = combineStates(energies);
    EXPECT_NEAR(combined.mean, (1.5e-16 - 2e-17 + 4.25e-16) / 3, 1e-30);
    EXPECT_DOUBLE_EQ(combined.largest, 4.25e-16);
    EXPECT_DOUBLE_EQ(combined.smallest, -2e-17);
  }
  auto two = combineStates({3e-16, 1e-16});
  auto exchanged = combineStates({1e-16, 3e-16});
  EXPECT_DOUBLE_EQ(two.mean, 2e-16);
  EXPECT_DOUBLE_EQ(exchanged.mean, 2e-16);
  EXPECT_THROW(combineStates({}), Error);
}

// Related pins

namespace {

ArcResult madeUpArc(std::vector<double> slews, std::vector<double> loads, size_t states,
                    const std::function<double(double, double, bool)>& energy) {
  ArcResult arc;
  arc.complete = true;
  arc.slews = std::move(slews);
  arc.loads = std::move(loads);
  arc.spread.states = states;
  for (bool rising : {true, false})
    for (double slew : arc.slews)
      for (double load : arc.loads)
        arc.power[rising ? 0 : 1].push_back(energy(slew, load, rising));
  return arc;
}

}  // namespace

TEST(RelatedPinPower, ArcsOnOneGridWeighByTheirStates) {
  auto first = madeUpArc({1e-9, 2e-9}, {1e-15, 3e-15}, 1, [](double s, double l, bool r) {
    return (r ? 1 : -1) * (s * 1e-7 + l * 0.3);
  });
  auto second = madeUpArc({1e-9, 2e-9}, {1e-15, 3e-15}, 3, [](double s, double l, bool r) {
    return (r ? 2 : 5) * (s * 1e-7 + l * 0.3);
  });
  auto combined = combineRelatedArcs({&first, &second});
  EXPECT_FALSE(combined.interpolated);
  ASSERT_EQ(combined.power[0].size(), 4u);
  for (size_t index = 0; index < 4; ++index) {
    EXPECT_NEAR(combined.power[0][index], 0.25 * first.power[0][index] + 0.75 * second.power[0][index], 1e-30);
    EXPECT_NEAR(combined.power[1][index], 0.25 * first.power[1][index] + 0.75 * second.power[1][index], 1e-30);
  }

  // One arc alone comes out as it went in
  auto alone = combineRelatedArcs({&second});
  EXPECT_EQ(alone.power[0], second.power[0]);
  EXPECT_EQ(alone.power[1], second.power[1]);
}

// The second arc's single interval is its last, and the first arc's points lie inside it off its grid in
// both axes. Its table is bilinear with four unequal corners, so the lookup is exact.
TEST(RelatedPinPower, ArcOnAnotherGridByBilinearLookup) {
  auto plane = [](double s, double l, bool r) { return (r ? 1.0 : 0.5) * (1e-16 + 3e-8 * s + 0.2 * l + 4e6 * s * l); };
  auto first = madeUpArc({1.5e-9, 2.5e-9}, {1.2e-15, 2.6e-15}, 2, [](double, double, bool) { return 0.0; });
  auto second = madeUpArc({1e-9, 3e-9}, {1e-15, 3e-15}, 2, plane);
  auto combined = combineRelatedArcs({&first, &second});
  EXPECT_TRUE(combined.interpolated);
  EXPECT_EQ(combined.slews, first.slews);
  EXPECT_EQ(combined.loads, first.loads);
  for (bool rising : {true, false})
    for (size_t row = 0; row < 2; ++row)
      for (size_t column = 0; column < 2; ++column)
        EXPECT_NEAR(combined.power[rising ? 0 : 1][row * 2 + column],
                    0.5 * plane(first.slews[row], first.loads[column], rising), 1e-28)
            << rising << " " << row << " " << column;

  ArcResult incomplete = second;
  incomplete.complete = false;
  EXPECT_THROW(combineRelatedArcs({&first, &incomplete}), Error);
  EXPECT_THROW(combineRelatedArcs({}), Error);
}

// Held states

TEST(HeldStates, Nand2HoldsItsOutputWhenTheOtherInputIsLow) {
  LogicFunction nand("(!A) | (!B)");
  auto forA = findHeldStates(nand, {"A", "B"}, "A");
  ASSERT_EQ(forA.size(), 1u);
  EXPECT_EQ(forA[0].levels, (std::map<std::string, bool>{{"B", false}}));
  EXPECT_TRUE(forA[0].outputHigh);
  auto forB = findHeldStates(nand, {"A", "B"}, "B");
  ASSERT_EQ(forB.size(), 1u);
  EXPECT_EQ(forB[0].levels, (std::map<std::string, bool>{{"A", false}}));
}

TEST(HeldStates, InverterAndBufferHaveNone) {
  EXPECT_TRUE(findHeldStates(LogicFunction("(!A)"), {"A"}, "A").empty());
  EXPECT_TRUE(findHeldStates(LogicFunction("(A)"), {"A"}, "A").empty());
}

// B1 holds the output low with both A inputs high; A1 holds it in three of four states of A2 and B1
TEST(HeldStates, A21oiStatesCountedUp) {
  auto states = findHeldStates(LogicFunction("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2", "B1"}, "B1");
  ASSERT_EQ(states.size(), 1u);
  EXPECT_EQ(states[0].levels, (std::map<std::string, bool>{{"A1", true}, {"A2", true}}));
  EXPECT_FALSE(states[0].outputHigh);

  auto forA1 = findHeldStates(LogicFunction("(!A1&!B1) | (!A2&!B1)"), {"A1", "A2", "B1"}, "A1");
  ASSERT_EQ(forA1.size(), 3u);
  EXPECT_EQ(forA1[0].levels, (std::map<std::string, bool>{{"A2", false}, {"B1", false}}));
  EXPECT_TRUE(forA1[0].outputHigh);
  EXPECT_EQ(forA1[1].levels, (std::map<std::string, bool>{{"A2", false}, {"B1", true}}));
  EXPECT_EQ(forA1[2].levels, (std::map<std::string, bool>{{"A2", true}, {"B1", true}}));
}

TEST(HeldStates, RefusesUnknownOrRepeatedPins) {
  LogicFunction nand("(!A) | (!B)");
  EXPECT_THROW(findHeldStates(nand, {"A", "B"}, "C"), Error);
  EXPECT_THROW(findHeldStates(nand, {"A", "A", "B"}, "A"), Error);
  EXPECT_THROW(findHeldStates(nand, {"A"}, "A"), Error);
}

// A current falling as k / t: the late current at 75 us and the end current at 100 us differ by
// k (1 / 75 us - 1 / 100 us), and the drift is 0.4 V times k. The bound is the larger of 0.5% of the internal
// energy and 2e-19 J; here the internal energy is 2 fJ less 0.56 aJ less 0.32 fJ.
TEST(PointEnergy, FallingTailJustInsideAndJustPastItsBound) {
  double internal = kSupply - kLeakage - kLoad;
  double bound = 5e-3 * internal;
  for (double share : {0.999, 1.001}) {
    double k = share * bound / 0.4;
    auto readings = handReadings();
    readings.lateCurrent = readings.endCurrent - k * (1 / 7.5e-5 - 1 / 1e-4);
    auto energy = computeEnergy(readings, handWindow(true));
    EXPECT_NEAR(energy.drift, share * bound, 1e-9 * bound) << share;
    EXPECT_NEAR(energy.driftBound, bound, 1e-9 * bound) << share;
    EXPECT_EQ(energy.steady, share < 1) << share;
  }

  // The floor of 2e-19 J where 0.5% is smaller, and a current rising at the end judged alike
  auto small = handReadings();
  small.charge = -(kLeakage + kLoad + 2e-17) / 0.4;
  for (double share : {0.999, 1.001}) {
    small.lateCurrent = small.endCurrent + share * 2e-19 / 0.4 * (1 / 7.5e-5 - 1 / 1e-4);
    auto energy = computeEnergy(small, handWindow(true));
    EXPECT_NEAR(energy.driftBound, 2e-19, 1e-30);
    EXPECT_EQ(energy.steady, share < 1) << share;
  }
}

// A tail run continues the window to 1 ms: 1 fC more charge, and the leakage after the 50% point now taken at
// the tail's end current of 5 fA over 980 us. Supply 0.4 V x 6 fC = 2.4 fJ; leakage 0.4 V x (30 fA x 20 us +
// 5 fA x 980 us) = 2.2 aJ; load 0.32 fJ.
TEST(PointEnergy, TailRunJoinsTheFirstWindow) {
  TailReadings tail;
  tail.charge = -1e-15;
  tail.lateCurrent = -5e-15;
  tail.endCurrent = -5e-15;
  tail.tailCharge = -5e-15 * 1e-4;
  auto energy = computeEnergy(handReadings(), handWindow(true), tail, 1e-3);
  EXPECT_NEAR(energy.supply, 2.4e-15, 1e-27);
  EXPECT_NEAR(energy.leakage, 0.4 * (3e-14 * 2e-5 + 5e-15 * 9.8e-4), 1e-30);
  EXPECT_NEAR(energy.internal, 2.4e-15 - 0.4 * (3e-14 * 2e-5 + 5e-15 * 9.8e-4) - kLoad, 1e-27);
  EXPECT_TRUE(energy.settled);
  EXPECT_TRUE(energy.steady);

  // The tail's own end is judged: a current still falling there is not steady
  tail.lateCurrent = -5e-12;
  EXPECT_FALSE(computeEnergy(handReadings(), handWindow(true), tail, 1e-3).steady);

  // A tail that ends before the window does is refused
  EXPECT_THROW(computeEnergy(handReadings(), handWindow(true), tail, 5e-5), Error);
}

TEST(PointEnergy, TailRunFieldMissingOrGarbledFails) {
  run::PointResult result;
  result.point = 1;
  result.fields = {{"rest_charge", "-1E-15"}, {"tail_charge", "-5E-19"}, {"late_current", "-5E-15"},
                   {"end_current", "-5E-15"}};
  auto tail = readTail(result);
  EXPECT_DOUBLE_EQ(tail.charge, -1e-15);
  EXPECT_DOUBLE_EQ(tail.tailCharge, -5e-19);
  for (const std::string field : {"rest_charge", "tail_charge", "late_current", "end_current"}) {
    auto missing = result;
    missing.fields.erase(field);
    EXPECT_THROW(readTail(missing), Error) << field;
    auto garbled = result;
    garbled.fields[field] = "1E-15x";
    EXPECT_THROW(readTail(garbled), Error) << field;
  }
}

// The characteriser's own judgement of a power table at a cell centre: 1.5% of the simulated energy, or 0.01 fJ
// where that is larger, on either side
TEST(PowerMiss, JustInsideAndJustPastBothLimits) {
  for (double sign : {1.0, -1.0}) {
    EXPECT_FALSE((PowerMiss{1e-15 * (1 + sign * 0.0149), 1e-15}.missed())) << sign;
    EXPECT_TRUE((PowerMiss{1e-15 * (1 + sign * 0.0151), 1e-15}.missed())) << sign;
    EXPECT_FALSE((PowerMiss{0.2e-15 + sign * 0.0099e-15, 0.2e-15}.missed())) << sign;
    EXPECT_TRUE((PowerMiss{0.2e-15 + sign * 0.0101e-15, 0.2e-15}.missed())) << sign;
  }

  // A negative energy takes its magnitude
  EXPECT_FALSE((PowerMiss{-3.04e-15, -3e-15}.missed()));
  EXPECT_TRUE((PowerMiss{-3.05e-15, -3e-15}.missed()));
}
