#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

# Each design runs in a folder of its own, so seq_flow and fd_seq_flow can run one after another.
design=${1:-sequencer}
case $design in
  sequencer) run=$root/build/seq_flow ;;
  fd_sequencer) run=$root/build/fd_seq_flow ;;
  *) echo "error: no flow for design $design" >&2; exit 1 ;;
esac
rm -rf "$run"
mkdir -p "$run"
results=$run/results/ihp-sg13g2/$design/base
logs=$run/logs/ihp-sg13g2/$design/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# STOCK FLOW
# A make that runs this script (the two sign-off lanes of make test) passes its -j and its
# jobserver down, and the stock flow failed in parallel (no rule to make 2_1_floorplan.sdc), so
# the flow's make starts without them.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! (cd "$run" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_DESIGN="$design" \
        WORK_HOME="$run" NUM_CORES=1 \
        OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
        > "$run/flow.log" 2>&1); then
  tail -n 30 "$run/flow.log" >&2
  echo "error: the flow failed, see $run/flow.log" >&2
  exit 1
fi

# ROUTE
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
drc = int(metrics["detailedroute__route__drc_errors"])
antenna = int(metrics["detailedroute__antenna__violating__nets"])
print(f"route_drc_errors = {drc}")
print(f"antenna_nets = {antenna}")
print(f"route_violations = {drc + antenna}")
PYTHON

# SLACK
# Each corner is timed in a session of its own, so clock latencies never mix corners.
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SLACK_CORNER=$corner SLACK_LIBERTY=$lib SLACK_RESULTS=$results SEQUENCER_SDC=$root/flow/sequencer.sdc \
    openroad -no_init -exit -threads 1 "$root/flow/slack.tcl" > "$run/slack_$corner.log" 2>&1 \
    || { tail -n 30 "$run/slack_$corner.log" >&2; echo "error: timing at $corner failed" >&2; exit 1; }
  grep -E "^slack_${corner}_(setup_|hold_)?ns = " "$run/slack_$corner.log"
  grep -q "^slack_${corner}_ns = " "$run/slack_$corner.log" \
    || { echo "error: no slack figure at $corner" >&2; exit 1; }
done
