// ----------------------------------------------------------------------------
// DeviceSpread.cpp
// On-current spread of single devices per variation
// ----------------------------------------------------------------------------
#include "variation/DeviceSpread.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/Error.h"
#include "common/TextFile.h"
#include "deck/DeckText.h"
#include "variation/SamplePlan.h"

namespace tavlo::variation {

namespace {

constexpr const char* kModelPrefix = "sky130_fd_pr__";

bool positiveFinite(double value) { return std::isfinite(value) && value > 0; }

void requireCurrent(const std::string& device, double current) {
  if (!positiveFinite(current))
    throw Error("on-current of " + device + " is not a positive number: " + formatNumber(current) + " A");
}

}  // namespace

std::string SpreadDevice::key() const {
  std::string prefix = kModelPrefix;
  if (model.compare(0, prefix.size(), prefix) != 0 || model.size() == prefix.size())
    throw Error("device model " + model + " does not begin with " + prefix);
  return model.substr(prefix.size());
}

std::string variationLabel(SpreadVariation variation) {
  switch (variation) {
    case SpreadVariation::None:
      return "none";
    case SpreadVariation::Global:
      return "global";
    case SpreadVariation::Mismatch:
      return "mismatch";
    case SpreadVariation::Both:
      return "both";
  }
  throw Error("unknown spread variation");
}

SpreadRow SpreadRow::fromCurrents(const std::string& device, SpreadVariation variation,
                                  const std::vector<double>& currents) {
  if (currents.size() < 2)
    throw Error("spread of " + device + " under " + variationLabel(variation) + " needs two currents or more, not " +
                std::to_string(currents.size()));
  for (double current : currents)
    requireCurrent(device, current);

  // Least, greatest, and the sum of offsets from the first current
  SpreadRow row;
  row.device = device;
  row.variation = variation;
  row.samples = int(currents.size());
  const double first = currents.front();
  row.least = row.greatest = first;
  double offsets = 0;
  for (double current : currents) {
    row.least = std::min(row.least, current);
    row.greatest = std::max(row.greatest, current);
    row.varies = row.varies || current != first;
    offsets += current - first;
  }

  // Mean and the sum of squares about it, both from the offsets, so that equal currents give sigma 0 exactly
  double meanOffset = offsets / row.samples;
  row.mean = first + meanOffset;
  double squares = 0;
  for (double current : currents) {
    double deviation = current - first - meanOffset;
    squares += deviation * deviation;
  }
  row.sigma = std::sqrt(squares / (row.samples - 1));
  row.sigmaOverMean = row.sigma / row.mean;
  return row;
}

SpreadRow SpreadRow::nominal(const std::string& device, double current) {
  requireCurrent(device, current);
  SpreadRow row;
  row.device = device;
  row.variation = SpreadVariation::None;
  row.samples = 1;
  row.mean = row.least = row.greatest = current;
  return row;
}

const std::vector<SpreadDevice>& DeviceSpread::devices() {
  static const std::vector<SpreadDevice> list{{"sky130_fd_pr__nfet_01v8", 0.65, 0.15, false},
                                              {"sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, true},
                                              {"sky130_fd_pr__special_nfet_01v8", 0.36, 0.15, false}};
  return list;
}

const std::vector<SpreadVariation>& DeviceSpread::variations() {
  static const std::vector<SpreadVariation> list{SpreadVariation::None, SpreadVariation::Global,
                                                 SpreadVariation::Mismatch, SpreadVariation::Both};
  return list;
}

DeviceSpread::DeviceSpread(std::string name, SpreadSetting setting)
    : name_(std::move(name)), setting_(std::move(setting)), plan_(setting_.baseSeed, setting_.samples, 1) {
  if (name_.empty())
    throw Error("device spread decks need a name");
  if (setting_.kitModels.empty() || setting_.nominalSection.empty() || setting_.variationModels.empty())
    throw Error(name_ + ": device spread decks need the kit's library, its section and the variation models");
  for (auto variation : {Variation::Both, Variation::Global, Variation::Mismatch}) {
    auto found = setting_.sections.find(variation);
    if (found == setting_.sections.end() || found->second.empty())
      throw Error(name_ + ": no variation section given for every switch setting");
  }
  if (setting_.samples < 2)
    throw Error(name_ + ": a spread needs two samples or more, not " + std::to_string(setting_.samples));
  if (!positiveFinite(setting_.voltage))
    throw Error(name_ + ": supply " + formatNumber(setting_.voltage) + " V is not a positive number");
  if (!std::isfinite(setting_.temperature))
    throw Error(name_ + ": temperature is not a number");
}

std::string DeviceSpread::deckName(SpreadVariation variation) const {
  return name_ + "_" + variationLabel(variation);
}

int DeviceSpread::points(SpreadVariation variation) const {
  return variation == SpreadVariation::None ? 1 : setting_.samples;
}

std::string DeviceSpread::devicesText() const {
  // Each device, then its identical twin after every device, so that the first devices draw as before
  std::ostringstream text;
  for (const char* suffix : {"", "_twin"})
    for (const auto& device : devices()) {
      std::string key = device.key() + suffix;
      std::string drain = "d_" + key;
      std::string size = " w=" + deck::deckNumber(device.width) + " l=" + deck::deckNumber(device.length);
      if (device.pChannel) {
        // Drain current leaves the drain into the source's plus node
        text << "* " << device.model << suffix << ": source and bulk at the supply, gate and drain at 0\n";
        text << "vi_" << key << " " << drain << " 0 0\n";
        text << "x_" << key << " " << drain << " 0 vdd vdd " << device.model << size << "\n";
      } else {
        // Drain current enters the source's plus node from the supply
        text << "* " << device.model << suffix << ": gate and drain at the supply, source and bulk at 0\n";
        text << "vi_" << key << " vdd " << drain << " 0\n";
        text << "x_" << key << " " << drain << " vdd 0 0 " << device.model << size << "\n";
      }
    }
  std::string result = text.str();
  result.pop_back();
  return result;
}

std::string DeviceSpread::echoLine(const std::string& name, int point, const std::string& fields) const {
  std::ostringstream text;
  for (const char* suffix : {"", "_twin"})
    for (const auto& device : devices())
      text << "let " << device.key() << suffix << " = i(vi_" << device.key() << suffix << ")\n";
  text << "echo \"@ deck=" << name << " point=" << point << fields;
  for (const char* suffix : {"", "_twin"})
    for (const auto& device : devices())
      text << " " << device.key() << suffix << "=$&" << device.key() << suffix;
  text << "\"\n";
  text << "destroy all\n";
  return text.str();
}

std::string DeviceSpread::text(const deck::DeckTemplate& deckTemplate, SpreadVariation variation) const {
  std::string models;
  std::string section;
  std::string control;
  if (variation == SpreadVariation::None) {
    // One operating point
    models = setting_.kitModels.string();
    section = setting_.nominalSection;
    control = "op\n" + echoLine(deckName(variation), 0, "");
  } else {
    // One parse per sample
    auto switches = variation == SpreadVariation::Global     ? Variation::Global
                    : variation == SpreadVariation::Mismatch ? Variation::Mismatch
                                                             : Variation::Both;
    models = setting_.variationModels.string();
    section = setting_.sections.at(switches);
    for (int sample = 0; sample < setting_.samples; ++sample) {
      std::string seed = std::to_string(plan_.seed(sample));
      control += "* sample " + std::to_string(sample) + "\n";
      control += "setseed " + seed + "\n";
      control += "mc_source\n";
      control += "op\n";
      control += echoLine(deckName(variation), sample, " sample=" + std::to_string(sample) + " seed=" + seed);
      control += "remcirc\n";
    }
  }
  control.pop_back();

  return deckTemplate.fill({{"deck", deckName(variation)},
                            {"models", models},
                            {"section", section},
                            {"gmin", deck::deckNumber(kGmin)},
                            {"temperature", deck::deckNumber(setting_.temperature)},
                            {"vdd", deck::deckNumber(setting_.voltage)},
                            {"devices", devicesText()},
                            {"control", control}});
}

std::vector<run::DeckJob> DeviceSpread::jobs(const deck::DeckTemplate& deckTemplate) const {
  std::vector<run::DeckJob> list;
  for (auto variation : variations())
    list.push_back({deckName(variation), text(deckTemplate, variation), points(variation)});
  return list;
}

double largestApart(const std::vector<double>& currents, const std::vector<double>& twins) {
  if (currents.size() != twins.size() || currents.empty())
    throw Error("device spread: " + std::to_string(twins.size()) + " twin currents for " +
                std::to_string(currents.size()) + " samples");
  double largest = 0;
  for (size_t index = 0; index < currents.size(); ++index) {
    if (!positiveFinite(std::fabs(currents[index])))
      throw Error("device spread: a current of " + formatNumber(currents[index]) + " A");
    largest = std::max(largest, std::fabs(twins[index] - currents[index]) / std::fabs(currents[index]));
  }
  return largest;
}

std::vector<SpreadRow> DeviceSpread::rows(const std::vector<run::DeckOutcome>& outcomes) const {
  if (outcomes.size() != variations().size())
    throw Error(name_ + ": " + std::to_string(outcomes.size()) + " deck outcomes for " +
                std::to_string(variations().size()) + " spread decks");

  // Currents of each device, deck by deck
  std::map<SpreadVariation, std::map<std::string, std::vector<double>>> currents;
  std::map<SpreadVariation, std::map<std::string, std::vector<double>>> twins;
  for (size_t index = 0; index < outcomes.size(); ++index) {
    auto variation = variations()[index];
    const auto& outcome = outcomes[index];
    if (outcome.name != deckName(variation))
      throw Error(name_ + ": outcome " + std::to_string(index) + " is deck " + outcome.name + ", not " +
                  deckName(variation));
    if (outcome.result.failed)
      throw Error(run::describeFailure(outcome));
    for (int point = 0; point < points(variation); ++point) {
      auto found = outcome.result.points.find(point);
      if (found == outcome.result.points.end())
        throw Error("deck " + outcome.name + " gave no point " + std::to_string(point));
      const auto& result = found->second;
      if (result.failed)
        throw Error("deck " + outcome.name + " point " + std::to_string(point) + " failed: " + result.reason);
      try {
        if (variation != SpreadVariation::None) {
          double sample = result.value("sample");
          double seed = result.value("seed");
          if (sample != point || seed != plan_.seed(point))
            throw Error("point " + std::to_string(point) + " echoes sample " + formatNumber(sample) + " and seed " +
                        formatNumber(seed) + ", not sample " + std::to_string(point) + " and seed " +
                        std::to_string(plan_.seed(point)));
        }
        for (const auto& device : devices()) {
          currents[variation][device.model].push_back(result.value(device.key()));
          twins[variation][device.model].push_back(result.value(device.key() + "_twin"));
        }
      } catch (const Error& error) {
        throw Error("deck " + outcome.name + ": " + error.what());
      }
    }
  }

  // Device by device
  std::vector<SpreadRow> list;
  for (const auto& device : devices())
    for (auto variation : variations()) {
      const auto& values = currents.at(variation).at(device.model);
      list.push_back(variation == SpreadVariation::None ? SpreadRow::nominal(device.model, values.front())
                                                        : SpreadRow::fromCurrents(device.model, variation, values));
      list.back().twinApart = largestApart(values, twins.at(variation).at(device.model));
    }
  return list;
}

CheckCsv DeviceSpread::table(const std::vector<SpreadRow>& rows) {
  CheckCsv csv(
      {"device", "variation", "samples", "mean_a", "sigma_a", "sigma_over_mean", "least_a", "greatest_a", "varies",
       "twin_apart"});
  for (const auto& row : rows)
    csv.addRow({row.device, variationLabel(row.variation), std::to_string(row.samples),
                CheckCsv::number(row.mean), CheckCsv::number(row.sigma),
                CheckCsv::number(row.sigmaOverMean), CheckCsv::number(row.least),
                CheckCsv::number(row.greatest), row.varies ? "yes" : "no", CheckCsv::number(row.twinApart)});
  return csv;
}

}  // namespace tavlo::variation
