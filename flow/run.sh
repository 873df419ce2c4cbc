#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/trimcal/base
reports=$work/reports/sky130hd/trimcal/base
libs=${PDK_ROOT:?PDK_ROOT must name the kit}/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "run.sh: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "run.sh: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

# a fresh run, because the stock flow tracks only some of its inputs
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/trimcal.v"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "run.sh: the flow failed, see $work/make.log" >&2
  exit 1
fi
awk '/^Log +Elapsed/ {table = ""} {table = table $0 "\n"} /^Total +[0-9]/ {last = table} END {printf "%s", last}' \
  "$work/make.log"

# slack at each corner and idle power at tt
RESULTS_DIR=$results REPORTS_DIR=$reports \
  SLOW_LIB=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib \
  FAST_LIB=$libs/sky130_fd_sc_hd__ff_100C_1v95.lib \
  TYPICAL_LIB=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib \
  openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { cat "$work/report.log" >&2; exit 1; }
cat "$reports/7_corners.rpt"

# the routed netlist for the benches
python3 "$root/scripts/verilog_ports.py" --module trimcal "$root/rtl/trimcal.sv" "$results/6_final.v" "$work/trimcal.v"
