GUNDAR setup and hold of A2, D0, CE and WE against CLK
.param vdd=1.2
.csparam vdd={vdd}
.include ../cells/gundar_gates.spice
.include ../cells/gundar_ctrl.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_column.spice

* supplies
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 {vdd}
Rvddp vdd_src VDDP 1
Rvdda vdd_src VDDA 1

* clock at 25 MHz, rising at 10 ns at the source
Vclk clk_src 0 PULSE(0 {vdd} 9.9n 0.2n 0.2n 19.8n 40n)
xbuf_clk clk_src 0 0 VIO VIO CLK sky130_fd_sc_hd__buf_2

* pins under test, their waveforms set by the search below
Va2 a2_src 0 PWL(0 0 1n 0)
Vd0 d0_src 0 PWL(0 0 1n 0)
Vce ce_src 0 PWL(0 {vdd} 1n {vdd})
Vwe we_src 0 PWL(0 {vdd} 1n {vdd})
xbuf_a2 a2_src 0 0 VIO VIO A2 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_src 0 0 VIO VIO D0 sky130_fd_sc_hd__buf_2
xbuf_ce ce_src 0 0 VIO VIO CE sky130_fd_sc_hd__buf_2
xbuf_we we_src 0 0 VIO VIO WE sky130_fd_sc_hd__buf_2

* other pins low: word 0 of row 0 or 1
Vlow low_src 0 0
xbuf_a0 low_src 0 0 VIO VIO A0 sky130_fd_sc_hd__buf_2
xbuf_a1 low_src 0 0 VIO VIO A1 sky130_fd_sc_hd__buf_2
xbuf_a3 low_src 0 0 VIO VIO A3 sky130_fd_sc_hd__buf_2
xbuf_a4 low_src 0 0 VIO VIO A4 sky130_fd_sc_hd__buf_2
xbuf_a5 low_src 0 0 VIO VIO A5 sky130_fd_sc_hd__buf_2
xbuf_d1 low_src 0 0 VIO VIO D1 sky130_fd_sc_hd__buf_2
xbuf_d2 low_src 0 0 VIO VIO D2 sky130_fd_sc_hd__buf_2
xbuf_d3 low_src 0 0 VIO VIO D3 sky130_fd_sc_hd__buf_2

* awake sequencer and power block outputs
Vhigh high_src 0 {vdd}
xbuf_ready high_src 0 0 VIO VIO READYI sky130_fd_sc_hd__buf_1
xbuf_clampn high_src 0 0 VIO VIO CLAMPN sky130_fd_sc_hd__buf_2
xbuf_pre low_src 0 0 VIO VIO PRE_HOLD sky130_fd_sc_hd__buf_1
xbuf_clampb low_src 0 0 VIO VIO CLAMPB sky130_fd_sc_hd__buf_1

* control, row decoder, CL/CR block, and the column block as the load of the control outputs.
* The latches are transparent while CLK is low, so the operating point at 0 sets them.
xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP 0 gundar_ctrl
xrowdec RA0 RA1 RA2 RA3 RWLEN WWLEN CLAMPB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP 0 gundar_rowdec
xclcr RDSTART WREN CS0 CS1 CS2 CS3 DL0 DL1 DL2 DL3 CLAMPN RWLEN WWLEN RWLR
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15 VDDP VDDA 0 gundar_clcr
xcolumn BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ CA0 CA1 PREN WREN DL0 DL1 DL2 DL3 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP 0 gundar_column

* RWLR into the sense amplifier enable chain
xload_rwlr RWLR rwlr_load VDDP 0 gundar_inv wn=0.42 wp=0.84 lgate=0.35

* wordline wires
Cw_RWL0 RWL0 0 7f
Cw_WWL0 WWL0 0 7f
Cw_RWL1 RWL1 0 7f
Cw_WWL1 WWL1 0 7f
Cw_RWL2 RWL2 0 7f
Cw_WWL2 WWL2 0 7f
Cw_RWL3 RWL3 0 7f
Cw_WWL3 WWL3 0 7f
Cw_RWL4 RWL4 0 7f
Cw_WWL4 WWL4 0 7f
Cw_RWL5 RWL5 0 7f
Cw_WWL5 WWL5 0 7f
Cw_RWL6 RWL6 0 7f
Cw_WWL6 WWL6 0 7f
Cw_RWL7 RWL7 0 7f
Cw_WWL7 WWL7 0 7f
Cw_RWL8 RWL8 0 7f
Cw_WWL8 WWL8 0 7f
Cw_RWL9 RWL9 0 7f
Cw_WWL9 WWL9 0 7f
Cw_RWL10 RWL10 0 7f
Cw_WWL10 WWL10 0 7f
Cw_RWL11 RWL11 0 7f
Cw_WWL11 WWL11 0 7f
Cw_RWL12 RWL12 0 7f
Cw_WWL12 WWL12 0 7f
Cw_RWL13 RWL13 0 7f
Cw_WWL13 WWL13 0 7f
Cw_RWL14 RWL14 0 7f
Cw_WWL14 WWL14 0 7f
Cw_RWL15 RWL15 0 7f
Cw_WWL15 WWL15 0 7f

* CL and CR wires
Cw_CL0 CL0 0 12f
Cw_CR0 CR0 0 12f
Cw_CL1 CL1 0 12f
Cw_CR1 CR1 0 12f
Cw_CL2 CL2 0 12f
Cw_CR2 CR2 0 12f
Cw_CL3 CL3 0 12f
Cw_CR3 CR3 0 12f
Cw_CL4 CL4 0 12f
Cw_CR4 CR4 0 12f
Cw_CL5 CL5 0 12f
Cw_CR5 CR5 0 12f
Cw_CL6 CL6 0 12f
Cw_CR6 CR6 0 12f
Cw_CL7 CL7 0 12f
Cw_CR7 CR7 0 12f
Cw_CL8 CL8 0 12f
Cw_CR8 CR8 0 12f
Cw_CL9 CL9 0 12f
Cw_CR9 CR9 0 12f
Cw_CL10 CL10 0 12f
Cw_CR10 CR10 0 12f
Cw_CL11 CL11 0 12f
Cw_CR11 CR11 0 12f
Cw_CL12 CL12 0 12f
Cw_CR12 CR12 0 12f
Cw_CL13 CL13 0 12f
Cw_CR13 CR13 0 12f
Cw_CL14 CL14 0 12f
Cw_CR14 CR14 0 12f
Cw_CL15 CL15 0 12f
Cw_CR15 CR15 0 12f

* Cell gates, sized from gundar_bitcell: the access gates of rows 0 and 1, the only rows that A2
* reaches while every other row stays at 0 V, and the column switch gates of all 16 rows
.include setup_hold_load.spice

* bitline wires and cell drains
Cw_BL0 BL0 0 15f
Cw_BLB0 BLB0 0 15f
Cw_BL1 BL1 0 15f
Cw_BLB1 BLB1 0 15f
Cw_BL2 BL2 0 15f
Cw_BLB2 BLB2 0 15f
Cw_BL3 BL3 0 15f
Cw_BLB3 BLB3 0 15f
Cw_BL4 BL4 0 15f
Cw_BLB4 BLB4 0 15f
Cw_BL5 BL5 0 15f
Cw_BLB5 BLB5 0 15f
Cw_BL6 BL6 0 15f
Cw_BLB6 BLB6 0 15f
Cw_BL7 BL7 0 15f
Cw_BLB7 BLB7 0 15f
Cw_BL8 BL8 0 15f
Cw_BLB8 BLB8 0 15f
Cw_BL9 BL9 0 15f
Cw_BLB9 BLB9 0 15f
Cw_BL10 BL10 0 15f
Cw_BLB10 BLB10 0 15f
Cw_BL11 BL11 0 15f
Cw_BLB11 BLB11 0 15f
Cw_BL12 BL12 0 15f
Cw_BLB12 BLB12 0 15f
Cw_BL13 BL13 0 15f
Cw_BLB13 BLB13 0 15f
Cw_BL14 BL14 0 15f
Cw_BLB14 BLB14 0 15f
Cw_BL15 BL15 0 15f
Cw_BLB15 BLB15 0 15f

* Each search moves one pin's change by bisection in nine steps over 10.24 ns (20 ps), after
* checking that the ends of that span pass and fail. The pin goes from 0 to 1 before the edge for
* setup, and is held at 1 and returned to 0 near the edge for hold. An access is taken when the
* latch output stays within 10% of VDD of its value from the enable's nominal edge (WREN, or RDSTART
* for the read), or from the clock edge for hold, to the end of the run, and for A2 when row 0 keeps
* RWL and WWL under 10% of VDD after the edge. Setup and hold are read at the pins.
.option klu
.control
set num_threads=1
save v(CLK) v(A2) v(D0) v(CE) v(WE) v(RA0) v(DL0) v(xctrl.cel) v(xctrl.wel) v(WREN) v(RDSTART) v(RWL0) v(WWL0) v(RWL1) v(WWL1)
let half = vdd/2
let limit = 0.1*vdd
let edge = 10e-9
let finish = 20e-9
* Every vector is made here, in the constant plot, so that it outlives the transient plots
* that each run destroys
let k = 0
let input = 0
let hold = 0
let lo = 0
let hi = 0
let step = 0
let offset = 0
let t1 = 0
let t2 = 0
let a2_0 = 0
let a2_1 = 0
let d0_0 = 0
let d0_1 = 0
let ce_0 = 0
let ce_1 = 0
let we_0 = 0
let we_1 = 0
let t_clk = 0
let t_in = 0
let t_enable = 0
let t_nominal = 0
let start = 0
let pass = 0
let peak = 0
let best_clk = 0
let best_in = 0
let best_peak = 0
let result = 0
let a2_setup_wordline_mv = 0
let a2_setup_ps = 0
let a2_hold_ps = 0
let d0_setup_ps = 0
let d0_hold_ps = 0
let ce_setup_ps = 0
let ce_hold_ps = 0
let we_setup_ps = 0
let we_hold_ps = 0

* searches: A2, D0 and WE in a write, CE in a read
let k = 0
while k < 8
  let input = floor(k/2)
  let hold = k - 2*input
  if hold = 1
    let lo = -7.68e-9
    let hi = 2.56e-9
  else
    let lo = -2.56e-9
    let hi = 7.68e-9
  end
  let step = 0
  while step < 11
    if step = 0
      let offset = hi
    else
      if step = 1
        let offset = lo
      else
        let offset = (lo + hi)/2
      end
    end

    * pin waveforms
    if hold = 1
      let t1 = edge + offset - 0.1e-9
    else
      let t1 = edge - offset - 0.1e-9
    end
    let t2 = t1 + 0.2e-9
    let a2_0 = 0
    let a2_1 = 0
    let d0_0 = 0
    let d0_1 = 0
    let ce_0 = vdd
    let ce_1 = vdd
    let we_0 = vdd
    let we_1 = vdd
    if input = 0
      let a2_0 = vdd*hold
      let a2_1 = vdd*(1 - hold)
    end
    if input = 1
      let d0_0 = vdd*hold
      let d0_1 = vdd*(1 - hold)
    end
    if input = 2
      let ce_0 = vdd*hold
      let ce_1 = vdd*(1 - hold)
      let we_0 = 0
      let we_1 = 0
    end
    if input = 3
      let we_0 = vdd*hold
      let we_1 = vdd*(1 - hold)
    end
    alter @va2[pwl] = [ 0 $&a2_0 $&t1 $&a2_0 $&t2 $&a2_1 ]
    alter @vd0[pwl] = [ 0 $&d0_0 $&t1 $&d0_0 $&t2 $&d0_1 ]
    alter @vce[pwl] = [ 0 $&ce_0 $&t1 $&ce_0 $&t2 $&ce_1 ]
    alter @vwe[pwl] = [ 0 $&we_0 $&t1 $&we_0 $&t2 $&we_1 ]
    tran 10p $&finish 0 50p

    * edges at the pins
    let t_clk = -1
    let t_in = -1
    let t_enable = -1
    meas tran t_clk when v(CLK)=$&half rise=1
    if input = 0
      meas tran t_in when v(A2)=$&half cross=1
      let out = v(RA0)
    end
    if input = 1
      meas tran t_in when v(D0)=$&half cross=1
      let out = v(DL0)
    end
    if input = 2
      meas tran t_in when v(CE)=$&half cross=1
      let out = v(xctrl.cel)
      meas tran t_enable when v(RDSTART)=$&half rise=1
    end
    if input = 3
      meas tran t_in when v(WE)=$&half cross=1
      let out = v(xctrl.wel)
    end
    if input ne 2
      meas tran t_enable when v(WREN)=$&half rise=1
    end
    if t_clk lt 0 or t_in lt 0
      echo "setup_hold: a clock or pin edge is missing in search $&k at offset $&offset"
      quit 1
    end
    if step = 0
      if t_enable lt 0
        echo "setup_hold: no access at the passing end of search $&k"
        quit 1
      end
      let t_nominal = t_enable
    end

    * judgement
    if hold = 1
      let start = t_clk
    else
      let start = t_nominal
    end
    let window = time ge start
    let access = time ge t_clk
    let moved = vecmax(abs(out - vdd)*window)
    let peak_rwl = vecmax(v(RWL0)*access)
    let peak_wwl = vecmax(v(WWL0)*access)
    let peak = peak_rwl
    if peak_wwl gt peak_rwl
      let peak = peak_wwl
    end
    let pass = moved lt limit
    if input = 0 and peak ge limit
      let pass = 0
    end

    echo "search $&k step $&step offset $&offset moved $&moved peak $&peak pass $&pass"

    * bracket and bisection
    if step = 1 and pass = 1
      echo "setup_hold: search $&k passes at both ends"
      quit 1
    end
    if step = 0 and pass = 0
      echo "setup_hold: search $&k fails at both ends"
      quit 1
    end
    if step = 0 or (step gt 1 and pass = 1)
      let hi = offset
      let best_clk = t_clk
      let best_in = t_in
      let best_peak = peak
    end
    if step gt 1 and pass = 0
      let lo = offset
    end
    destroy all
    let step = step + 1
  end

  * results at the pins
  if hold = 1
    let result = (best_in - best_clk)*1e12
  else
    let result = (best_clk - best_in)*1e12
  end
  if k = 0
    let a2_setup_ps = result
  end
  if k = 1
    let a2_hold_ps = result
  end
  if k = 2
    let d0_setup_ps = result
  end
  if k = 3
    let d0_hold_ps = result
  end
  if k = 4
    let ce_setup_ps = result
  end
  if k = 5
    let ce_hold_ps = result
  end
  if k = 6
    let we_setup_ps = result
  end
  if k = 7
    let we_hold_ps = result
  end
  if k = 0
    let a2_setup_wordline_mv = best_peak*1e3
  end
  let k = k + 1
end

echo "a2_setup_ps = $&a2_setup_ps"
echo "a2_hold_ps = $&a2_hold_ps"
echo "d0_setup_ps = $&d0_setup_ps"
echo "d0_hold_ps = $&d0_hold_ps"
echo "ce_setup_ps = $&ce_setup_ps"
echo "ce_hold_ps = $&ce_hold_ps"
echo "we_setup_ps = $&we_setup_ps"
echo "we_hold_ps = $&we_hold_ps"
echo "a2_setup_wordline_mv = $&a2_setup_wordline_mv"
quit
.endc
.end
