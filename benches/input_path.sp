GUNDAR input path: latches, word selects and wordline enables under the pattern's timing
.param vdd=1.2 advance=0
.csparam vdd={vdd}
.include ../cells/gundar_gates.spice
.include ../cells/gundar_ctrl.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_clcr.spice

* supplies, the periphery rail ideal
VIOsrc VIO 0 {vdd}
VDDPsrc VDDP 0 {vdd}
VDDAsrc VDDA 0 {vdd}

* clock at 25 MHz, first rising edge at 20 ns at the source
Vclk clk_src 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)

* Inputs as the pattern drives them, 2 ns after each rising edge with a 0.2 ns ramp at the source,
* less advance, which moves every change earlier to find the hold time. The cycles are those of
* the pattern around its failing writes:
* cycle 0: pattern cycle 10, write 2 0000
* cycle 1: pattern cycle 11, write 3 1111
* cycle 2: pattern cycle 12, write 4 1111
* cycle 3: pattern cycle 13, write 5 0000
* cycle 4: pattern cycle 14, write 6 1111
* cycle 5: pattern cycle 15, write 7 0000
* cycle 6: pattern cycle 16, write 8 0000
* cycle 7: pattern cycle 17, write 9 1111
* cycle 8: pattern cycle 66, write 58 0000
* cycle 9: pattern cycle 67, write 59 1111
* cycle 10: pattern cycle 68, write 60 1111
* cycle 11: pattern cycle 69, write 61 0000
* cycle 12: pattern cycle 70, write 62 1111
* cycle 13: pattern cycle 71, write 63 0000
* cycle 14: pattern cycle 72, read 1 0000
* cycle 15: pattern cycle 393, write 28 0000
* cycle 16: pattern cycle 394, read 29 1111
* cycle 17: pattern cycle 395, write 29 1111
* cycle 18: pattern cycle 396, read 30 0000
* cycle 19: pattern cycle 397, write 30 0000
* cycle 20: pattern cycle 398, read 31 1111
* cycle 21: pattern cycle 399, write 31 1111
Vce ce_src 0 {vdd}
Vwe we_src 0 PWL(
+ 0n {vdd} {542e-9-advance} {vdd} {542.2e-9-advance} 0 {582e-9-advance} 0
+ {582.2e-9-advance} {vdd} {622e-9-advance} {vdd} {622.2e-9-advance} 0 {662e-9-advance} 0
+ {662.2e-9-advance} {vdd} {702e-9-advance} {vdd} {702.2e-9-advance} 0 {742e-9-advance} 0
+ {742.2e-9-advance} {vdd} {782e-9-advance} {vdd} {782.2e-9-advance} 0 {822e-9-advance} 0
+ {822.2e-9-advance} {vdd}
+ )
Va0 a0_src 0 PWL(
+ 0n 0 {22e-9-advance} 0 {22.2e-9-advance} {vdd} {62e-9-advance} {vdd}
+ {62.2e-9-advance} 0 {102e-9-advance} 0 {102.2e-9-advance} {vdd} {142e-9-advance} {vdd}
+ {142.2e-9-advance} 0 {182e-9-advance} 0 {182.2e-9-advance} {vdd} {222e-9-advance} {vdd}
+ {222.2e-9-advance} 0 {262e-9-advance} 0 {262.2e-9-advance} {vdd} {302e-9-advance} {vdd}
+ {302.2e-9-advance} 0 {342e-9-advance} 0 {342.2e-9-advance} {vdd} {382e-9-advance} {vdd}
+ {382.2e-9-advance} 0 {422e-9-advance} 0 {422.2e-9-advance} {vdd} {462e-9-advance} {vdd}
+ {462.2e-9-advance} 0 {502e-9-advance} 0 {502.2e-9-advance} {vdd} {582e-9-advance} {vdd}
+ {582.2e-9-advance} 0 {622e-9-advance} 0 {622.2e-9-advance} {vdd} {702e-9-advance} {vdd}
+ {702.2e-9-advance} 0 {782e-9-advance} 0 {782.2e-9-advance} {vdd}
+ )
Va1 a1_src 0 PWL(
+ 0n {vdd} {62e-9-advance} {vdd} {62.2e-9-advance} 0 {142e-9-advance} 0
+ {142.2e-9-advance} {vdd} {222e-9-advance} {vdd} {222.2e-9-advance} 0 {302e-9-advance} 0
+ {302.2e-9-advance} {vdd} {382e-9-advance} {vdd} {382.2e-9-advance} 0 {462e-9-advance} 0
+ {462.2e-9-advance} {vdd} {542e-9-advance} {vdd} {542.2e-9-advance} 0 {702e-9-advance} 0
+ {702.2e-9-advance} {vdd}
+ )
Va2 a2_src 0 PWL(
+ 0n 0 {62e-9-advance} 0 {62.2e-9-advance} {vdd} {222e-9-advance} {vdd}
+ {222.2e-9-advance} 0 {382e-9-advance} 0 {382.2e-9-advance} {vdd} {542e-9-advance} {vdd}
+ {542.2e-9-advance} 0 {582e-9-advance} 0 {582.2e-9-advance} {vdd}
+ )
Va3 a3_src 0 PWL(
+ 0n 0 {222e-9-advance} 0 {222.2e-9-advance} {vdd} {542e-9-advance} {vdd}
+ {542.2e-9-advance} 0 {582e-9-advance} 0 {582.2e-9-advance} {vdd}
+ )
Va4 a4_src 0 PWL(
+ 0n 0 {302e-9-advance} 0 {302.2e-9-advance} {vdd} {542e-9-advance} {vdd}
+ {542.2e-9-advance} 0 {582e-9-advance} 0 {582.2e-9-advance} {vdd}
+ )
Va5 a5_src 0 PWL(
+ 0n 0 {302e-9-advance} 0 {302.2e-9-advance} {vdd} {542e-9-advance} {vdd}
+ {542.2e-9-advance} 0
+ )
Vd0 d0_src 0 PWL(
+ 0n 0 {22e-9-advance} 0 {22.2e-9-advance} {vdd} {102e-9-advance} {vdd}
+ {102.2e-9-advance} 0 {142e-9-advance} 0 {142.2e-9-advance} {vdd} {182e-9-advance} {vdd}
+ {182.2e-9-advance} 0 {262e-9-advance} 0 {262.2e-9-advance} {vdd} {302e-9-advance} {vdd}
+ {302.2e-9-advance} 0 {342e-9-advance} 0 {342.2e-9-advance} {vdd} {422e-9-advance} {vdd}
+ {422.2e-9-advance} 0 {462e-9-advance} 0 {462.2e-9-advance} {vdd} {502e-9-advance} {vdd}
+ {502.2e-9-advance} 0 {622e-9-advance} 0 {622.2e-9-advance} {vdd} {702e-9-advance} {vdd}
+ {702.2e-9-advance} 0 {782e-9-advance} 0 {782.2e-9-advance} {vdd}
+ )
Vd1 d1_src 0 PWL(
+ 0n 0 {22e-9-advance} 0 {22.2e-9-advance} {vdd} {102e-9-advance} {vdd}
+ {102.2e-9-advance} 0 {142e-9-advance} 0 {142.2e-9-advance} {vdd} {182e-9-advance} {vdd}
+ {182.2e-9-advance} 0 {262e-9-advance} 0 {262.2e-9-advance} {vdd} {302e-9-advance} {vdd}
+ {302.2e-9-advance} 0 {342e-9-advance} 0 {342.2e-9-advance} {vdd} {422e-9-advance} {vdd}
+ {422.2e-9-advance} 0 {462e-9-advance} 0 {462.2e-9-advance} {vdd} {502e-9-advance} {vdd}
+ {502.2e-9-advance} 0 {622e-9-advance} 0 {622.2e-9-advance} {vdd} {702e-9-advance} {vdd}
+ {702.2e-9-advance} 0 {782e-9-advance} 0 {782.2e-9-advance} {vdd}
+ )
Vd2 d2_src 0 PWL(
+ 0n 0 {22e-9-advance} 0 {22.2e-9-advance} {vdd} {102e-9-advance} {vdd}
+ {102.2e-9-advance} 0 {142e-9-advance} 0 {142.2e-9-advance} {vdd} {182e-9-advance} {vdd}
+ {182.2e-9-advance} 0 {262e-9-advance} 0 {262.2e-9-advance} {vdd} {302e-9-advance} {vdd}
+ {302.2e-9-advance} 0 {342e-9-advance} 0 {342.2e-9-advance} {vdd} {422e-9-advance} {vdd}
+ {422.2e-9-advance} 0 {462e-9-advance} 0 {462.2e-9-advance} {vdd} {502e-9-advance} {vdd}
+ {502.2e-9-advance} 0 {622e-9-advance} 0 {622.2e-9-advance} {vdd} {702e-9-advance} {vdd}
+ {702.2e-9-advance} 0 {782e-9-advance} 0 {782.2e-9-advance} {vdd}
+ )
Vd3 d3_src 0 PWL(
+ 0n 0 {22e-9-advance} 0 {22.2e-9-advance} {vdd} {102e-9-advance} {vdd}
+ {102.2e-9-advance} 0 {142e-9-advance} 0 {142.2e-9-advance} {vdd} {182e-9-advance} {vdd}
+ {182.2e-9-advance} 0 {262e-9-advance} 0 {262.2e-9-advance} {vdd} {302e-9-advance} {vdd}
+ {302.2e-9-advance} 0 {342e-9-advance} 0 {342.2e-9-advance} {vdd} {422e-9-advance} {vdd}
+ {422.2e-9-advance} 0 {462e-9-advance} 0 {462.2e-9-advance} {vdd} {502e-9-advance} {vdd}
+ {502.2e-9-advance} 0 {622e-9-advance} 0 {622.2e-9-advance} {vdd} {702e-9-advance} {vdd}
+ {702.2e-9-advance} 0 {782e-9-advance} 0 {782.2e-9-advance} {vdd}
+ )

* pin drivers as in the pattern
xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2
xbuf_ce ce_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2
xbuf_we we_src 0 0 VIO VIO WE sky130_fd_sc_hd__buf_2
xbuf_a0 a0_src 0 0 VIO VIO A0 sky130_fd_sc_hd__buf_2
xbuf_a1 a1_src 0 0 VIO VIO A1 sky130_fd_sc_hd__buf_2
xbuf_a2 a2_src 0 0 VIO VIO A2 sky130_fd_sc_hd__buf_2
xbuf_a3 a3_src 0 0 VIO VIO A3 sky130_fd_sc_hd__buf_2
xbuf_a4 a4_src 0 0 VIO VIO A4 sky130_fd_sc_hd__buf_2
xbuf_a5 a5_src 0 0 VIO VIO A5 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_src 0 0 VIO VIO D0 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_src 0 0 VIO VIO D1 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_src 0 0 VIO VIO D2 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_src 0 0 VIO VIO D3 sky130_fd_sc_hd__buf_2

* awake sequencer and power block outputs
Vready READYI 0 {vdd}
Vclampn CLAMPN 0 {vdd}
Vprehold PRE_HOLD 0 0
Vclampb CLAMPB 0 0

* Control whole. Of gundar_rowdec, gundar_clcr and gundar_column only the write path is placed,
* wired as in those cells, which keeps the deck near 600 kit transistors at about 1 MB each.
xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl

* row predecoder and write wordline drivers of gundar_rowdec
xinv0 RA0 RAN0 VDDP 0 gundar_inv wn=0.42 wp=0.84
xinv1 RA1 RAN1 VDDP 0 gundar_inv wn=0.42 wp=0.84
xinv2 RA2 RAN2 VDDP 0 gundar_inv wn=0.42 wp=0.84
xinv3 RA3 RAN3 VDDP 0 gundar_inv wn=0.42 wp=0.84
xnpa0 RAN0 RAN1 PAN0 VDDP 0 gundar_nand2
xnpa1 RA0 RAN1 PAN1 VDDP 0 gundar_nand2
xnpa2 RAN0 RA1 PAN2 VDDP 0 gundar_nand2
xnpa3 RA0 RA1 PAN3 VDDP 0 gundar_nand2
xipa0 PAN0 PA0 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipa1 PAN1 PA1 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipa2 PAN2 PA2 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipa3 PAN3 PA3 VDDP 0 gundar_inv wn=0.84 wp=1.68
xnpb0 RAN2 RAN3 PBN0 VDDP 0 gundar_nand2
xnpb1 RA2 RAN3 PBN1 VDDP 0 gundar_nand2
xnpb2 RAN2 RA3 PBN2 VDDP 0 gundar_nand2
xnpb3 RA2 RA3 PBN3 VDDP 0 gundar_nand2
xipb0 PBN0 PB0 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipb1 PBN1 PB1 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipb2 PBN2 PB2 VDDP 0 gundar_inv wn=0.84 wp=1.68
xipb3 PBN3 PB3 VDDP 0 gundar_inv wn=0.84 wp=1.68
xw0 PA0 PB0 WWLEN WWL0 CLAMPB VDDP 0 gundar_wldriver
xw1 PA1 PB0 WWLEN WWL1 CLAMPB VDDP 0 gundar_wldriver
xw2 PA2 PB0 WWLEN WWL2 CLAMPB VDDP 0 gundar_wldriver
xw3 PA3 PB0 WWLEN WWL3 CLAMPB VDDP 0 gundar_wldriver
xw4 PA0 PB1 WWLEN WWL4 CLAMPB VDDP 0 gundar_wldriver
xw5 PA1 PB1 WWLEN WWL5 CLAMPB VDDP 0 gundar_wldriver
xw6 PA2 PB1 WWLEN WWL6 CLAMPB VDDP 0 gundar_wldriver
xw7 PA3 PB1 WWLEN WWL7 CLAMPB VDDP 0 gundar_wldriver
xw8 PA0 PB2 WWLEN WWL8 CLAMPB VDDP 0 gundar_wldriver
xw9 PA1 PB2 WWLEN WWL9 CLAMPB VDDP 0 gundar_wldriver
xw10 PA2 PB2 WWLEN WWL10 CLAMPB VDDP 0 gundar_wldriver
xw11 PA3 PB2 WWLEN WWL11 CLAMPB VDDP 0 gundar_wldriver
xw12 PA0 PB3 WWLEN WWL12 CLAMPB VDDP 0 gundar_wldriver
xw13 PA1 PB3 WWLEN WWL13 CLAMPB VDDP 0 gundar_wldriver
xw14 PA2 PB3 WWLEN WWL14 CLAMPB VDDP 0 gundar_wldriver
xw15 PA3 PB3 WWLEN WWL15 CLAMPB VDDP 0 gundar_wldriver

* word select decode of gundar_column
xica0 CA0 CAN0 VDDP 0 gundar_inv
xica1 CA1 CAN1 VDDP 0 gundar_inv
xncs0 CAN0 CAN1 CSN0 VDDP 0 gundar_nand2 wn=1 wp=1.5
xncs1 CA0 CAN1 CSN1 VDDP 0 gundar_nand2 wn=1 wp=1.5
xncs2 CAN0 CA1 CSN2 VDDP 0 gundar_nand2 wn=1 wp=1.5
xncs3 CA0 CA1 CSN3 VDDP 0 gundar_nand2 wn=1 wp=1.5
xics0 CSN0 CS0 VDDP 0 gundar_inv wn=1 wp=2
xics1 CSN1 CS1 VDDP 0 gundar_inv wn=1 wp=2
xics2 CSN2 CS2 VDDP 0 gundar_inv wn=1 wp=2
xics3 CSN3 CS3 VDDP 0 gundar_inv wn=1 wp=2

* wordline enables and word write selects of gundar_clcr, the read wordline held off
xenable RWLR WREN CLAMPN RWLEN WWLEN VDDP VDDA 0 gundar_wlenable
xnw0 WREN CS0 CLAMPN wsn0 VDDP 0 gundar_nand3
xnw1 WREN CS1 CLAMPN wsn1 VDDP 0 gundar_nand3
xnw2 WREN CS2 CLAMPN wsn2 VDDP 0 gundar_nand3
xnw3 WREN CS3 CLAMPN wsn3 VDDP 0 gundar_nand3
xiw0 wsn0 WS0 VDDP 0 gundar_inv wn=1.5 wp=3
xiw1 wsn1 WS1 VDDP 0 gundar_inv wn=1.5 wp=3
xiw2 wsn2 WS2 VDDP 0 gundar_inv wn=1.5 wp=3
xiw3 wsn3 WS3 VDDP 0 gundar_inv wn=1.5 wp=3
Vrwlr RWLR 0 0

* Gate loads left out, at about 1.7 fF per um of gate: 40 um of column driver gates on each WS,
* the read pulse chain on RDSTART, the read wordline NAND3 inputs on RWLEN, PA and PB, four pass
* gates on each CS and CSN, 40 precharge gates on PREN, the write drivers' NAND2 inputs on WREN
* and the data inverters on each DL
Cload_WS0 WS0 0 70f
Cload_WS1 WS1 0 70f
Cload_WS2 WS2 0 70f
Cload_WS3 WS3 0 70f
Cload_RDSTART RDSTART 0 5f
Cload_RWLEN RWLEN 0 57f
Cload_PA0 PA0 0 14f
Cload_PA1 PA1 0 14f
Cload_PA2 PA2 0 14f
Cload_PA3 PA3 0 14f
Cload_PB0 PB0 0 14f
Cload_PB1 PB1 0 14f
Cload_PB2 PB2 0 14f
Cload_PB3 PB3 0 14f
Cload_CS0 CS0 0 10f
Cload_CS1 CS1 0 10f
Cload_CS2 CS2 0 10f
Cload_CS3 CS3 0 10f
Cload_CSN0 CSN0 0 10f
Cload_CSN1 CSN1 0 10f
Cload_CSN2 CSN2 0 10f
Cload_CSN3 CSN3 0 10f
Cload_PREN PREN 0 90f
Cload_WREN WREN 0 20f
Cload_DL0 DL0 0 10f
Cload_DL1 DL1 0 10f
Cload_DL2 DL2 0 10f
Cload_DL3 DL3 0 10f

* write wordlines, 36 fF of wire and the gates of 32 access devices
Cload_WWL0 WWL0 0 60f
Cload_WWL1 WWL1 0 60f
Cload_WWL2 WWL2 0 60f
Cload_WWL3 WWL3 0 60f
Cload_WWL4 WWL4 0 60f
Cload_WWL5 WWL5 0 60f
Cload_WWL6 WWL6 0 60f
Cload_WWL7 WWL7 0 60f
Cload_WWL8 WWL8 0 60f
Cload_WWL9 WWL9 0 60f
Cload_WWL10 WWL10 0 60f
Cload_WWL11 WWL11 0 60f
Cload_WWL12 WWL12 0 60f
Cload_WWL13 WWL13 0 60f
Cload_WWL14 WWL14 0 60f
Cload_WWL15 WWL15 0 60f

.option klu
.control
set num_threads=1
save v(CLK) v(A0) v(A1) v(A2) v(A3) v(A4) v(A5) v(D0) v(D1) v(D2) v(D3) v(WE)
+ v(xctrl.clkd) v(WREN) v(CA0) v(CA1) v(RA0) v(RA1) v(RA2) v(RA3) v(DL0) v(DL1) v(DL2) v(DL3)
+ v(xctrl.wel) v(xctrl.cel) v(xctrl.xla0.a_27_47#) v(xctrl.xla0.a_193_47#)
+ v(WS0) v(WS1) v(WS2) v(WS3) v(CS0) v(CS1) v(CS2) v(CS3)
+ v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
+ v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
tran 10p 900n 0 100p

* cycle by cycle: 1 for a write, and the addressed word and row
compose write values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 1
compose word values 2 3 0 1 2 3 0 1 2 3 0 1 2 3 1 0 1 1 2 2 3 3
compose row values 0 0 1 1 1 1 2 2 14 14 15 15 15 15 0 7 7 7 7 7 7 7

let half = vdd/2
let low = 0.1*vdd
let cycles = length(write)
let ws_other_mv = 0
let wwl_other_mv = 0
let t_clkd_ns = 0
let t_gate_ns = 0
let t_latch_ns = -40
let t_input_ns = 40
let t_open_ns = 0
let j = 0
while j < cycles
  let edge = 20e-9 + 40e-9*j
  let from = edge - 1e-9
  let to = edge + 19e-9
  let next = edge + 38e-9
  let opened = edge - 20e-9

  * clock to CLKD and to the latch's inner gate, and the falling clock to CLKD
  let t_clk = -1
  let t_clkd = -1
  let t_gate = -1
  meas tran t_clk when v(CLK)=$&half rise=1 from=$&from to=$&to
  meas tran t_clkd when v(xctrl.clkd)=$&half rise=1 from=$&from to=$&to
  meas tran t_gate when v(xctrl.xla0.a_193_47#)=$&half rise=1 from=$&from to=$&to
  if t_clk < 0 or t_clkd < 0 or t_gate < 0
    echo "input_path: a clock edge is missing in cycle $&j"
    quit 1
  end
  let low_from = edge + 15e-9
  let t_fall = -1
  let t_open = -1
  meas tran t_fall when v(CLK)=$&half fall=1 from=$&low_from to=$&next
  meas tran t_open when v(xctrl.clkd)=$&half fall=1 from=$&low_from to=$&next
  if t_fall < 0 or t_open < 0
    echo "input_path: a falling clock edge is missing in cycle $&j"
    quit 1
  end
  let open_ns = (t_open - t_fall)*1e9
  echo "t_open_ns_$&j = $&open_ns"
  if open_ns > t_open_ns
    let t_open_ns = open_ns
  end
  let clkd_ns = (t_clkd - t_clk)*1e9
  let gate_ns = (t_gate - t_clk)*1e9
  echo "t_clkd_ns_$&j = $&clkd_ns"
  echo "t_gate_ns_$&j = $&gate_ns"
  if clkd_ns > t_clkd_ns
    let t_clkd_ns = clkd_ns
  end
  if gate_ns > t_gate_ns
    let t_gate_ns = gate_ns
  end

  * first pin of the next access through half VDD, from 3 ns before the edge, against the edge
  let before = t_clk - 3e-9
  let arrive = to
  foreach node A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 WE
    meas tran start find v($node) at=$&before
    let moved = (time ge before)*(time le to)*(abs(v($node) - start) gt half)
    let first = vecmin(time + (1 - moved))
    if first < arrive
      let arrive = first
    end
  end
  if arrive < to
    let input_ns = (arrive - t_clk)*1e9
    echo "t_input_ns_$&j = $&input_ns"
    if input_ns < t_input_ns
      let t_input_ns = input_ns
    end
  end

  * last time in the cycle that a latch output stood 10% of VDD away from its value at the falling
  * clock edge, against the rising edge; negative when every output settled before it
  let span = (time ge opened)*(time le to)
  let last = opened
  foreach node CA0 CA1 RA0 RA1 RA2 RA3 DL0 DL1 DL2 DL3 xctrl.wel xctrl.cel
    meas tran final find v($node) at=$&to
    let late = vecmax(time*span*(abs(v($node) - final) gt low))
    if late > last
      let last = late
    end
  end
  let latch_ns = (last - t_clk)*1e9
  echo "t_latch_ns_$&j = $&latch_ns"
  if latch_ns > t_latch_ns
    let t_latch_ns = latch_ns
  end

  * highest word select and write wordline not addressed while WREN is above 10%
  if write[j] = 1
    let t_on = -1
    let t_off = -1
    meas tran t_on when v(WREN)=$&low rise=1 from=$&from to=$&next
    meas tran t_off when v(WREN)=$&low fall=1 from=$&from to=$&next
    if t_on < 0 or t_off < 0
      echo "input_path: no write enable in cycle $&j"
      quit 1
    end
    let window = (time ge t_on)*(time le t_off)
    let ws_peak = 0
    let k = 0
    while k < 4
      if k ne word[j]
        let peak = vecmax(v(WS$&k)*window)
        if peak > ws_peak
          let ws_peak = peak
        end
      end
      let k = k + 1
    end
    let wwl_peak = 0
    let k = 0
    while k < 16
      if k ne row[j]
        let peak = vecmax(v(WWL$&k)*window)
        if peak > wwl_peak
          let wwl_peak = peak
        end
      end
      let k = k + 1
    end
    let ws_mv = ws_peak*1e3
    let wwl_mv = wwl_peak*1e3
    echo "ws_other_mv_$&j = $&ws_mv"
    echo "wwl_other_mv_$&j = $&wwl_mv"
    if ws_mv > ws_other_mv
      let ws_other_mv = ws_mv
    end
    if wwl_mv > wwl_other_mv
      let wwl_other_mv = wwl_mv
    end
  end
  let j = j + 1
end

* worst over the run
echo "ws_other_mv = $&ws_other_mv"
echo "wwl_other_mv = $&wwl_other_mv"
echo "t_clkd_ns = $&t_clkd_ns"
echo "t_gate_ns = $&t_gate_ns"
echo "t_latch_ns = $&t_latch_ns"
echo "t_input_ns = $&t_input_ns"
echo "t_open_ns = $&t_open_ns"
quit
.endc

.end
