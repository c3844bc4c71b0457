#!/usr/bin/env bash
set -euo pipefail

root=$PWD
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  run=$SIGNOFF_DIR/flow
else
  run=$root/build/flow/seqgen
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Yosys's abc hangs when TMPDIR is a long path.
export TMPDIR=/tmp

# fresh run folder
mkdir -p "$run"
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/seqgen/config.mk"
  WORK_HOME="$run" NUM_CORES=3)
results=$run/results/ihp-sg13g2/seqgen/base
reports=$run/reports/ihp-sg13g2/seqgen/base

fail() {
  echo "seqgen flow: $1, see $2" >&2
  tail -n 20 "$2" >&2
  exit 1
}

# stock flow to 6_final
"${flow[@]}" > "$run/flow.log" 2>&1 || fail "the flow stopped" "$run/flow.log"
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] ||
  fail "no 6_final.odb or 6_final.spef" "$run/flow.log"

# timing at both corners and antennas on the routed design
# The flow's final report gives one worst slack over both corners, so final_timing.tcl
# times 6_final.odb in a session of its own with the flow's SPEF and the SDC, derate included.
"${flow[@]}" run RUN_SCRIPT="$root/flow/seqgen/final_timing.tcl" \
  > "$run/final_timing.log" 2>&1 || fail "final timing stopped" "$run/final_timing.log"
[[ -f $reports/seqgen_final.rpt ]] || fail "no timing summary" "$run/final_timing.log"

python3 "$root/flow/seqgen_report.py" --drc "$reports/5_route_drc.rpt" \
  --final "$reports/seqgen_final.rpt"
