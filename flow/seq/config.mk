# Stock ORFS flow of the wake-up sequencer on sky130hd (run by flow/seq/run_flow.sh)

SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gundar_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/gundar_seq.sv
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The state encoding carries the outputs, so FSM recoding stays off.
export SYNTH_ARGS = -nofsm

# Delay cells are kept out of the logic and the port buffers, as in scripts/synth_seq.tcl.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*

# corners
# The kit has no sky130_fd_sc_hd Liberty between 1.08 and 1.32 V, so the flow repairs
# and we time at the nearest ones, ss_n40C_1v28 and ff_n40C_1v56. The sequencer's
# function at 1.08 V is covered by the transistor benches.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# floorplan
# About 30 cells, so a fixed 60 um square with plenty of room is enough.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# timing repair
# The tree is built first and the SDC is read again after it, so the repair sees
# propagated clocks (post_cts.tcl).
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export SEQ_SDC = $(SEQ_FLOW_DIR)/constraint.sdc
