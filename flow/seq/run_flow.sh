#!/usr/bin/env bash
# Stock ORFS flow of the wake-up sequencer, then slack and violations at the slow and fast corners
set -u -o pipefail

cd "$(dirname "$0")/../.."
root=$PWD

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

for name in PDK_ROOT FLOW_HOME; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done

flow_dir=$root/flow/seq
work=$root/build/seq_flow
results=$work/results/sky130hd/gundar_seq/base
logs=$work/logs/sky130hd/gundar_seq/base
reports=$work/reports/sky130hd/gundar_seq/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# flow
# One core keeps detailed routing repeatable. Make runs inside build/seq_flow, so
# nothing is written under FLOW_HOME.
make_args=(-C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
    WORK_HOME="$work" NUM_CORES=1)

/usr/bin/time -f "%e %U %S %M" -o "$work/flow.time" make "${make_args[@]}" finish \
    > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; fail "the flow failed, see $work/flow.log"; }
read -r wall user system peak_kb < "$work/flow.time" || fail "no flow time"

# KLayout DRC
# The platform's deck runs four threads and leaves out the front-end rules. We run
# a copy with one thread and every section on.
sed -e 's/^threads([0-9]*)/threads(1)/' -e 's/^FEOL *= *false/FEOL = true/' \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/drc.lydrc"
grep -q '^threads(1)' "$work/drc.lydrc" && grep -q '^FEOL = true' "$work/drc.lydrc" \
    || fail "the DRC deck no longer has the expected settings"
make "${make_args[@]}" drc KLAYOUT_DRC_FILE="$work/drc.lydrc" > "$work/drc.log" 2>&1 \
    || { tail -n 30 "$work/drc.log"; fail "the KLayout DRC failed"; }
grep -q '<category>' "$reports/6_drc.lyrdb" 2>/dev/null || fail "the DRC report has no rule categories"
drc_klayout=$(grep -c '<value>' "$reports/6_drc.lyrdb")

# detailed-route violations
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
route_violations=$(grep 'Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*\.$' | tr -d .)
[[ $route_violations =~ ^[0-9]+$ ]] || fail "no violation count in the detailed-route log"

# slack at each corner, one Liberty at a time
# The SPEF is the flow's own OpenRCX extraction, so both corners use nominal RC.
declare -A lib=([slow]=sky130_fd_sc_hd__ss_n40C_1v28.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v56.lib)
declare -A setup hold antenna
for corner in slow fast; do
    log=$work/timing_$corner.log
    SEQ_CORNER=$corner SEQ_LIB=$lib_dir/${lib[$corner]} SEQ_ODB=$results/6_final.odb \
        SEQ_SPEF=$results/6_final.spef SEQ_SDC=$flow_dir/constraint.sdc \
        SEQ_SDC_OUT=$work/timing_$corner.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$flow_dir/report.tcl" > "$log" 2>&1 \
        || { tail -n 30 "$log"; fail "timing at $corner failed"; }

    # check_setup must be silent
    setup_warnings=$(sed -n '/^check_setup begin$/,/^check_setup end$/p' "$log" | grep -vc '^check_setup')
    [ "$setup_warnings" -eq 0 ] || { cat "$log"; fail "check_setup warns at $corner"; }
    grep -q 'set_timing_derate -early.*0\.95' "$work/timing_$corner.sdc" \
        && grep -q 'set_timing_derate -late.*1\.05' "$work/timing_$corner.sdc" \
        || fail "the 5% derate is not in the constraints as read at $corner"

    setup[$corner]=$(sed -n "s/^setup_slack_${corner}_ns = \(-\?[0-9.]*\)$/\1/p" "$log")
    hold[$corner]=$(sed -n "s/^hold_slack_${corner}_ns = \(-\?[0-9.]*\)$/\1/p" "$log")
    antenna[$corner]=$(sed -n "s/^antenna_nets_${corner} = \([0-9]*\)$/\1/p" "$log")
    for value in "${setup[$corner]}" "${hold[$corner]}" "${antenna[$corner]}"; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "a figure is missing from $log"
    done
done

# figures
worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a + 0 < b + 0) ? a : b }'
}
antenna_nets=$(( antenna[slow] > antenna[fast] ? antenna[slow] : antenna[fast] ))
violations=$((route_violations + antenna_nets + drc_klayout))

echo "route_violations = $route_violations"
echo "antenna_nets = $antenna_nets"
echo "drc_klayout = $drc_klayout"
echo "violations = $violations"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${setup[$corner]}"
    echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "flow_wall_s = $wall"
echo "flow_cpu_s = $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f\n", u + s }')"
echo "flow_peak_mb = $((peak_kb / 1024))"
