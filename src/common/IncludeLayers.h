// ----------------------------------------------------------------------------
// IncludeLayers.h
// Includes that run against the order of folders
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace tavlo {

// An include of a project header that the layer order does not allow, or that it cannot place
struct IncludeProblem {
  std::filesystem::path file;  // relative to the source root
  int line = 0;
  std::string include;
  std::string reason;
};

// The folders of src/ from the lowest layer up; folders in one layer may include each other's headers, and a
// file may include headers of its own layer and the layers below it
class IncludeLayers {
public:
  static const std::vector<std::vector<std::string>>& layers();

  // Layer of a folder, or -1 when the order does not list it
  static int findLayer(const std::string& folder);

  // Every quoted include of every .h and .cpp file under sourceRoot (src/). An include whose first path part is
  // a listed folder is judged by the layers; an include of a header next to the file is allowed; any other
  // quoted include, and a file in an unlisted folder, is a problem. Angle-bracket includes are not the
  // project's and are not judged.
  static std::vector<IncludeProblem> findProblems(const std::filesystem::path& sourceRoot);
};

}  // namespace tavlo
