GUNDAR wake-up sequencer, one wake and one sleep entry at 1.2 V and 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/seq/gundar_seq.spice
.param vdd=1.2
.temp 25

* supplies
VDDsrc VDD 0 {vdd}
VSSsrc VSS 0 0

* stimulus
* CLK rises at 20 ns + k 40 ns. WAKE rises 2 ns after the 100 ns edge (E1 = 140 ns)
* and falls 2 ns after the 500 ns edge (J = 500 ns).
VCLK CLK 0 PULSE(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
VRST RST_N 0 PWL(0 0 30n 0 30.2n {vdd})
VWAKE WAKE 0 PWL(0 0 102n 0 102.2n {vdd} 502n {vdd} 502.2n 0)

xseq CLK RST_N WAKE HDR_EN1 HDR_EN2 RSEL CLAMP PRE_HOLD READY VDD VSS gundar_seq

* loads
CHDR_EN1 HDR_EN1 0 10f
CHDR_EN2 HDR_EN2 0 10f
CRSEL RSEL 0 10f
CCLAMP CLAMP 0 10f
CPRE_HOLD PRE_HOLD 0 10f
CREADY READY 0 10f

.save v(CLK) v(WAKE) v(HDR_EN1) v(HDR_EN2) v(RSEL) v(CLAMP) v(PRE_HOLD) v(READY) v(xseq.gated_clock)

* With the default RELTOL and a TMAX of 1 ns or more, ngspice steps over the
* master to slave handoff of the flops, and the FSM wrongly skips DRAIN at J+3.
* A tighter RELTOL (or a TMAX of 0.25 ns) gives the right sequence.
.option reltol=1e-4
.tran 0.2n 900n 0 2n

.control
set num_threads=1
run

* edges at half supply
* Expected: HDR_EN1 and RSEL up after 180 ns, HDR_EN2 after 220 ns, CLAMP and
* PRE_HOLD down after 260 ns, READY up after 280 ns, READY down after 640 ns,
* CLAMP and PRE_HOLD up after 660 ns, HDR_EN1, HDR_EN2 and RSEL down after 700 ns,
* last gated clock edge after 740 ns.
meas tran hdr_en1_up when v(HDR_EN1)=0.6 rise=1
meas tran rsel_up when v(RSEL)=0.6 rise=1
meas tran hdr_en2_up when v(HDR_EN2)=0.6 rise=1
meas tran clamp_down when v(CLAMP)=0.6 fall=1
meas tran pre_hold_down when v(PRE_HOLD)=0.6 fall=1
meas tran ready_up when v(READY)=0.6 rise=1
meas tran ready_down when v(READY)=0.6 fall=1
meas tran clamp_up when v(CLAMP)=0.6 rise=1
meas tran pre_hold_up when v(PRE_HOLD)=0.6 rise=1
meas tran hdr_en1_down when v(HDR_EN1)=0.6 fall=1
meas tran rsel_down when v(RSEL)=0.6 fall=1
meas tran hdr_en2_down when v(HDR_EN2)=0.6 fall=1
meas tran gated_first when v(xseq.gated_clock)=0.6 rise=1
meas tran gated_last when v(xseq.gated_clock)=0.6 rise=last

* half-supply crossings per output, 2 for every output means no glitch
let points = length(time)
foreach node HDR_EN1 HDR_EN2 RSEL CLAMP PRE_HOLD READY
  let high = v($node) gt 0.6
  let crossings = mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1)
  echo $node crossings $&crossings
end

rusage time
.endc

.end
