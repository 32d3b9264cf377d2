* Test input: a cell whose qb drives no pfet, so it has no latch for the noise to act on
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
XPUL q VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.1 as=0.1 pd=1.4 ps=1.4
XPUR qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.1 as=0.1 pd=1.4 ps=1.4
XPDL nl qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.6 pd=4.3 ps=4.6
XPDR nr q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.6 pd=4.3 ps=4.6
XPGL1 BL RWL nl VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.12 as=0.12 pd=1.1 ps=2
XPGR1 BLB RWL nr VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.12 as=0.12 pd=1.1 ps=2
.ends gundar_bitcell
