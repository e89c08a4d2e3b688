#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# each run starts empty, since the stock make rules do not follow changes of config.mk
mkdir -p "$work"
work="$(cd "$work" && pwd)"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# a calling make passes its own variables down through MAKEFLAGS
unset MAKEFLAGS MFLAGS MAKELEVEL

# run from the work folder so that nothing lands in the flow's own tree
cd "$work"
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish drc
