GUNDAR Q pins, read edge and clamped leakage of the sense block's VDD pin
.param vdd=1.2 vret=0.8
.include ../cells/gundar_gates.spice
.include ../cells/gundar_power.spice
.include ../cells/gundar_sense.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_rowdec.spice

* supplies
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 {vret}
Rvret vret_src VRET 1

* CLK pin and the sequencer's clock gate, held open. The other nine flops of the
* sequencer load the gated clock as their CLK pins.
Vclk clk_src 0 PULSE(0 {vdd} 9.9n 0.2n 0.2n 19.8n 40n)
xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2
xgate CLK VDD 0 0 VDD VDD gated_clock sky130_fd_sc_hd__dlclkp_1
Cgated gated_clock 0 16f

* CLAMP flop: 0 at the 10 ns edge, 1 at the 130 ns edge
Vnext next_src 0 PWL(0 0 110n 0 110.2n {vdd})
xbuf_next next_src 0 0 VDD VDD next_state_1 sky130_fd_sc_hd__buf_1
xflop gated_clock next_state_1 VDD 0 0 VDD VDD CLAMP sky130_fd_sc_hd__dfstp_4

* CLAMP inputs inside the sequencer, other inputs at their awake levels
xpre CLAMP 0 0 VDD VDD PRE_HOLD sky130_fd_sc_hd__buf_1
xseq16 CLAMP 0 0 VDD VDD seq16 sky130_fd_sc_hd__clkinv_1
xseq17 CLAMP VDD VDD 0 0 VDD VDD seq17 sky130_fd_sc_hd__nand3b_1
xseq19 0 CLAMP VDD 0 0 VDD VDD seq19 sky130_fd_sc_hd__and3b_1
xseq21 VDD VDD CLAMP 0 0 VDD VDD seq21 sky130_fd_sc_hd__nor3b_1
xseq25 VDD VDD 0 CLAMP 0 0 VDD VDD seq25 sky130_fd_sc_hd__nor4b_1
Cpre PRE_HOLD 0 2f

* CLAMP buffer and its loads as in the top level, with the Q isolation on the flop
xclampbuf CLAMP 0 0 VDD VDD CLAMPBUF sky130_fd_sc_hd__buf_2

* corner wire as in the top level
Cwclamp CLAMP 0 10.8f
Cwclampbuf CLAMPBUF 0 10.8f
Cwprehold PRE_HOLD 0 10.8f

* awake rails: header on, array on VDD
xpower VDD VDD VDD CLAMPBUF VDD VRET VDDP VDDA CLAMPB CLAMPN 0 gundar_power

* the output latches start at 0, a read of 1 on every bit at 100 ns sets them, and Q stays high
* until CLAMP
.ic v(xsense.xb0.ql)=0 v(xsense.xb1.ql)=0 v(xsense.xb2.ql)=0 v(xsense.xb3.ql)=0
.ic v(xsense.xb0.qlb)={vdd} v(xsense.xb1.qlb)={vdd} v(xsense.xb2.qlb)={vdd} v(xsense.xb3.qlb)={vdd}
Vrd rd_src 0 PWL(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0)
xbuf_rd rd_src 0 0 VDD VDD RDSTART sky130_fd_sc_hd__buf_1
Vsd sd_src 0 {vdd}
Rsd sd_src SD 1k
Vsdb sdb_src 0 {vdd-0.2}
Rsdb sdb_src SDB 1k

* the rest of the CLAMPN and CLAMPB loads: column drivers and wordline clamps
xclcr RDSTART 0 0 0 0 0 0 0 0 0 CLAMPN RWLEN WWLEN RWLR
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15 VDDP VDDA 0 gundar_clcr
xrowdec 0 0 0 0 RWLEN WWLEN CLAMPB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP 0 gundar_rowdec

VDDSsrc VDDS 0 {vdd}
xsense SD SDB SD SDB SD SDB SD SDB RWLR CLAMP CLAMPN 0 Q0 Q1 Q2 Q3 READY VDDP VDDS 0 gundar_sense

* pins into a kit inverter and 10 fF
xload_q0 Q0 0 0 VIO VIO q0_load sky130_fd_sc_hd__inv_2
xload_q1 Q1 0 0 VIO VIO q1_load sky130_fd_sc_hd__inv_2
xload_q2 Q2 0 0 VIO VIO q2_load sky130_fd_sc_hd__inv_2
xload_q3 Q3 0 0 VIO VIO q3_load sky130_fd_sc_hd__inv_2
xload_ready READY 0 0 VIO VIO ready_load sky130_fd_sc_hd__inv_2
Cq0 Q0 0 10f
Cq1 Q1 0 10f
Cq2 Q2 0 10f
Cq3 Q3 0 10f
Cready READY 0 10f

* read edge, SAE to the last Q at 90%
.meas tran q_before max par('max(max(v(Q0),v(Q1)),max(v(Q2),v(Q3)))') from=80n to=99n
.meas tran t_sae when v(xsense.SAE)='vdd/2' rise=1 td=95n
.meas tran t_q0r when v(Q0)='0.9*vdd' rise=1 td=95n
.meas tran t_q3r when v(Q3)='0.9*vdd' rise=1 td=95n
.meas tran sae_q_ns param='(max(t_q0r,t_q3r)-t_sae)*1e9'

* sleep entry, CLAMP to the last Q at 10%
.meas tran q_high_min min par('min(min(v(Q0),v(Q1)),min(v(Q2),v(Q3)))') from=120n to=129n
.meas tran t_clamp when v(CLAMP)='vdd/2' rise=1 td=125n
.meas tran t_q0f when v(Q0)='0.1*vdd' fall=1 td=125n
.meas tran t_q3f when v(Q3)='0.1*vdd' fall=1 td=125n
.meas tran q_low_ns param='(max(t_q0f,t_q3f)-t_clamp)*1e9'

* clamped leakage of the block's VDD pin
.meas tran ileak_na avg par('-i(VDDSsrc)*1e9') from=230n to=280n

.tran 10p 280n 0 200p
.end
