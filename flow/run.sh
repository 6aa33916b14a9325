#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# CLEAN START
# ORFS is make-driven, so stale results would skip stages.
rm -rf "$work"
mkdir -p "$work"

# Yosys's ABC hangs under a long TMPDIR.
export TMPDIR=/tmp

# RUN
start=$(date +%s)
set +e
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish 2>&1 | tee "$work/flow.log"
status=${PIPESTATUS[0]}
set -e
echo "flow: exit $status after $(( $(date +%s) - start )) s, results in $work" | tee -a "$work/flow.log"
exit "$status"
