GUNDAR first access after a wake: READY through the control block's latch before E5
.param vdd=1.2 vret=0.8
.include ../cells/gundar_gates.spice
.include ../cells/gundar_ctrl.spice
.include ../build/seq/gundar_seq.spice
.include ../cells/gundar_power.spice
.include ../cells/gundar_sense.spice

* supplies
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 {vret}
Rvret vret_src VRET 1

* CLK at 25 MHz, rising at 20 ns + k 40 ns at the source. WAKE rises 3 ns after the edge of
* cycle 1, as in the pattern, so that edge misses it: E1 is cycle 2 and E5 cycle 6. WAKE falls
* 10 ns after the edge of cycle 7 (J), so the last access is taken at cycle 10 (J+3). A read of
* address 1 is held at the inputs throughout.
Vclk clk_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
Vrst rst_n_src 0 PWL(0 0 50n 0 50.2n {vdd})
Vwake wake_src 0 PWL(0 0 63n 0 63.2n {vdd} 310n {vdd} 310.2n 0)
Vce ce_src 0 {vdd}
Vlow low_src 0 0
Vhigh high_src 0 {vdd}

* pin drivers
xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2
xbuf_rst_n rst_n_src 0 0 VIO VIO RST_N sky130_fd_sc_hd__buf_2
xbuf_wake wake_src 0 0 VIO VIO WAKE sky130_fd_sc_hd__buf_2
xbuf_ce ce_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2
xbuf_we low_src 0 0 VIO VIO WE sky130_fd_sc_hd__buf_2
xbuf_a0 high_src 0 0 VIO VIO A0 sky130_fd_sc_hd__buf_2
xbuf_a1 low_src 0 0 VIO VIO A1 sky130_fd_sc_hd__buf_2
xbuf_a2 low_src 0 0 VIO VIO A2 sky130_fd_sc_hd__buf_2
xbuf_a3 low_src 0 0 VIO VIO A3 sky130_fd_sc_hd__buf_2
xbuf_a4 low_src 0 0 VIO VIO A4 sky130_fd_sc_hd__buf_2
xbuf_a5 low_src 0 0 VIO VIO A5 sky130_fd_sc_hd__buf_2
xbuf_d0 low_src 0 0 VIO VIO D0 sky130_fd_sc_hd__buf_2
xbuf_d1 low_src 0 0 VIO VIO D1 sky130_fd_sc_hd__buf_2
xbuf_d2 low_src 0 0 VIO VIO D2 sky130_fd_sc_hd__buf_2
xbuf_d3 low_src 0 0 VIO VIO D3 sky130_fd_sc_hd__buf_2

* the macro's sequencer, power, control and sense blocks as in the top level
xseq CLK RST_N WAKE HDR_EN1 HDR_EN2 RSEL CLAMP PRE_HOLD READYI VDD 0 gundar_seq
xclampbuf CLAMP 0 0 VDD VDD CLAMPBUF sky130_fd_sc_hd__buf_2
xpower HDR_EN1 HDR_EN2 RSEL CLAMPBUF VDD VRET VDDP VDDA CLAMPB CLAMPN 0 gundar_power
xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl
xsense VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP 0 CLAMP CLAMPN READYI Q0 Q1 Q2 Q3 READY VDDP VDD 0 gundar_sense
Cwclamp CLAMP 0 10.8f
Cwclampbuf CLAMPBUF 0 10.8f
Cwhdren1 HDR_EN1 0 10.8f
Cwhdren2 HDR_EN2 0 10.8f
Cwrsel RSEL 0 10.8f
Cwprehold PRE_HOLD 0 10.8f
Cwreadyi READYI 0 10.8f

* output loads
xload_ready READY 0 0 VIO VIO ready_load sky130_fd_sc_hd__inv_2
Cready READY 0 10f

* A step of 1 ns or more can skip the kit flops' master to slave handoff. Against 0.05 ns the
* 0.25 ns maximum step moved ready_setup_ns by 0.09 ns and ready_hold_ns by 0.013 ns.
.csparam supply={vdd}
.option klu
.tran 0.05n 490n 0 0.25n

.control
set num_threads=1
run
let half = supply / 2

* The control block's READY latch closes as CLKD rises after each edge. READY must change after
* the close at E4 (edge 5) and reach the latch output before the close at E5 (edge 6), and fall
* likewise between J+3 (edge 10) and J+4 (edge 11).
meas tran close_e4 when v(xctrl.CLKD)=half rise=1 td=215n
meas tran close_e5 when v(xctrl.CLKD)=half rise=1 td=255n
meas tran close_j3 when v(xctrl.CLKD)=half rise=1 td=415n
meas tran close_j4 when v(xctrl.CLKD)=half rise=1 td=455n
meas tran readyi_rise when v(READYI)=half rise=1
meas tran readyi_fall when v(READYI)=half fall=1
meas tran readyl_rise when v(xctrl.readyl)=half rise=1 td=readyi_rise
meas tran readyl_fall when v(xctrl.readyl)=half fall=1 td=readyi_fall
let ready_hold_ns = min(readyi_rise - close_e4, readyi_fall - close_j3) * 1e9
let ready_setup_ns = min(close_e5 - readyl_rise, close_j4 - readyl_fall) * 1e9

* accesses, edge k at 20 ns + k 40 ns: E5 is edge 6 and J edge 7
meas tran first_start when v(RDSTART)=half rise=1
meas tran last_start when v(RDSTART)=half rise=last
let first_access_edge = floor((first_start - 20e-9) / 40e-9) - 1
let last_access_after_j = floor((last_start - 20e-9) / 40e-9) - 7
let points = length(time)
let high = v(RDSTART) gt half
let accesses = mean(high[1,points-1] gt high[0,points-2]) * (points - 1)
print ready_setup_ns ready_hold_ns first_access_edge last_access_after_j accesses
.endc

.end
