#!/usr/bin/env bash
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh BUILD_FOLDER" >&2; exit 2; }
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
results=$work/results/sky130hd/virma_search/base

: "${FLOW_HOME:?FLOW_HOME names no ORFS flow}"
rm -rf "$work"/{logs,objects,reports,results} "$work"/virma_search.v "$work"/flow.log

# FLOW
# WORK_HOME keeps every file that ORFS writes under the build folder.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       VIRMA_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "flow: ORFS failed; see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  test -s "$results/$file" || { echo "flow: no $file" >&2; exit 1; }
done

# EVERY CELL
# 6_final.v leaves out the physical-only cells, and the power-down bench needs
# every cell that holds transistors, so the netlist is written again in full.
cat > "$work/write_cells.tcl" <<TCL
read_db $results/6_final.odb
write_verilog $work/virma_search.tmp.v
TCL
openroad -no_init -no_splash -threads 1 -exit "$work/write_cells.tcl" > "$work/write_cells.log" 2>&1 \
  || { cat "$work/write_cells.log"; exit 1; }
mv "$work/virma_search.tmp.v" "$work/virma_search.v"
