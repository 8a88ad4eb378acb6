#!/bin/sh
# Runs the stock flow on the sequencer, with every file it writes under
# FLOW_WORK (default build/flow).
# Usage: flow/run.sh [ORFS target]. With no target the whole flow runs from scratch.
set -e
cd "$(dirname "$0")/.."
ROOT=$(pwd)
export ROOT
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work="$ROOT/${FLOW_WORK:-build/flow}"
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$ROOT/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  "$@"
