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
.dc Vblb {vdd} 0 -1m
.meas dc wm_v find v(BLB) when v(xcell.q)=v(xcell.qb)
.meas dc wm_mv param='wm_v*1e3'
.end
