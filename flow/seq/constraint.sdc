# Constraints of the wake-up sequencer, for the flow and for the slack report

current_design gundar_seq

set period 40.0
set port_budget [expr {0.2 * $period}]

# clock
# GCLK of the clock gate is the same clock, gated. OpenSTA passes CLK through the
# gate's CLK to GCLK arc and checks GATE against CLK as a clock-gating check.
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# ports
# RST_N asserts asynchronously, but its release gets the same budget against CLK
# as an output, so recovery and removal stay checked.
set_input_delay $port_budget -clock clk [get_ports RST_N]
set_output_delay $port_budget -clock clk [all_outputs]

# WAKE is asynchronous. It reaches the first synchroniser stage and the clock
# gate's latch, which both resolve it, so its hold check is dropped and its delay
# is only bounded, to keep E1 within one period of WAKE.
set_input_delay 0 -clock clk [get_ports WAKE]
set_false_path -hold -from [get_ports WAKE]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports WAKE]

# clock entry
# The OR gate ahead of the clock gate passes CLK to it. Its other input changes
# only while CLK is high (it comes from flops of the rising edge) or with WAKE,
# which the clock gate's latch resolves, so no data path runs through its output
# into the tree. Without this, WAKE's 5 ns bound reached the leaves of the tree.
set_false_path -through [get_pins clock_entry/X]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
