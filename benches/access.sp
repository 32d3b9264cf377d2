GUNDAR read access, row 15, words 2 and 3
.param vdd=1.08 vret=0.8
.include ../cells/gundar_array.spice
.include ../cells/gundar.spice
.include macro_io.spice
.include access_stimulus.spice

* supplies, VDD first
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 PWL(0 0 50n {vdd})
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 PWL(0 0 50n 0 100n {vret})
Rvret vret_src VRET 1

* 1111 and 0000 are written at edges 9 and 10 and read back at edges 11 and 12 (460 and 500 ns)
.meas tran t_clk1 when v(CLK)='vdd/2' rise=1 td=455n
.meas tran t_q0r when v(Q0)='0.9*vdd' rise=1 td=455n
.meas tran t_q1r when v(Q1)='0.9*vdd' rise=1 td=455n
.meas tran t_q2r when v(Q2)='0.9*vdd' rise=1 td=455n
.meas tran t_q3r when v(Q3)='0.9*vdd' rise=1 td=455n
.meas tran t_clk0 when v(CLK)='vdd/2' rise=1 td=495n
.meas tran t_q0f when v(Q0)='0.1*vdd' fall=1 td=495n
.meas tran t_q1f when v(Q1)='0.1*vdd' fall=1 td=495n
.meas tran t_q2f when v(Q2)='0.1*vdd' fall=1 td=495n
.meas tran t_q3f when v(Q3)='0.1*vdd' fall=1 td=495n
.meas tran tacc1_ns param='(max(max(t_q0r,t_q1r),max(t_q2r,t_q3r))-t_clk1)*1e9'
.meas tran tacc0_ns param='(max(max(t_q0f,t_q1f),max(t_q2f,t_q3f))-t_clk0)*1e9'
.meas tran tacc_ns param='max(tacc1_ns,tacc0_ns)'

* read path of the read of 1111, bit 3 (column 14). SD3 stays near the precharge level, so the split
* is taken where SDB3 is 120 mV below VDD, a little early by the header's drop
.meas tran t_rdstart when v(xdut.rdstart)='vdd/2' rise=1 td=455n
.meas tran t_cl when v(xdut.cl14)='0.1*vdd' fall=1 td=455n
.meas tran t_rwl when v(xdut.rwl15)='0.9*vdd' rise=1 td=455n
.meas tran t_split when v(xdut.sdb3)='vdd-0.12' fall=1 td=455n
.meas tran t_sae when v(xdut.xsense.sae)='vdd/2' rise=1 td=455n
.meas tran t_rwl_off when v(xdut.rwl15)='0.1*vdd' fall=1 td=455n
.meas tran t_cl_back when v(xdut.cl14)='0.1*vdd' rise=1 td=455n
.meas tran step_rdstart_ns param='(t_rdstart-t_clk1)*1e9'
.meas tran step_clcr_ns param='(t_cl-t_rdstart)*1e9'
.meas tran step_rwl_ns param='(t_rwl-t_cl)*1e9'
.meas tran step_split_ns param='(t_split-t_rwl)*1e9'
.meas tran step_sae_ns param='(t_sae-t_split)*1e9'
.meas tran step_q_ns param='(max(max(t_q0r,t_q1r),max(t_q2r,t_q3r))-t_sae)*1e9'
.meas tran pulse_after_sae_ns param='(t_rwl_off-t_sae)*1e9'
.meas tran clcr_after_rwl_ns param='(t_cl_back-t_rwl_off)*1e9'

* bitline split at the amplifier when SAE rises, bit 3, in the read of 1111 and of 0000
.meas tran split_sae1 find par('v(xdut.sd3)-v(xdut.sdb3)') when v(xdut.xsense.sae)='vdd/2' rise=1 td=455n
.meas tran split_sae0 find par('v(xdut.sdb3)-v(xdut.sd3)') when v(xdut.xsense.sae)='vdd/2' rise=1 td=495n
.meas tran split_sae_mv param='1000*min(split_sae1,split_sae0)'

* write drivers of bit 3 against the precharge turning off, in the writes of 1111 and 0000 at
* edges 9 and 10 (380 and 420 ns)
.meas tran t_pren1 when v(xdut.pren)='vdd/2' rise=1 td=375n
.meas tran t_write1 when v(xdut.xcolumn.xb3.w1)='vdd/2' rise=1 td=375n
.meas tran t_pren0 when v(xdut.pren)='vdd/2' rise=1 td=415n
.meas tran t_write0 when v(xdut.xcolumn.xb3.w0)='vdd/2' rise=1 td=415n
.meas tran write_after_pren_ns param='min(t_write1-t_pren1,t_write0-t_pren0)*1e9'

* save only what the measures read
.save v(CLK) v(Q0) v(Q1) v(Q2) v(Q3) v(xdut.rdstart) v(xdut.cl14) v(xdut.rwl15) v(xdut.sdb3) v(xdut.sd3) v(xdut.xsense.sae)
+ v(xdut.pren) v(xdut.xcolumn.xb3.w1) v(xdut.xcolumn.xb3.w0)

* VDD and VRET start at 0 V, so the macro starts unpowered and only the input buffers on VIO
* move in the first picoseconds. uic skips an operating point that took 42% of the run at
* ss_000C_1v08 and 0 C (591 s against 345 s); tacc_ns was 12.6968 ns with and without it.
* Device bypass as in the pattern deck.
.option klu bypass=1
.tran 0.1n 560n 0 0.5n uic
.end
