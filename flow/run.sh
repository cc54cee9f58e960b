#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"
cd "$work"

# ORFS writes a few scratch files into the current folder, so it runs inside the build. its
# stages are not safe to build in parallel, so a parallel parent make's flags are dropped.
unset MAKEFLAGS MFLAGS
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "${@:-finish}"
