#!/usr/bin/env bash
# Runs fukal_ctrl through the stock OpenROAD flow into build/flow/ (FLOW_MAX_CORES caps the cores)
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
# nproc follows OMP_NUM_THREADS, which sign-off sets to 1 for its simulators
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
if [ -n "${FLOW_MAX_CORES:-}" ] && [ "$FLOW_MAX_CORES" -lt "$cores" ]; then
  cores=$FLOW_MAX_CORES
fi

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" "${@:-finish}"
