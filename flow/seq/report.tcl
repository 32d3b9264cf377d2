# Slack and antenna count of the routed sequencer at one corner
# run_flow.sh calls this once for each corner, so only one Liberty is loaded.

foreach name {SEQ_CORNER SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "report: $name is not set"
        exit 1
    }
}
set corner $::env(SEQ_CORNER)

# design
read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

# constraint check
# run_flow.sh fails on any warning that check_setup prints here.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# constraints as read, so run_flow.sh can see the derate
if {[info exists ::env(SEQ_SDC_OUT)]} {
    write_sdc -no_timestamp $::env(SEQ_SDC_OUT)
}

# figures
# worst_slack gives about 1e30 when no path is timed, which must not pass.
set setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
foreach value [list $setup_ns $hold_ns] {
    if {abs($value) > 1e6} {
        puts stderr "report: no timed path at $corner"
        exit 1
    }
}
set antenna_nets [check_antennas]

puts [format "setup_slack_%s_ns = %.4f" $corner $setup_ns]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold_ns]
puts "antenna_nets_$corner = $antenna_nets"
