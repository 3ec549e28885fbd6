#!/bin/sh
set -e
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/rtl}"
params="${MODEL_PARAMS:-tests/cases/model_params_nominal.txt}"
mkdir -p "$out"

# Prints the value of NAME from LOG, or fails unless it is printed exactly once as a count.
figure() {
    count=$(grep -c "^$1 = " "$2" || true)
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
    if [ "$count" != 1 ] || [ -z "$value" ]; then
        echo "logic_figures.sh: $2 does not give $1 exactly once as a count" >&2
        return 1
    fi
    echo "$value"
}

# SEQUENCER
iverilog -g2012 -Wall -o "$out/ctrl_tb.vvp" rtl/dulcet_ctrl.sv tests/dulcet_ctrl_tb.sv
vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log"
rtl_failures=$(figure failures "$out/ctrl_tb.log")
unknowns=$(figure unknown_outputs "$out/ctrl_tb.log")

# MODEL
if [ ! -f "$params" ]; then
    echo "logic_figures.sh: no parameter file $params" >&2
    exit 1
fi
iverilog -g2012 -Wall -o "$out/model_tb.vvp" rtl/dulcet_ctrl.sv model/dulcet_echo_model.sv tests/dulcet_echo_model_tb.sv
if ! vvp -n "$out/model_tb.vvp" "+model_params=$params" > "$out/model_tb.log" 2>&1; then
    tail -5 "$out/model_tb.log" >&2
    echo "logic_figures.sh: the testbench around the model did not run to its end" >&2
    exit 1
fi
failures=$(figure failures "$out/model_tb.log")

# The sequencer's own testbench reports as rtl_failures, kept apart from the testbench around the model.
echo "unknown_outputs = $unknowns"
echo "rtl_failures = $rtl_failures"
echo "failures = $failures"
