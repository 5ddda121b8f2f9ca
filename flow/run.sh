#!/usr/bin/env bash
# davit_logic through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, ihp-sg13g2), from
# RTL to a routed, filled layout. Work, logs, reports and results go under build/flow/.
# Prints the three figures of the flow bench from the flow's own reports
# (flow/flow_figures.py): setup_slack_ns and hold_slack_ns, each the worst over the slow
# and fast Liberty corners (the slow one binds setup, the fast one hold), and
# route_violations (detailed router). Exits non-zero if the flow fails or a figure cannot
# be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set: OpenROAD-flow-scripts of the kit}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no ORFS Makefile in $FLOW_HOME" >&2; exit 2; }
command -v openroad > /dev/null || { echo "openroad is not on PATH" >&2; exit 2; }
command -v yosys > /dev/null || { echo "yosys is not on PATH" >&2; exit 2; }

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
# Two threads: the flow shares the machine with the analog benches. The flow's make runs
# with none of a calling make's flags: under `make test` (make -j2) the inherited
# jobserver flags made ORFS's own make stop ("No rule to make target ...2_1_floorplan.sdc").
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; echo "the flow failed: $work/flow.log" >&2; exit 3; }

python3 "$root/flow/flow_figures.py" "$work"
