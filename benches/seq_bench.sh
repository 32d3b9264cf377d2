#!/usr/bin/env bash
# Self-checking bench of the sequencer around the GUNDAR model, prints failures = N
set -u

cd "$(dirname "$0")/.."

if [ -z "${PDK_ROOT:-}" ]; then
    echo "seq_bench: PDK_ROOT is not set" >&2
    exit 1
fi
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d) || exit 1
    trap 'rm -rf "$work"' EXIT
fi

if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/seq_bench.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" rtl/gundar_seq.sv \
        model/gundar_model.sv benches/seq_bench.sv > "$work/seq_bench_compile.log" 2>&1; then
    cat "$work/seq_bench_compile.log"
    echo "seq_bench: compile failed" >&2
    exit 1
fi

# vvp -N turns $fatal into a non-zero exit. Failed checks end the run normally and are counted.
vvp -N "$work/seq_bench.vvp" +params=benches/seq_bench.params > "$work/seq_bench.log" 2>&1
code=$?
grep -v '^failures = ' "$work/seq_bench.log"
if [ $code -ne 0 ]; then
    echo "seq_bench: the bench stopped with code $code" >&2
    exit 1
fi

summary=$(grep -E '^failures = [0-9]+$' "$work/seq_bench.log")
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
    echo "seq_bench: no single failures line in the output" >&2
    exit 1
fi
echo "$summary"
