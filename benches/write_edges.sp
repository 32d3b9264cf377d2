GUNDAR write enables of one write, from CLK through the control block
.param vdd=1.08
.include ../cells/gundar_gates.spice
.include ../cells/gundar_ctrl.spice
.include ../cells/gundar_column.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_rowdec.spice

* supplies
Vdd vdd_src 0 {vdd}
Rvddp vdd_src VDDP 1
Rvdda vdd_src VDDA 1

* A write of 1 to row 15, word 0, bit 0 at the edges at 20 and 60 ns, with the pins settled long
* before either edge as in the access bench. The second edge is measured.
Vclk clk_src 0 PULSE(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
xbuf_clk clk_src 0 0 VDDP VDDP CLK sky130_fd_sc_hd__buf_2
Vhigh high_src 0 {vdd}
xbuf_high high_src 0 0 VDDP VDDP HIGH sky130_fd_sc_hd__buf_2
xctrl CLK HIGH HIGH 0 0 HIGH HIGH HIGH HIGH HIGH 0 0 0 HIGH 0
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl

* The enables' own gates from the column, the CL/CR drivers and the row decoder. Data 1 into
* word 0 of row 15, so CS0, the row predecodes and DB0 are static and tied, and RP stays low.
xenable 0 WREN VDDP RWLEN WWLEN VDDP VDDA 0 gundar_wlenable
xnw0 WREN VDDP VDDP wsn0 VDDP 0 gundar_nand3
xnw1 WREN 0 VDDP wsn1 VDDP 0 gundar_nand3
xnw2 WREN 0 VDDP wsn2 VDDP 0 gundar_nand3
xnw3 WREN 0 VDDP wsn3 VDDP 0 gundar_nand3
xiw0 wsn0 WS0 VDDP 0 gundar_inv wn=1.5 wp=3
xl0 0 WS0 VDDP VDDP CL0 VDDA 0 gundar_cldriver
xr0 0 WS0 0 VDDP CR0 VDDA 0 gundar_cldriver
xl4 0 WS0 0 VDDP CL4 VDDA 0 gundar_cldriver
xr4 0 WS0 VDDP VDDP CR4 VDDA 0 gundar_cldriver
xl8 0 WS0 0 VDDP CL8 VDDA 0 gundar_cldriver
xr8 0 WS0 VDDP VDDP CR8 VDDA 0 gundar_cldriver
xl12 0 WS0 0 VDDP CL12 VDDA 0 gundar_cldriver
xr12 0 WS0 VDDP VDDP CR12 VDDA 0 gundar_cldriver
xb0 SD0 SDB0 DL0 WREN PREN VDDP 0 gundar_colbit
xb1 SD1 SDB1 DL1 WREN PREN VDDP 0 gundar_colbit
xb2 SD2 SDB2 DL2 WREN PREN VDDP 0 gundar_colbit
xb3 SD3 SDB3 DL3 WREN PREN VDDP 0 gundar_colbit
xrwl VDDP VDDP RWLEN RWL15 0 VDDP 0 gundar_wldriver
xwwl VDDP VDDP WWLEN WWL15 0 VDDP 0 gundar_wldriver

* Loads, each line's other gates as one device with its terminals at the gate's idle rail. PREN
* carries the 90 fF that the control block's last inverter is sized for, the wordlines their
* extracted 36 fF and 38 fF, CL and CR 12 fF.
Cpren PREN 0 90f
XMRWLEN_N 0 RWLEN 0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=0 as=0 pd=0 ps=0    $ 15 other NAND3 inputs of the decoder
XMRWLEN_P VDDP RWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=0 as=0 pd=0 ps=0
XMWWLEN_N 0 WWLEN 0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=0 as=0 pd=0 ps=0
XMWWLEN_P VDDP WWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=0 as=0 pd=0 ps=0
Crwl RWL15 0 36f
Cwwl WWL15 0 38f
XMRWL 0 RWL15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0    $ 32 PGL1 and PGR1
XMWWL 0 WWL15 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=0 as=0 pd=0 ps=0    $ 32 PGL2 and PGR2
Ccl CL0 0 12f
Ccr CR0 0 12f
XMCL 0 CL0 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=0 as=0 pd=0 ps=0    $ 16 SWL
XMCR 0 CR0 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=0 as=0 pd=0 ps=0    $ 16 SWR

* edges of the second write, at half VDD
.meas tran t_clk when v(CLK)='vdd/2' rise=1 td=55n
.meas tran t_pren when v(PREN)='vdd/2' rise=1 td=55n
.meas tran t_wren when v(WREN)='vdd/2' rise=1 td=55n
.meas tran t_drive when v(xb0.w1)='vdd/2' rise=1 td=55n
.meas tran t_ws when v(WS0)='vdd/2' rise=1 td=55n
.meas tran t_cl when v(CL0)='vdd/2' fall=1 td=55n
.meas tran t_wl when v(RWL15)='vdd/2' rise=1 td=55n
.meas tran t_wwl when v(WWL15)='vdd/2' rise=1 td=55n
.meas tran t_clk_fall when v(CLK)='vdd/2' fall=1 td=75n
.meas tran t_wren_off when v(WREN)='vdd/2' fall=1 td=75n
.meas tran t_ws_off when v(WS0)='vdd/2' fall=1 td=75n
.meas tran t_wl_off when v(RWL15)='vdd/2' fall=1 td=75n
.meas tran t_wwl_off when v(WWL15)='vdd/2' fall=1 td=75n
.meas tran t_pren_on when v(PREN)='vdd/2' fall=1 td=75n
.meas tran pren_ns param='(t_pren-t_clk)*1e9'
.meas tran wren_ns param='(t_wren-t_clk)*1e9'
.meas tran drive_ns param='(t_drive-t_clk)*1e9'
.meas tran ws_ns param='(t_ws-t_clk)*1e9'
.meas tran cl_ns param='(t_cl-t_clk)*1e9'
.meas tran wl_ns param='(t_wl-t_clk)*1e9'
.meas tran wwl_ns param='(t_wwl-t_clk)*1e9'
.meas tran wren_off_ns param='(t_wren_off-t_clk)*1e9'
.meas tran ws_off_ns param='(t_ws_off-t_clk)*1e9'
.meas tran wl_off_ns param='(t_wl_off-t_clk)*1e9'
.meas tran wwl_off_ns param='(t_wwl_off-t_clk)*1e9'
.meas tran pren_on_ns param='(t_pren_on-t_clk)*1e9'

.save v(CLK) v(PREN) v(WREN) v(xb0.w1) v(WS0) v(CL0) v(RWL15) v(WWL15)
.tran 20p 100n
.end
