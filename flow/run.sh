#!/bin/sh
# Takes logic/laucap_seq.sv through the stock ORFS flow on ihp-sg13g2 to
# detailed routing and the final reports.
# Usage: flow/run.sh [WORK_DIR [MAKE_VARIABLE=VALUE ...]]
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$flow/../build/flow}")
[ $# -gt 0 ] && shift
mkdir -p "$work"

# ORFS and its tools write into the current folder, so run from the work one
cd "$work"
exec make --file="$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_THREADS:-1}" \
  "$@" \
  "$work/logs/ihp-sg13g2/laucap_seq/base/6_report.log"
