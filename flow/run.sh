#!/bin/sh
# Phase logic through the stock OpenROAD flow, outputs under build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
work=${FLOW_WORK:-$root/build/flow}

[ $# -gt 0 ] || set -- finish
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
