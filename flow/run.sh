#!/usr/bin/env bash
# ==============================================================================
# run.sh : the logic through the stock OpenROAD flow
# ==============================================================================

# Run from anywhere as: flow/run.sh [WORK_FOLDER], build/flow by default

set -euo pipefail
cd "$(dirname "$0")/.."

ROOT=$PWD
WORK=$(realpath -m "${1:-build/flow}")
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
CORES=2
LOGS=$WORK/logs/ihp-sg13g2/liaripple_logic/base

# A short TMPDIR keeps Yosys's abc from hanging where TERM is unset.
export TMPDIR=/tmp

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no flow in $FLOW_HOME" >&2; exit 1; }

orfs() {
  make -C "$WORK" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" \
    NUM_CORES=$CORES "$@"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$WORK"/{logs,objects,reports,results,summary} "$WORK"/flow.log "$WORK"/flow.status
mkdir -p "$WORK/summary"

start=$(date +%s)
status=0
orfs finish > "$WORK/flow.log" 2>&1 || status=$?
echo "$status" > "$WORK/flow.status"
echo "flow: make finish exited with $status after $(( $(date +%s) - start )) s" >&2
if [ "$status" != 0 ]; then
  tail -n 40 "$WORK/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Each corner is timed in a session of its own, with only its library loaded.
for corner in slow fast; do
  orfs run RUN_SCRIPT="$ROOT/flow/report.tcl" RUN_LOG_NAME_STEM="report_$corner" \
    CORNERS=$corner FLOW_REPORT_DIR="$WORK/summary" \
    > "$WORK/summary/$corner.log" 2>&1 || { tail -n 20 "$WORK/summary/$corner.log" >&2; exit 1; }
done

grep -h "DRT-0199" "$LOGS/5_2_route.log" > "$WORK/summary/route.rpt" || true

PYTHONPATH="$ROOT/python" python3 -m liaripple.flow "$WORK"
