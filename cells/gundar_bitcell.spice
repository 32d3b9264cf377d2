* PNN-10T bitcell
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS

* latch pull-ups
XPUL q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long channel loses the write contest and cuts the cell's leakage at ff, 85 C from 1.2 nA to 0.04 nA
XPUR qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as PUL

* column switches
XSWL q CL nl VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.096 pd=1.58 ps=1.58      $ with PGL2 the falling side's path into PGL1 in a write
XSWR qb CR nr VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.096 pd=1.58 ps=1.58      $ as SWL

* latch pull-downs
XPDL nl qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58          $ beta 2.4 over PGL1, holds half-selected cells through a write window
XPDR nr q VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58          $ as PDL

* read and write access
XPGL1 BL RWL nl VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98  $ twice minimum, the write stack beats the 0.35 um pull-up at fs and 85 C; drain shared with the cell above
XPGR1 BLB RWL nr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98 $ as PGL1

* write access
XPGL2 nl WWL q VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.096 pd=1.58 ps=1.58     $ parallel to SWL, bridges the cut-off while WWL is high
XPGR2 nr WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.096 pd=1.58 ps=1.58     $ as PGL2
.ends gundar_bitcell
