* CL/CR read pulse generator and data-aware column drivers

* CL or CR of one column, on VDDA: low during the read pulse, low for the side that must fall in a write,
* forced high by CLAMPN = 0 so the cells keep their pull-downs on the retention rail
.subckt gundar_cldriver RP WS D CLAMPN LINE VDDA VSS
XMNC LINE CLAMPN m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=4.3      $ sized for the 26 fF line, in series with the pulse device
XMNR m RP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
XMNW m WS n VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=4.3 ps=4.3
XMND n D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58
XMPC LINE CLAMPN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ holds the line in sleep only
XMPR k RP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58          $ narrow, so 32 lines returning at once draw their charge slowly through the rail select
XMPW LINE WS k VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.3
XMPD LINE D k VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=6.3
.ends gundar_cldriver

* read pulse generator: RP high from RDSTART to t6, RWLR high from t1 to t4
.subckt gundar_rpulse RDSTART RP RWLR VDDP VSS

* pulse timing chain
xd1 RDSTART t1 VDDP VSS gundar_delay
xd2 t1 t2 VDDP VSS gundar_delay
xd3 t2 t3 VDDP VSS gundar_delay
xd4 t3 t4 VDDP VSS gundar_delay
xd5 t4 t5 VDDP VSS gundar_delay
xd6 t5 t6 VDDP VSS gundar_delay
xit4 t4 t4n VDDP VSS gundar_inv
xit6 t6 t6n VDDP VSS gundar_inv

* CL and CR low from RDSTART to t6, two stages after the wordline, so they rise only once
* the decoder has pulled RWL below 10% at ss
xnp RDSTART t6n rpn VDDP VSS gundar_nand2
xbp1 rpn rpb VDDP VSS gundar_inv wn=1 wp=2
xbp2 rpb rpbn VDDP VSS gundar_inv wn=2 wp=4
xbp3 rpbn RP VDDP VSS gundar_inv wn=6 wp=12    $ 32 driver gates, about 150 fF

* read wordline from t1 to t4, inside the CL/CR window at both ends
xnr t1 t4n rwn VDDP VSS gundar_nand2
xir rwn RWLR VDDP VSS gundar_inv wn=0.84 wp=1.68

* wire, metal 2 at 0.27 fF/um
Cwrp RP VSS 36.5f    $ 135 um along the column drivers
Cwrwlr RWLR VSS 10.8f    $ 40 um inside the corner, to the wordline enable and the SAE chain
.ends gundar_rpulse

.subckt gundar_wlenable RWLR WREN CLAMPN RWLEN WWLEN VDDP VDDA VSS

* Both enables are gated by the always-on CLAMPN, so that no wordline can rise while VDDP ramps,
* whatever the VDDP logic powers up to. clampa is inverted on the array rail, which is on in
* sleep too.
xica CLAMPN clampa VDDA VSS gundar_inv

xnor RWLR WREN rwlenn VDDP VSS gundar_nor2 wn=0.84 wp=2.5
xirw clampa rwlenn RWLEN VDDP VSS gundar_nor2 wn=1.5 wp=6    $ 16 NAND3 inputs, two PMOS in series
xiww1 WREN wwlenn VDDP VSS gundar_inv wn=0.84 wp=1.68
xiww2 clampa wwlenn WWLEN VDDP VSS gundar_nor2 wn=1.5 wp=6

* wire up the driver column, metal 2 at 0.27 fF/um
Cwrwlen RWLEN VSS 8.1f    $ 30 um
Cwwwlen WWLEN VSS 8.1f    $ 30 um
.ends gundar_wlenable

.subckt gundar_clcr RDSTART WREN CS0 CS1 CS2 CS3 DL0 DL1 DL2 DL3 CLAMPN RWLEN WWLEN RWLR
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15 VDDP VDDA VSS

* read pulse generator
xpulse RDSTART RP RWLR VDDP VSS gundar_rpulse

* wordline enables
xenable RWLR WREN CLAMPN RWLEN WWLEN VDDP VDDA VSS gundar_wlenable

* word write selects
xnw0 WREN CS0 CLAMPN wsn0 VDDP VSS gundar_nand3
xnw1 WREN CS1 CLAMPN wsn1 VDDP VSS gundar_nand3
xnw2 WREN CS2 CLAMPN wsn2 VDDP VSS gundar_nand3
xnw3 WREN CS3 CLAMPN wsn3 VDDP VSS gundar_nand3
xiw0 wsn0 WS0 VDDP VSS gundar_inv wn=1.5 wp=3    $ eight drivers, 40 um of gate
xiw1 wsn1 WS1 VDDP VSS gundar_inv wn=1.5 wp=3
xiw2 wsn2 WS2 VDDP VSS gundar_inv wn=1.5 wp=3
xiw3 wsn3 WS3 VDDP VSS gundar_inv wn=1.5 wp=3

* data and complement, a 1 pulls CL low and a 0 pulls CR low
xid0 DL0 DN0 VDDP VSS gundar_inv wn=1 wp=2
xid1 DL1 DN1 VDDP VSS gundar_inv wn=1 wp=2
xid2 DL2 DN2 VDDP VSS gundar_inv wn=1 wp=2
xid3 DL3 DN3 VDDP VSS gundar_inv wn=1 wp=2
xib0 DN0 DB0 VDDP VSS gundar_inv wn=1 wp=2
xib1 DN1 DB1 VDDP VSS gundar_inv wn=1 wp=2
xib2 DN2 DB2 VDDP VSS gundar_inv wn=1 wp=2
xib3 DN3 DB3 VDDP VSS gundar_inv wn=1 wp=2

* column drivers, column 4b + w holds bit b of word w
xl0 RP WS0 DB0 CLAMPN CL0 VDDA VSS gundar_cldriver
xr0 RP WS0 DN0 CLAMPN CR0 VDDA VSS gundar_cldriver
xl1 RP WS1 DB0 CLAMPN CL1 VDDA VSS gundar_cldriver
xr1 RP WS1 DN0 CLAMPN CR1 VDDA VSS gundar_cldriver
xl2 RP WS2 DB0 CLAMPN CL2 VDDA VSS gundar_cldriver
xr2 RP WS2 DN0 CLAMPN CR2 VDDA VSS gundar_cldriver
xl3 RP WS3 DB0 CLAMPN CL3 VDDA VSS gundar_cldriver
xr3 RP WS3 DN0 CLAMPN CR3 VDDA VSS gundar_cldriver
xl4 RP WS0 DB1 CLAMPN CL4 VDDA VSS gundar_cldriver
xr4 RP WS0 DN1 CLAMPN CR4 VDDA VSS gundar_cldriver
xl5 RP WS1 DB1 CLAMPN CL5 VDDA VSS gundar_cldriver
xr5 RP WS1 DN1 CLAMPN CR5 VDDA VSS gundar_cldriver
xl6 RP WS2 DB1 CLAMPN CL6 VDDA VSS gundar_cldriver
xr6 RP WS2 DN1 CLAMPN CR6 VDDA VSS gundar_cldriver
xl7 RP WS3 DB1 CLAMPN CL7 VDDA VSS gundar_cldriver
xr7 RP WS3 DN1 CLAMPN CR7 VDDA VSS gundar_cldriver
xl8 RP WS0 DB2 CLAMPN CL8 VDDA VSS gundar_cldriver
xr8 RP WS0 DN2 CLAMPN CR8 VDDA VSS gundar_cldriver
xl9 RP WS1 DB2 CLAMPN CL9 VDDA VSS gundar_cldriver
xr9 RP WS1 DN2 CLAMPN CR9 VDDA VSS gundar_cldriver
xl10 RP WS2 DB2 CLAMPN CL10 VDDA VSS gundar_cldriver
xr10 RP WS2 DN2 CLAMPN CR10 VDDA VSS gundar_cldriver
xl11 RP WS3 DB2 CLAMPN CL11 VDDA VSS gundar_cldriver
xr11 RP WS3 DN2 CLAMPN CR11 VDDA VSS gundar_cldriver
xl12 RP WS0 DB3 CLAMPN CL12 VDDA VSS gundar_cldriver
xr12 RP WS0 DN3 CLAMPN CR12 VDDA VSS gundar_cldriver
xl13 RP WS1 DB3 CLAMPN CL13 VDDA VSS gundar_cldriver
xr13 RP WS1 DN3 CLAMPN CR13 VDDA VSS gundar_cldriver
xl14 RP WS2 DB3 CLAMPN CL14 VDDA VSS gundar_cldriver
xr14 RP WS2 DN3 CLAMPN CR14 VDDA VSS gundar_cldriver
xl15 RP WS3 DB3 CLAMPN CL15 VDDA VSS gundar_cldriver
xr15 RP WS3 DN3 CLAMPN CR15 VDDA VSS gundar_cldriver

* wire, metal 2 at 0.27 fF/um
Cwws0 WS0 VSS 36.5f    $ 135 um along the column drivers
Cwws1 WS1 VSS 36.5f    $ 135 um
Cwws2 WS2 VSS 36.5f    $ 135 um
Cwws3 WS3 VSS 36.5f    $ 135 um
Cwdn0 DN0 VSS 9.1f    $ 33.8 um across the bit's eight drivers
Cwdb0 DB0 VSS 9.1f    $ 33.8 um
Cwdn1 DN1 VSS 9.1f    $ 33.8 um
Cwdb1 DB1 VSS 9.1f    $ 33.8 um
Cwdn2 DN2 VSS 9.1f    $ 33.8 um
Cwdb2 DB2 VSS 9.1f    $ 33.8 um
Cwdn3 DN3 VSS 9.1f    $ 33.8 um
Cwdb3 DB3 VSS 9.1f    $ 33.8 um
.ends gundar_clcr
