#!/usr/bin/env bash
# Stock OpenROAD flow on ankerbit_seq
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${NUM_CORES:=2}"
export TMPDIR=/tmp NUM_CORES

# Run every stage up to the final report
echo "flow.sh: ORFS in $FLOW_HOME, work in build/flow, $NUM_CORES cores"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    finish "$@"
