#!/usr/bin/env bash
# Usage: flow/run.sh [BUILD_FOLDER] [ORFS target, default finish]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${2:-finish}

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" \
  "$target"
