#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  controller through the stock OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME must point to the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point to the PDK}"
for tool in yosys openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "flow.sh: $tool not found" >&2; exit 1; }
done

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# A calling make's flags and variables must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

export KERBSTEP_ROOT=$root
export WORK_HOME=$work
export NUM_CORES=2
export TMPDIR=${TMPDIR:-/tmp}

stage=sky130hd/kerbstep_ctrl/base
results=$work/results/$stage
reports=$work/reports/$stage
logs=$work/logs/$stage

# ------------------------------------------------------------------------------
# Synthesis to the final report, slow and fast corners at 20 ns
# ------------------------------------------------------------------------------

# The flow runs from the work folder, so that nothing is written under
# FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Stretch mode, typical corner at 10 ns
# ------------------------------------------------------------------------------

typical=$reports/6_typical_10ns.rpt
KERBSTEP_PERIOD=10 KERBSTEP_DECIDE=3 KERBSTEP_UNIT_BUDGET=0.7 KERBSTEP_RESULTS=$results \
  sta -no_init -no_splash -exit "$root/flow/typical.tcl" > "$typical" 2>&1 \
  || { tail -20 "$typical" >&2; echo "flow.sh: OpenSTA failed" >&2; exit 1; }
if [ "$(grep -c '^tt at 10.0 ns: worst \(setup\|hold\) slack' "$typical")" -ne 2 ]; then
  echo "flow.sh: no slacks in $typical" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The stretch mode's slacks are reported beside the three figures and judged
# by no row.
python3 "$root/scripts/flow_figures.py" "$reports"
grep '^tt at 10.0 ns' "$typical"
