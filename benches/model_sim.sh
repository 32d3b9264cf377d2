#!/usr/bin/env bash
# Read testbench of the GUNDAR model: benches/model_sim.sh PARAMS_FILE WORKDIR
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 PARAMS_FILE WORKDIR" >&2
    exit 2
fi
if [ ! -f "$1" ]; then
    echo "model_sim: no parameter file $1" >&2
    exit 1
fi
params=$(realpath "$1")
mkdir -p "$2" || exit 1
work=$(realpath "$2")

cd "$(dirname "$0")/.."

if [ -z "${PDK_ROOT:-}" ]; then
    echo "model_sim: PDK_ROOT is not set" >&2
    exit 1
fi
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/model_read.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" rtl/gundar_seq.sv \
        model/gundar_model.sv benches/model_read.sv > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "model_sim: compile failed" >&2
    exit 1
fi

# vvp -N turns $fatal and $stop into a non-zero exit.
vvp -N "$work/model_read.vvp" "+params=$params" > "$work/model_read.log" 2>&1
code=$?
cat "$work/model_read.log"
if [ $code -ne 0 ]; then
    echo "model_sim: the testbench stopped with code $code" >&2
    exit 1
fi

for figure in model_access_ns model_wake_ns model_sleep_vdd_ua model_sleep_vret_ua model_sleep_ua \
        model_idle_ua model_errors; do
    if ! grep -q "^$figure = " "$work/model_read.log"; then
        echo "model_sim: no $figure in the output" >&2
        exit 1
    fi
done
