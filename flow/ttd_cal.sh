#!/usr/bin/env bash
# ----------------------------------------------------------------------
# ttd_cal.sh   stock ORFS flow of ttd_cal on sky130hd, results in build/flow
# ----------------------------------------------------------------------
# usage: bash flow/ttd_cal.sh [ORFS targets]   (default: synthesis to final report)
# Every run starts afresh: the flow's make rules do not see changes in flow/.
set -euo pipefail
PROJECT="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the process kits folder}"
WORK="$PROJECT/build/flow"
rm -rf "$WORK/logs" "$WORK/objects" "$WORK/reports" "$WORK/results"
mkdir -p "$WORK"
cd "$WORK"

# Yosys's abc hangs on a long TMPDIR (with TERM unset, as in CI): a short
# private one, removed at the end
TMPDIR="$(mktemp -d /tmp/ttd_flow.XXXXXX)"
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$PROJECT/flow/config.mk" PROJECT="$PROJECT" WORK_HOME="$WORK" \
    "${@:-finish}"
