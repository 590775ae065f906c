// ----------------------------------------------------------------------------
// IdealInverterDeck.cpp
// Decks of the ideal inverter's width solve
// ----------------------------------------------------------------------------
#include "margins/IdealInverterDeck.h"

#include <cmath>
#include <sstream>

#include "common/Error.h"
#include "deck/DeckText.h"

namespace tavlo::margins {

IdealInverterDeck::IdealInverterDeck(std::filesystem::path models, std::string section, double temperature)
    : models_(std::move(models)), section_(std::move(section)), temperature_(temperature) {}

int IdealInverterDeck::sampleCount(double voltage, double step) {
  if (!(voltage > 0) || !(step > 0))
    throw Error("a transfer sweep needs a positive supply and step");
  return int(std::lround(voltage / step)) + 1;
}

std::string IdealInverterDeck::fill(const deck::DeckTemplate& deckTemplate, const std::string& name,
                                    const std::string& purpose, const std::string& control) const {
  return deckTemplate.fill({{"deck", name},
                            {"purpose", purpose},
                            {"models", models_.string()},
                            {"section", section_},
                            {"temperature", deck::deckNumber(temperature_)},
                            {"vdd", "1"},
                            {"control", control}});
}

std::string IdealInverterDeck::switchingText(const deck::DeckTemplate& deckTemplate, const std::string& name,
                                             const std::vector<WidthEvaluation>& evaluations) const {
  std::ostringstream control;
  double loadedWidth = -1;
  for (size_t point = 0; point < evaluations.size(); ++point) {
    const auto& evaluation = evaluations[point];
    if (!(evaluation.width > 0) || !(evaluation.voltage > 0))
      throw Error(name + ": evaluation " + std::to_string(point) + " needs a positive width and supply");

    // Width, then supply
    control << "* point " << point << "\n";
    if (evaluation.width != loadedWidth) {
      control << "alterparam wp = " << deck::deckNumber(evaluation.width) << "\nreset\n";
      loadedWidth = evaluation.width;
    }
    control << "alter vdd dc = " << deck::deckNumber(evaluation.voltage) << "\n";
    control << "op\n";
    control << "echo \"@ deck=" << name << " point=" << point << " vm=$&v(vm)\"\n";
    control << "destroy all\n";
  }
  std::string text = control.str();
  if (!text.empty())
    text.pop_back();
  return fill(deckTemplate, name, "switching voltage", text);
}

std::string IdealInverterDeck::transferText(const deck::DeckTemplate& deckTemplate, const std::string& name,
                                            const std::vector<TransferSweep>& sweeps, double step) const {
  std::ostringstream control;
  int first = 0;
  for (const auto& sweep : sweeps) {
    if (!(sweep.width > 0) || sweep.samples != sampleCount(sweep.voltage, step))
      throw Error(name + ": a sweep needs a positive width and the sample count of its supply");

    // Width, supply and sweep
    control << "* sweep at " << deck::deckNumber(sweep.voltage) << " V\n";
    control << "alterparam wp = " << deck::deckNumber(sweep.width) << "\nreset\n";
    control << "alter vdd dc = " << deck::deckNumber(sweep.voltage) << "\n";
    control << "dc vin 0 " << deck::deckNumber(sweep.voltage) << " " << deck::deckNumber(step) << "\n";

    // One result line per sample; indexing past the sweep's end fails the deck
    control << "let sample = 0\n";
    control << "while sample < " << sweep.samples << "\n";
    control << "  let point = sample + " << first << "\n";
    control << "  let input = v(in)[sample]\n";
    control << "  let output = v(out)[sample]\n";
    control << "  echo \"@ deck=" << name << " point=$&point vin=$&input vout=$&output\"\n";
    control << "  let sample = sample + 1\n";
    control << "end\n";
    control << "destroy all\n";
    first += sweep.samples;
  }
  std::string text = control.str();
  if (!text.empty())
    text.pop_back();
  return fill(deckTemplate, name, "transfer curves", text);
}

}  // namespace tavlo::margins
