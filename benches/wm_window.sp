GUNDAR write margin over one 20 ns write window, either write mode
.param vdd=1.2 write_mode=1 vblb=0.5
.include ../cells/gundar_gates.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_bitcell.spice

Vdd VDD 0 {vdd}

* write of Q = 1 from Q = 0: CL falls first, then RWL, and WWL with it only in Table 1's mode (1)
Vrwlen rwlen 0 PWL(0 0 1n 0 1.1n {vdd} 21n {vdd} 21.1n 0)
Vwwlen wwlen 0 PWL(0 0 1n 0 1.1n {vdd*(write_mode==1)} 21n {vdd*(write_mode==1)} 21.1n 0)
Vclws clws 0 PWL(0 0 0.5n 0 0.6n {vdd} 21.5n {vdd} 21.6n 0)
xrwl VDD VDD rwlen RWL 0 VDD 0 gundar_wldriver
xwwl VDD VDD wwlen WWL 0 VDD 0 gundar_wldriver
xcl 0 clws VDD VDD CL VDD 0 gundar_cldriver
xcr 0 clws 0 VDD CR VDD 0 gundar_cldriver

* BL at its precharge level, BLB held at the level under test
Vbl BL 0 {vdd}
Vblb BLB 0 {vblb}
xcell BL BLB RWL WWL CL CR VDD 0 gundar_bitcell

.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(xcell.nl)=0 v(xcell.nr)=0

* bisection of the highest BLB that still writes, to 2 mV
.control
set num_threads=1
let low=0
let high=1.1
while high - low > 0.002
  let middle=(low+high)/2
  alterparam vblb=$&middle
  reset
  tran 20p 30n uic
  let last=length(v(xcell.q))-1
  let written=v(xcell.q)[last] - v(xcell.qb)[last]
  if written > 0
    let low=middle
  else
    let high=middle
  end
end
let wm_window_mv=low*1000
echo "wm_window_mv = $&wm_window_mv"
quit
.endc
.end
