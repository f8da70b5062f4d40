#!/bin/bash
# Runs the stock ORFS flow on trim_sar, from synthesis to the final report, in the folder given.
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run_flow.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# abc hangs under a long TMPDIR
export TMPDIR=/tmp

cd "$work"
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    LOG_DIR="$work/logs" \
    OBJECTS_DIR="$work/objects" \
    REPORTS_DIR="$work/reports" \
    RESULTS_DIR="$work/results" \
    NUM_CORES=2 \
    finish
