// ----------------------------------------------------------------------------
// WrittenLibrary.h
// Liberty files and netlists that one run wrote
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace tavlo::check {

struct WrittenCorner {
  std::string name;               // tt_025C_0v40
  std::filesystem::path liberty;  // build/RUN/lib/LABEL/CORNER.lib
};

// One [[library]] of a run configuration, as the run left it in build/RUN
struct WrittenLibrary {
  std::string label;                 // sky130_fd_sc_hd_extracted
  std::string kitLibrary;            // sky130_fd_sc_hd
  std::vector<std::string> cells;    // full names, sky130_fd_sc_hd__inv_1
  std::vector<WrittenCorner> corners;
  std::map<std::string, std::filesystem::path> netlists;  // full cell name, the file its decks included
  std::filesystem::path models;      // the run's model library, build/RUN/models/models.lib
};

}  // namespace tavlo::check
