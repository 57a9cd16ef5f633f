#!/usr/bin/env bash
# oshtap_ctrl through the stock OpenROAD flow for sky130hd: flow/run.sh WORK_DIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi
mkdir -p "$1"
work=$(cd "$1" && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

flow_home=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
  "$flow_home"/*) echo "flow: $work is inside FLOW_HOME" >&2; exit 2 ;;
  "$root"/build/*) ;;
  "$root"/*) echo "flow: $work is inside the source tree; use a folder under build/" >&2; exit 2 ;;
esac

# ORFS's make would otherwise keep the steps of an earlier run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run from make, the flow would inherit the caller's command-line variables (CORNER, for one,
# which ORFS reads too) through MAKEFLAGS.
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL

# two threads, always: the routed result must not depend on the machine
orfs=(make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
start=$SECONDS

if ! (cd "$work" && "${orfs[@]}" finish) > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the ORFS run failed, see $work/flow.log" >&2
  exit 1
fi

if ! (cd "$work" && "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=oshtap_slack) \
    > "$work/slack.log" 2>&1; then
  tail -n 20 "$work/slack.log" >&2
  echo "flow: the timing of the routed design failed, see $work/slack.log" >&2
  exit 1
fi

# routed netlist as kit cells, for the analog benches
results="$work/results/sky130hd/oshtap_ctrl/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
yosys -q -p "read_liberty -lib $liberty; read_verilog $results/6_final.v; hierarchy -check -top oshtap_ctrl; write_json $work/oshtap_ctrl.json" \
  > "$work/netlist.log" 2>&1 || { cat "$work/netlist.log" >&2; echo "flow: Yosys could not read 6_final.v" >&2; exit 1; }
python3 scripts/ctrl_netlist.py "$work/oshtap_ctrl.json" "$work/oshtap_ctrl.spice" >> "$work/netlist.log"

python3 -m oshtap.flow "$work"
echo "flow: done in $((SECONDS - start)) s on 2 threads, results in $work"
