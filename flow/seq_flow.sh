#!/bin/sh
# Sequencer through the stock flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/flow/config.mk

# Check the tools and the kit
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "seq_flow: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "seq_flow: FLOW_HOME has no flow Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "seq_flow: PDK_ROOT has no sky130A" >&2; exit 1; }

# Pick the work folder and the cores
work=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=$(nproc 2>/dev/null || echo 1)
[ "$cores" -le 2 ] || cores=2

# Clear the last run, so that every report below comes from this one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# Call the stock flow on this design
flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# Read one of the flow's variables
flow_variable() {
    value=$(flow -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || { echo "seq_flow: the flow does not set $1" >&2; exit 1; }
    echo "$value"
}

# Run the flow
echo "seq_flow: running the flow in $work on $cores cores"
start=$(date +%s)
if ! flow finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "seq_flow: flow done in $(( $(date +%s) - start )) s"

results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" \
    "$logs/6_report.json" "$reports/5_route_drc.rpt" "$reports/synth_stat.txt"; do
    [ -f "$file" ] || { echo "seq_flow: $file is missing" >&2; exit 1; }
done

# Report the cells
awk 'NF == 3 && $3 == "cells" { print "seq_flow: synthesized cells " $1 }' "$reports/synth_stat.txt"
sed -n 's/.*"finish__design__instance__count__stdcell": *\([0-9]*\).*/seq_flow: routed instances \1/p' "$logs/6_report.json"

# Time each corner on its own
for corner in slow fast; do
    liberty=$(flow_variable "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    echo "seq_flow: timing the $corner corner with $(basename "$liberty")"
    if ! STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
        STA_SDC=$root/flow/constraint.sdc STA_REPORT=$work/sta_$corner.rpt \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/seq_sta.tcl" > "sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log" >&2
        echo "seq_flow: timing failed at the $corner corner" >&2
        exit 1
    fi
done

# Read the figures
python3 "$root/flow/seq_read.py" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
    "$work/sta_slow.rpt" "$work/sta_fast.rpt"
