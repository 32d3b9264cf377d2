* Test input: the cell with a column switch card that lost its model name
.subckt other A B
R1 A B 1k
.ends other

.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
XPUL q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ pull-up
XPUR qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
XSWL q CL nl VSS w=0.6 l=0.15 ad=0.09 as=0.08 pd=1.5 ps=1.4
XSWR qb CR nr VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.1 as=0.1 pd=1.6 ps=1.6
XPDL nl qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.6 pd=4.3 ps=4.6
XPDR nr q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.6 pd=4.3 ps=4.6
XPGL1 BL RWL nl VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
+ ad=0.12 as=0.13 pd=1.1 ps=2
XPGR1 BLB RWL nr VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.14 as=0.15 pd=1.2 ps=2.1
XPGL2 nl WWL q VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.07 as=0.07 pd=1.3 ps=1.3
XPGR2 nr WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.08 as=0.08 pd=1.35 ps=1.35
Cq q VSS 0.1f
.ends gundar_bitcell
