// ----------------------------------------------------------------------------
// DeviceProbe.cpp
// One probe device shared by the chain and failure decks
// ----------------------------------------------------------------------------
#include "variation/DeviceProbe.h"

#include "deck/DeckText.h"
#include "variation/DeviceSpread.h"

namespace tavlo::variation {

std::string DeviceProbe::netlist() {
  const auto& device = DeviceSpread::devices().front();
  return "vprobe vpwr probe 0\nxprobe probe probe vgnd vgnd " + device.model + " w=" +
         deck::deckNumber(device.width) + " l=" + deck::deckNumber(device.length);
}

std::string DeviceProbe::measureLine() {
  return std::string("meas tran ") + kField + " find i(vprobe) at=0\n";
}

std::string DeviceProbe::echoField() { return std::string(" ") + kField + "=$&" + kField; }

}  // namespace tavlo::variation
