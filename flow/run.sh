#!/bin/bash
# Stock OpenROAD-flow-scripts on synth_logic, then slack and power read back.
# usage: flow/run.sh [WORK_HOME]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# abc stalls with a long TMPDIR
export TMPDIR=/tmp
export TERM=${TERM:-dumb}
export LUNE_ROOT=$root

flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_HOME="$FLOW_HOME")

"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

results=$work/results/sky130hd/synth_logic/base
logs=$work/logs/sky130hd/synth_logic/base
export RESULTS_DIR=$results
export LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd

# route violations: the detailed router's last count
grep -h "Number of violations" "$logs/5_2_route.log" | tail -n 1

openroad -no_init -exit -threads 1 "$root/flow/readback.tcl" 2>&1 | tee "$work/readback.log"
