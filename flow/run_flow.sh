#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
netlist_copy=${2:-}
if [ -z "$out" ]; then
  echo "usage: flow/run_flow.sh OUTPUT_FOLDER [NETLIST] (or set SIGNOFF_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
out=$(realpath -m "$out")
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "run_flow.sh: $out is inside the source tree, use build/" >&2; exit 2 ;;
  "$(realpath -m "$FLOW_HOME")"/*) echo "run_flow.sh: $out is inside FLOW_HOME" >&2; exit 2 ;;
esac

kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
orfs=$out/orfs
results=$orfs/results/sky130hd/kea_hold_ctrl/base
logs=$orfs/logs/sky130hd/kea_hold_ctrl/base
rm -rf "$orfs"
mkdir -p "$out"

# FLOW
export KEA_HOLD_ROOT=$root
# The flow's makefile runs serially. A caller's parallel make would hand it a job server.
unset MAKEFLAGS MFLAGS MAKELEVEL
/usr/bin/time -o "$out/flow_time.txt" -f '%e %U %S' \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" finish \
  > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log" >&2; echo "run_flow.sh: the flow failed, see $out/flow.log" >&2; exit 1; }
read -r wall user system < "$out/flow_time.txt"

# SPICE NETLIST
ROUTED_ODB=$results/6_final.odb KIT_SPICE=$kit_spice CDL_OUTPUT=$out/kea_hold_ctrl.cdl \
  openroad -exit -no_init "$root/flow/write_cdl.tcl" > "$out/write_cdl.log" 2>&1 ||
  { cat "$out/write_cdl.log" >&2; exit 1; }
python3 "$root/flow/write_netlist.py" "$out/kea_hold_ctrl.cdl" "$kit_spice" "$out/kea_hold_ctrl.spice"
if [ -n "$netlist_copy" ]; then
  mkdir -p "$(dirname "$netlist_copy")"
  cp "$out/kea_hold_ctrl.spice" "$netlist_copy"
fi

# FIGURES
cpu=$(awk -v user="$user" -v sys="$system" 'BEGIN { print user + sys }')
echo "flow: $wall s wall, $cpu s CPU (user and system)"
python3 "$root/python/flow_figures.py" "$logs"
