GUNDAR write margin, one cell written from Q = 0 to Q = 1
.param vdd=1.2
.include ../cells/gundar_gates.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_bitcell.spice

Vdd VDD 0 {vdd}

* write state of Table 1: RWL and WWL high, CL low on the rising side, CR high on the falling side
xrwl VDD VDD VDD RWL 0 VDD 0 gundar_wldriver
xwwl VDD VDD VDD WWL 0 VDD 0 gundar_wldriver
xcl 0 VDD VDD VDD CL VDD 0 gundar_cldriver
xcr 0 VDD 0 VDD CR VDD 0 gundar_cldriver

* BL stays at its precharge level and BLB is swept down from VDD
Vbl BL 0 {vdd}
Vblb BLB 0 {vdd}
xcell BL BLB RWL WWL CL CR VDD 0 gundar_bitcell

.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* The sweep first stops at 0.25 V. The points past the flip need gmin stepping and cost about 40%
* of a sweep to 0 V, and they can't move the first crossing. At ss_000C_1v08 the first 40 seeds flip
* at 298 mV with a sigma of 19 mV. A cell that still holds at 0.25 V is swept again from VDD to 0 V
* after a reset, as one whole sweep.
.param sweep_end=0.25
.dc Vblb {vdd} {sweep_end} -1m

.control
run
if vecmax(v(xcell.q) - v(xcell.qb)) le 0
  alterparam sweep_end=0
  reset
  run
end
meas dc wm_v find v(BLB) when v(xcell.q)=v(xcell.qb)

* The vector that meas leaves keeps only the seven digits that it prints, which can round wm_mv
* the other way, so the crossing is interpolated again from the sweep at full precision.
let split = v(xcell.q) - v(xcell.qb)
let after = vecmin(vector(length(split)) + 1e9 * (split le 0))
let before = after - 1
let crossing = v(BLB)[before] + (v(BLB)[after] - v(BLB)[before]) * split[before] / (split[before] - split[after])
let wm_mv = crossing * 1e3
echo "wm_mv = $&wm_mv"
.endc
.end
