* Test input: a cell with BL and BLB swapped in its port list
.subckt gundar_bitcell BLB BL RWL WWL CL CR VDDA VSS
XPUL q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.1 as=0.1 pd=1.4 ps=1.4
.ends gundar_bitcell
