// ----------------------------------------------------------------------------
// SampleIndependenceTest.cpp
// One Monte Carlo sample alone and after others
// ----------------------------------------------------------------------------
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/TextFile.h"
#include "deck/DeckTemplate.h"
#include "flow/LibraryKit.h"
#include "flow/RunConfig.h"
#include "run/SpiceRunner.h"
#include "variation/ChainDeck.h"
#include "variation/VariationModels.h"

#include "TemporaryFolder.h"

using namespace tavlo;
using test::TemporaryFolder;
using variation::ChainDeck;
using variation::ChainSample;
using variation::Variation;

namespace {

namespace fs = std::filesystem;

const fs::path sourceFolder = TAVLO_SOURCE_DIR;

}  // namespace

// Sample k draws from seed S + k whichever samples ran before it in the deck: sample 1 alone and after
// sample 0 must echo the same text. One sample before it is enough to carry any state over, and each sample
// of this deck costs about 50 s. The hdll inv_1 chain at 0.60 V and 25 C, with the ideal inverter's
// levels and a window from a 69 ns mean and 51 ns fastest transition.
TEST(SampleIndependence, SampleOneAloneAndAfterAnother) {
  TemporaryFolder folder("sample_independence");
  const auto& runFolder = folder.path();
  auto work = runFolder / "work";

  // Netlist and variation models as the cycle stage prepares them
  LibraryRequest request;
  request.name = "sky130_fd_sc_hdll";
  request.label = request.name;
  auto kit = LibraryKit::open(request, runFolder);
  variation::VariationModels models(kit->location.modelLibrary(), "tt",
                                    variation::VariationModels::cellLegacyDevices());
  writeTextFile(runFolder / "models.lib", models.text());
  deck::CircuitSetting circuit{run::SpiceRunner::includePath(runFolder / "models.lib", work),
                               models.sectionName(Variation::Both), kit->netlistInclude("inv_1", runFolder), 25};
  ASSERT_EQ(circuit.section, "tt_mc");

  // Deck A runs sample 1 alone, deck B samples 0 and 1
  const int seed = 20261;
  auto point = ChainDeck::planPoint(0, 0.6, 0.0147, 0.5854, 69e-9, 51e-9);
  auto deckTemplate = deck::DeckTemplate::load(sourceFolder / "templates" / "fo4_chain.sp");
  ChainDeck alone("sample_alone", kit->location.cellName("inv_1"), kit->ports("inv_1"));
  ChainDeck after("sample_after", kit->location.cellName("inv_1"), kit->ports("inv_1"));
  std::vector<ChainSample> two{{0, seed}, {1, seed + 1}};
  run::SpiceRunner runner(work, runFolder / "cache", 2);
  auto outcomes = runner.run({{"sample_alone", alone.monteCarloText(deckTemplate, circuit, {point}, {two[1]}), 1},
                              {"sample_after", after.monteCarloText(deckTemplate, circuit, {point}, two), 2}},
                             "test");
  std::printf("deck A, 1 sample: %.1f s; deck B, 2 samples: %.1f s\n", outcomes[0].seconds, outcomes[1].seconds);
  ASSERT_FALSE(outcomes[0].fromCache);
  ASSERT_FALSE(outcomes[1].fromCache);
  ASSERT_FALSE(outcomes[0].result.failed) << outcomes[0].output;
  ASSERT_FALSE(outcomes[1].result.failed) << outcomes[1].output;

  // Every point crossed, and each echoes its sample and seed
  const auto& aloneOne = outcomes[0].result.points.at(0);
  const auto& afterZero = outcomes[1].result.points.at(0);
  const auto& afterOne = outcomes[1].result.points.at(1);
  for (const auto* result : {&aloneOne, &afterZero, &afterOne}) {
    ASSERT_FALSE(result->failed) << result->reason;
    for (const std::string key : {"rise_delay", "fall_delay", "rise_transition", "fall_transition"})
      EXPECT_GT(result->value(key), 0) << key;
  }
  EXPECT_EQ(aloneOne.fields.at("sample"), "1");
  EXPECT_EQ(aloneOne.fields.at("seed"), std::to_string(seed + 1));
  EXPECT_EQ(afterOne.fields.at("sample"), "1");
  EXPECT_EQ(afterOne.fields.at("seed"), std::to_string(seed + 1));
  EXPECT_EQ(afterZero.fields.at("seed"), std::to_string(seed));

  std::printf("sample 1 alone: rise %s fall %s; after 0: rise %s fall %s; sample 0: rise %s fall %s\n",
              aloneOne.fields.at("rise_delay").c_str(), aloneOne.fields.at("fall_delay").c_str(),
              afterOne.fields.at("rise_delay").c_str(), afterOne.fields.at("fall_delay").c_str(),
              afterZero.fields.at("rise_delay").c_str(), afterZero.fields.at("fall_delay").c_str());

  // The same text alone and after others; another seed draws another chain
  for (const std::string key : {"rise_delay", "fall_delay"}) {
    EXPECT_EQ(aloneOne.fields.at(key), afterOne.fields.at(key)) << key;
    EXPECT_NE(afterZero.fields.at(key), afterOne.fields.at(key)) << key;
  }
}
