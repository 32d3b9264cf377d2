#!/usr/bin/env bash
# Sequencer testbench on the RTL and on the synthesised netlist
set -u

cd "$(dirname "$0")/.."

if [ -z "${PDK_ROOT:-}" ]; then
    echo "sim_seq: PDK_ROOT is not set" >&2
    exit 1
fi
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/seq/gundar_seq.v
work=build/seq/sim
mkdir -p "$work"

status=0

# run_bench NAME DEFINE SOURCE
run_bench() {
    local name=$1 define=$2 source=$3
    local log=$work/$name.log

    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 $define -o "$work/$name.vvp" \
            "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$source" \
            tests/seq/tb_gundar_seq.sv > "$log" 2>&1; then
        cat "$log"
        echo "$name: compile failed"
        status=1
        return
    fi

    # vvp -N turns the $stop of a failing run into exit code 1.
    vvp -N "$work/$name.vvp" > "$log" 2>&1
    local code=$?
    grep '^FAIL\|^hazard' "$log"
    local summary
    summary=$(tail -n 1 "$log")
    echo "$name: $summary"
    if [ $code -ne 0 ] || ! [[ $summary =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
        status=1
    fi
}

run_bench rtl "" rtl/gundar_seq.sv

if [ ! -f "$netlist" ]; then
    echo "netlist: $netlist is missing, run the synthesis first"
    status=1
elif [ "$netlist" -ot rtl/gundar_seq.sv ]; then
    echo "netlist: $netlist is older than the RTL, run the synthesis again"
    status=1
else
    run_bench netlist -DNETLIST "$netlist"
fi

exit $status
