#!/bin/sh
# Icarus run of the sequencer's testbench, printing its figures for signoff.
# Failed checks print as rtl_failures, kept apart from the failures of the testbench around the
# real-number model.
set -e
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/ctrl_tb.vvp" rtl/dulcet_ctrl.sv tests/dulcet_ctrl_tb.sv
vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log")
unknowns=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/ctrl_tb.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    echo "logic_figures.sh: the testbench printed no figures" >&2
    exit 1
fi
echo "unknown_outputs = $unknowns"
echo "rtl_failures = $failures"
