#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# stage_check.sh
# Fresh build, one stage and one check in a copy
# ----------------------------------------------------------------------------
# Used by the faults that a project check catches: sign-off runs it in a clean copy, where the check must
# pass, and in a patched copy, where it must fail. Usage: stage_check.sh STAGE CHECK [STAGE OPTIONS], for
# example stage_check.sh margins margins, or stage_check.sh nldm capacitance --library sky130_fd_sc_hd. The
# stage's decks come from the copied cache unless the patch changes them.
set -euo pipefail
cd "$(dirname "$0")/../.."
stage="$1"
check="$2"
shift 2

export CCACHE_DIR="$PWD/build/ccache"
export CCACHE_BASEDIR="$PWD"
rm -rf build/fault-tree
cmake -S . -B build/fault-tree -DCMAKE_BUILD_TYPE=Release -DTAVLO_TESTS=OFF
cmake --build build/fault-tree --target tavlo -j "$(nproc)"
build/fault-tree/tavlo "$stage" runs/sample.toml "$@"
build/fault-tree/tavlo check "$check" runs/sample.toml
