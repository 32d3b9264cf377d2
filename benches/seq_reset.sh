#!/usr/bin/env bash
# Reset test of the synthesised sequencer netlist in Icarus
set -u

cd "$(dirname "$0")/.."

fail() {
    echo "seq_reset: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/seq/gundar_seq.v
work=${SIGNOFF_DIR:-build/seq_reset}
mkdir -p "$work"

# netlist
[ -f "$netlist" ] || fail "$netlist is missing, run make netlists first"
[ "$netlist" -nt rtl/gundar_seq.sv ] || fail "$netlist is older than the RTL, run make netlists again"

# compile
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/seq_reset.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" benches/seq_reset.sv \
    > "$work/compile.log" 2>&1 || { awk 1 "$work/compile.log"; fail "compile failed"; }

# run
# vvp -N turns a $fatal into a non-zero exit code.
vvp -N "$work/seq_reset.vvp" > "$work/run.log" 2>&1 || { awk 1 "$work/run.log"; fail "simulation failed"; }

grep '^UNKNOWN\|^WRONG' "$work/run.log" | head -n 20

# figures
checks=$(sed -n 's/^reset_checks = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
wrong=$(sed -n 's/^reset_wrong = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
[[ $checks =~ ^[0-9]+$ && $wrong =~ ^[0-9]+$ && $unknowns =~ ^[0-9]+$ ]] \
    || { awk 1 "$work/run.log"; fail "no figures in the simulation log"; }
[ "$checks" -gt 0 ] || fail "no output was checked"

echo "reset_checks = $checks"
echo "reset_wrong = $wrong"
echo "unknowns = $unknowns"
