// ----------------------------------------------------------------------------
// EnergyCheck.cpp
// Liberty internal power against direct runs
// ----------------------------------------------------------------------------
#include "check/EnergyCheck.h"

#include <algorithm>
#include <cmath>

#include "common/Error.h"
#include "common/TextFile.h"
#include "kit/KitCell.h"
#include "kit/LibertyHeader.h"
#include "kit/LibertyReader.h"
#include "measure/PointEnergy.h"
#include "measure/TableModel.h"
#include "run/ResultParser.h"

namespace tavlo::check {

namespace {

const char* kSlewVariable = "input_transition_time";
const char* kLoadVariable = "total_output_net_capacitance";

bool contains(const std::vector<std::string>& names, const std::string& name) {
  return std::find(names.begin(), names.end(), name) != names.end();
}

const ExpectedPowers* findExpected(const std::vector<ExpectedPowers>& expected, const std::string& cell) {
  for (const auto& entry : expected)
    if (entry.cell == cell)
      return &entry;
  return nullptr;
}

bool sensePositive(const measure::ArcSpec& arc) {
  if (arc.timingSense == "positive_unate")
    return true;
  if (arc.timingSense == "negative_unate")
    return false;
  throw Error("arc " + arc.relatedPin + " to " + arc.outputPin + " has sense " + arc.timingSense);
}

// One rise_power or fall_power of an internal_power group. The kit reader scales values as times, so that
// scale is undone here, and the writer gives energy in the voltage unit times the capacitive load unit.
PowerTableValues readPowerTable(const kit::LibertyGroup& group, const std::string& kind, bool outputPin,
                                const kit::LibertyHeader& header, const std::string& what) {
  auto tables = group.findGroups(kind);
  if (tables.size() != 1)
    throw Error(what + " has " + std::to_string(tables.size()) + " " + kind + " tables, not one");
  auto table = kit::KitCell::readTable(*tables[0], header);
  std::vector<std::string> variables{kSlewVariable};
  if (outputPin)
    variables.push_back(kLoadVariable);
  if (table.variables != variables)
    throw Error(what + " " + kind + " is not a table of " + (outputPin ? "slew and load" : "slew alone"));

  PowerTableValues values;
  values.slews = table.index1;
  values.loads = table.index2;
  const auto& units = header.units();
  double scale = units.voltageScale * units.capacitanceScale / units.timeScale;
  for (double value : table.values) {
    if (!std::isfinite(value))
      throw Error(what + " " + kind + " holds a value that is not finite");
    values.values.push_back(value * scale);
  }
  if (values.slews.size() < 2 || (outputPin && values.loads.size() < 2))
    throw Error(what + " " + kind + " has fewer than two points on an axis");
  return values;
}

InternalPowerGroup readGroup(const kit::LibertyGroup& group, const std::string& pin, const std::string& relatedPin,
                             bool outputPin, const kit::LibertyHeader& header, const std::string& what) {
  return {pin, relatedPin, readPowerTable(group, "rise_power", outputPin, header, what),
          readPowerTable(group, "fall_power", outputPin, header, what)};
}

// Centre of the middle and of the last interval of an axis
std::pair<double, double> unseenCentres(const std::vector<double>& axis, const std::string& name) {
  if (axis.size() < 3)
    throw Error("the " + name + " axis has " + std::to_string(axis.size()) +
                " points, and a middle interval apart from the last needs three");
  for (size_t index = 0; index < axis.size(); ++index) {
    if (!std::isfinite(axis[index]))
      throw Error("the " + name + " axis holds a value that is not finite");
    if (index > 0 && !(axis[index] > axis[index - 1]))
      throw Error("the " + name + " axis does not rise strictly");
  }
  size_t middle = (axis.size() - 2) / 2;
  size_t last = axis.size() - 2;
  return {0.5 * (axis[middle] + axis[middle + 1]), 0.5 * (axis[last] + axis[last + 1])};
}

}  // namespace

double PowerTableValues::findValue(double slew, double load) const {
  if (!loads.empty())
    return measure::TableModel(measure::TableAxis(kSlewVariable, slews), measure::TableAxis(kLoadVariable, loads),
                               values)
        .findValue(slew, load);

  // One row along the slew axis
  measure::TableAxis axis(kSlewVariable, slews);
  if (values.size() != slews.size())
    throw Error("a slew table holds " + std::to_string(values.size()) + " values for " +
                std::to_string(slews.size()) + " slews");
  size_t index = axis.findAxisIndex(slew);
  double fraction = (slew - slews[index]) / (slews[index + 1] - slews[index]);
  return values[index] + (values[index + 1] - values[index]) * fraction;
}

double EnergyComparison::error() const {
  if (!std::isfinite(liberty) || !std::isfinite(direct))
    throw Error(library + " " + corner + " " + cell + " " + pin + " " + edge +
                ": a Liberty or direct energy is not a finite number");
  return liberty - direct;
}

double EnergyComparison::bound() const { return EnergyCheck::bound(direct); }

bool EnergyComparison::passed() const { return std::fabs(error()) <= bound(); }

double EnergyCheck::bound(double direct) { return std::max(kShare * std::fabs(direct), kFloor); }

LibertyEnergies EnergyCheck::readLiberty(const std::filesystem::path& file,
                                         const std::vector<ExpectedPowers>& expected) {
  auto library = kit::LibertyReader::readFile(file);
  auto header = kit::LibertyHeader::read(*library);
  const std::string source = file.filename().string();
  LibertyEnergies result;

  // Header
  result.thresholds = deck::kitThresholds(header);
  result.voltage = header.nominalVoltage() * header.units().voltageScale;
  result.temperature = header.nominalTemperature();
  if (!(result.voltage > 0))
    throw Error(source + ": the nominal voltage is not positive");

  // Every written cell is expected
  for (const auto* group : library->findGroups("cell"))
    if (!findExpected(expected, group->name()))
      throw Error(source + " writes " + group->name() + ", which the run does not characterise");

  for (const auto& entry : expected) {
    const auto* cell = library->findGroup("cell", entry.cell);
    if (!cell)
      throw Error(source + " has no cell " + entry.cell);
    CellPowers powers;
    powers.cell = entry.cell;

    // One group per related pin on the output
    const auto* output = cell->findGroup("pin", entry.output);
    if (!output)
      throw Error(source + ": " + entry.cell + " has no output pin " + entry.output);
    std::vector<InternalPowerGroup> found;
    for (const auto* group : output->findGroups("internal_power")) {
      std::string what = source + ": " + entry.cell + " pin " + entry.output + " internal_power";
      auto related = group->findValue("related_pin");
      if (!related || related->empty())
        throw Error(what + " at line " + std::to_string(group->line()) + " has no related_pin");
      if (!contains(entry.relatedPins, *related))
        throw Error(what + " names related pin " + *related + ", which has no arc to the output");
      for (const auto& earlier : found)
        if (earlier.relatedPin == *related)
          throw Error(what + " gives related pin " + *related + " twice");
      found.push_back(readGroup(*group, entry.output, *related, true, header, what + " of " + *related));
    }
    for (const auto& pin : entry.relatedPins) {
      auto group = std::find_if(found.begin(), found.end(),
                                [&](const InternalPowerGroup& candidate) { return candidate.relatedPin == pin; });
      if (group == found.end())
        throw Error(source + ": " + entry.cell + " pin " + entry.output + " has no internal_power for related pin " +
                    pin);
      powers.outputGroups.push_back(*group);
    }

    // One group on each held input, none on the other inputs
    std::vector<InternalPowerGroup> inputs;
    for (const auto* pin : cell->findGroups("pin")) {
      if (pin->name() == entry.output)
        continue;
      auto groups = pin->findGroups("internal_power");
      std::string what = source + ": " + entry.cell + " pin " + pin->name() + " internal_power";
      if (!contains(entry.heldInputs, pin->name())) {
        if (!groups.empty())
          throw Error(what + " is written, and no state holds the output when the pin moves");
        continue;
      }
      if (groups.size() != 1 || std::any_of(inputs.begin(), inputs.end(), [&](const InternalPowerGroup& earlier) {
            return earlier.pin == pin->name();
          }))
        throw Error(what + " is not given exactly once");
      if (groups[0]->findValue("related_pin"))
        throw Error(what + " names a related_pin, which an input pin's group does not");
      inputs.push_back(readGroup(*groups[0], pin->name(), "", false, header, what));
    }
    for (const auto& pin : entry.heldInputs) {
      auto group = std::find_if(inputs.begin(), inputs.end(),
                                [&](const InternalPowerGroup& candidate) { return candidate.pin == pin; });
      if (group == inputs.end())
        throw Error(source + ": " + entry.cell + " input " + pin + " has no internal_power");
      powers.inputGroups.push_back(*group);
    }
    result.cells.push_back(powers);
  }
  return result;
}

EnergyVerdict EnergyCheck::judge(const std::vector<EnergyComparison>& comparisons) {
  EnergyVerdict verdict;
  double worstShare = 0;
  bool allPassed = true;
  for (size_t index = 0; index < comparisons.size(); ++index) {
    const auto& comparison = comparisons[index];
    double share = std::fabs(comparison.error()) / comparison.bound();
    if (!verdict.worst || share > worstShare) {
      verdict.worst = index;
      worstShare = share;
    }
    allPassed = allPassed && comparison.passed();
  }
  verdict.passed = !comparisons.empty() && allPassed;
  return verdict;
}

std::vector<UnseenPoint> EnergyCheck::unseenPoints(const std::vector<double>& slews, const std::vector<double>& loads) {
  auto slewCentres = unseenCentres(slews, "slew");
  auto loadCentres = unseenCentres(loads, "load");
  return {{slewCentres.first, loadCentres.first}, {slewCentres.second, loadCentres.second}};
}

std::vector<double> EnergyCheck::unseenSlews(const std::vector<double>& slews) {
  auto centres = unseenCentres(slews, "slew");
  return {centres.first, centres.second};
}

void EnergyCheck::requireOnAxis(const std::vector<double>& written, const std::vector<double>& derived,
                                const std::string& what) {
  for (double value : derived) {
    bool found = std::any_of(written.begin(), written.end(), [&](double candidate) {
      return std::fabs(candidate - value) <= kAxisTolerance * std::fabs(value);
    });
    if (!found)
      throw Error(what + " lacks " + formatNumber(value) + ", which the kit's axis and the slew scale give");
  }
}

deck::StimulusPoint EnergyCheck::planArcPoint(const measure::ArcSpec& arc, size_t state, const measure::KitArc& kit,
                                              const measure::CornerSetting& corner, const deck::Thresholds& thresholds,
                                              bool outputRises, double slew, double load) {
  deck::StimulusPoint point;

  // Edges and side levels
  point.voltage = corner.corner.voltage;
  point.outputRises = outputRises;
  point.inputRises = sensePositive(arc) == outputRises;
  point.slew = slew;
  point.load = load;
  point.sideLevels = arc.sideStates.at(state).levels;
  point.waveform = corner.waveform;

  // The characteriser's retry window, lengthened
  double edge = point.waveform.edge(slew, thresholds, point.inputRises).duration;
  auto window = measure::placeWindow(kit.tables[outputRises ? 0 : 1], kit.tables[outputRises ? 2 : 3], slew, load,
                                     corner.slewScale, outputRises ? corner.riseScale : corner.fallScale, edge,
                                     kCharacteriserRetry);
  point.start = window.start;
  point.stop = kLengthening * window.stop;
  point.maxStep = window.maxStep / kStepDivision;
  return point;
}

deck::StimulusPoint EnergyCheck::planHeldPoint(const measure::HeldState& state, const measure::KitArc& kit,
                                               const measure::CornerSetting& corner, const deck::Thresholds& thresholds,
                                               bool inputRises, double slew) {
  deck::StimulusPoint point;

  // Edge and held levels, the output on the kit's least load
  point.voltage = corner.corner.voltage;
  point.inputRises = inputRises;
  point.outputRises = false;
  point.outputHeld = true;
  point.slew = slew;
  point.load = kit.loads.front();
  point.sideLevels = state.levels;
  point.waveform = corner.waveform;

  // The retry window that either output edge would need, lengthened
  double edge = point.waveform.edge(slew, thresholds, inputRises).duration;
  auto rising = measure::placeWindow(kit.tables[0], kit.tables[2], slew, point.load, corner.slewScale,
                                     corner.riseScale, edge, kCharacteriserRetry);
  auto falling = measure::placeWindow(kit.tables[1], kit.tables[3], slew, point.load, corner.slewScale,
                                      corner.fallScale, edge, kCharacteriserRetry);
  point.start = std::max(rising.start, falling.start);
  point.stop = kLengthening * std::max(rising.stop, falling.stop);
  point.maxStep = std::min(rising.maxStep, falling.maxStep) / kStepDivision;
  return point;
}

double EnergyCheck::directEnergy(const run::PointResult& result, const deck::StimulusPoint& point) {
  return directPointEnergy(result, point).internal;
}

measure::PointEnergy EnergyCheck::directPointEnergy(const run::PointResult& result, const deck::StimulusPoint& point) {
  auto energy = measure::computeEnergy(measure::readEnergy(result, point.stop),
                                       {point.voltage, point.load, point.outputRises && !point.outputHeld, point.stop});
  if (!energy.settled)
    throw Error("point " + std::to_string(result.point) + ": the supply current is not static at the window's end, " +
                "its last share drew " + formatNumber(energy.tailExcess) + " J beyond leakage against " +
                formatNumber(energy.tailBound) + " J allowed");
  return energy;
}

}  // namespace tavlo::check
