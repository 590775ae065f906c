// ----------------------------------------------------------------------------
// CdlCard.h
// CDL device cards in the form of the kit's models
// ----------------------------------------------------------------------------
#pragma once

#include <string>

namespace tavlo::netlist {

// One physical CDL line with its $ comment removed and $[NAME] written as NAME
std::string stripCdlComment(const std::string& line);

// One joined CDL card as the kit's ngspice models take it. A MOSFET or diode that names a kit device
// without its sky130_fd_pr__ prefix gains the prefix and becomes an X instance of that subcircuit; a
// MOSFET loses topography, area and perim, which the model subcircuits do not declare; a w or l given
// in metres is written in um, the unit of the models' scale. Any other card is returned unchanged.
std::string convertCdlCard(const std::string& card);

}  // namespace tavlo::netlist
