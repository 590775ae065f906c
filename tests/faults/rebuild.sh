#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# rebuild.sh
# Fresh build and sample run inside a fault's copy
# ----------------------------------------------------------------------------
# Sign-off copies the project with its build tree, whose CMake cache names the original folder, so a
# plain make there would compile nothing. A new tree is configured inside the copy instead. Usage:
# rebuild.sh [LABEL]; with a label only that library's Liberty files are written again, the rest of the
# copied build staying as it was.
set -euo pipefail
cd "$(dirname "$0")/../.."

export CCACHE_DIR="$PWD/build/ccache"
export CCACHE_BASEDIR="$PWD"
rm -rf build/fault-tree
cmake -S . -B build/fault-tree -DCMAKE_BUILD_TYPE=Release -DTAVLO_TESTS=OFF
cmake --build build/fault-tree --target tavlo -j "$(nproc)"
if [ $# -ge 1 ]; then
  build/fault-tree/tavlo nldm runs/sample.toml --library "$1"
else
  build/fault-tree/tavlo run runs/sample.toml
fi
