* PNN-10T bitcell
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS

* latch pull-ups
XPUL q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, the weak side of the write contest
XPUR qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as PUL

* column switches
XSWL q CL nl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14      $ minimum, in series with PDL it still outpulls PUL for hold
XSWR qb CR nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14      $ as SWL

* latch pull-downs
XPDL nl qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26    $ beta 2 over PGL1, holds half-selected cells in a write
XPDR nr q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26    $ as PDL

* read and write access
XPGL1 BL RWL nl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.063 pd=0.71 ps=1.14 $ minimum, still splits 120 mV in 0.35 ns at ss and 0 C (access bench), drain shared with the cell above
XPGR1 BLB RWL nr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.063 pd=0.71 ps=1.14 $ as PGL1

* write access
XPGL2 nl WWL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14     $ parallel to SWL, bridges the cut-off while WWL is high
XPGR2 nr WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14     $ as PGL2
.ends gundar_bitcell
