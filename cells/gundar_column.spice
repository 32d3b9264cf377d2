* Bitline precharge, 4:1 column mux and write drivers

* one column: precharge and equaliser on PREN = 0, transmission gates onto the bit's sense lines
.subckt gundar_colslice BL BLB SD SDB CS CSN PREN VDDP VSS
XMPL BL PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 20 fF line back to VDDP well inside the low phase
XMPR BLB PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE BL PREN BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNL BL CS SD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ passes the write low and a 120 mV split at once
XMPL2 BL CSN SD VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR BLB CS SDB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPR2 BLB CSN SDB VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gundar_colslice

* one bit: sense line precharge and the write driver, D = 0 pulls SD (BL side) low
.subckt gundar_colbit SD SDB DL WREN PREN VDDP VSS
XMPL SD PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR SDB PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE SD PREN SDB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin DL dn VDDP VSS gundar_inv
xn0 WREN dn w0n VDDP VSS gundar_nand2
xn1 WREN DL w1n VDDP VSS gundar_nand2
xi0 w0n w0 VDDP VSS gundar_inv wn=0.84 wp=1.68
xi1 w1n w1 VDDP VSS gundar_inv wn=0.84 wp=1.68
XMW0 SD w0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ empties 25 fF of bitline through the pass gate early in the write window
XMW1 SDB w1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gundar_colbit

.subckt gundar_column BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ CA0 CA1 PREN WREN DL0 DL1 DL2 DL3 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP VSS

* word select from CA[1:0]
xica0 CA0 CAN0 VDDP VSS gundar_inv
xica1 CA1 CAN1 VDDP VSS gundar_inv
xncs0 CAN0 CAN1 CSN0 VDDP VSS gundar_nand2 wn=1 wp=1.5
xncs1 CA0 CAN1 CSN1 VDDP VSS gundar_nand2 wn=1 wp=1.5
xncs2 CAN0 CA1 CSN2 VDDP VSS gundar_nand2 wn=1 wp=1.5
xncs3 CA0 CA1 CSN3 VDDP VSS gundar_nand2 wn=1 wp=1.5
xics0 CSN0 CS0 VDDP VSS gundar_inv wn=1 wp=2    $ eight pass gates and four NAND2
xics1 CSN1 CS1 VDDP VSS gundar_inv wn=1 wp=2
xics2 CSN2 CS2 VDDP VSS gundar_inv wn=1 wp=2
xics3 CSN3 CS3 VDDP VSS gundar_inv wn=1 wp=2

* columns, 4b + w
xc0 BL0 BLB0 SD0 SDB0 CS0 CSN0 PREN VDDP VSS gundar_colslice
xc1 BL1 BLB1 SD0 SDB0 CS1 CSN1 PREN VDDP VSS gundar_colslice
xc2 BL2 BLB2 SD0 SDB0 CS2 CSN2 PREN VDDP VSS gundar_colslice
xc3 BL3 BLB3 SD0 SDB0 CS3 CSN3 PREN VDDP VSS gundar_colslice
xc4 BL4 BLB4 SD1 SDB1 CS0 CSN0 PREN VDDP VSS gundar_colslice
xc5 BL5 BLB5 SD1 SDB1 CS1 CSN1 PREN VDDP VSS gundar_colslice
xc6 BL6 BLB6 SD1 SDB1 CS2 CSN2 PREN VDDP VSS gundar_colslice
xc7 BL7 BLB7 SD1 SDB1 CS3 CSN3 PREN VDDP VSS gundar_colslice
xc8 BL8 BLB8 SD2 SDB2 CS0 CSN0 PREN VDDP VSS gundar_colslice
xc9 BL9 BLB9 SD2 SDB2 CS1 CSN1 PREN VDDP VSS gundar_colslice
xc10 BL10 BLB10 SD2 SDB2 CS2 CSN2 PREN VDDP VSS gundar_colslice
xc11 BL11 BLB11 SD2 SDB2 CS3 CSN3 PREN VDDP VSS gundar_colslice
xc12 BL12 BLB12 SD3 SDB3 CS0 CSN0 PREN VDDP VSS gundar_colslice
xc13 BL13 BLB13 SD3 SDB3 CS1 CSN1 PREN VDDP VSS gundar_colslice
xc14 BL14 BLB14 SD3 SDB3 CS2 CSN2 PREN VDDP VSS gundar_colslice
xc15 BL15 BLB15 SD3 SDB3 CS3 CSN3 PREN VDDP VSS gundar_colslice

* bits
xb0 SD0 SDB0 DL0 WREN PREN VDDP VSS gundar_colbit
xb1 SD1 SDB1 DL1 WREN PREN VDDP VSS gundar_colbit
xb2 SD2 SDB2 DL2 WREN PREN VDDP VSS gundar_colbit
xb3 SD3 SDB3 DL3 WREN PREN VDDP VSS gundar_colbit

* wire, metal 2 at 0.27 fF/um
Cwcs0 CS0 VSS 36.5f    $ 135 um across the 16 columns
Cwcs1 CS1 VSS 36.5f    $ 135 um
Cwcs2 CS2 VSS 36.5f    $ 135 um
Cwcs3 CS3 VSS 36.5f    $ 135 um
Cwcsn0 CSN0 VSS 36.5f    $ 135 um
Cwcsn1 CSN1 VSS 36.5f    $ 135 um
Cwcsn2 CSN2 VSS 36.5f    $ 135 um
Cwcsn3 CSN3 VSS 36.5f    $ 135 um
Cwsd0 SD0 VSS 6.9f    $ 25.4 um, the bit's four mux outputs three column pitches apart
Cwsdb0 SDB0 VSS 6.9f    $ 25.4 um
Cwsd1 SD1 VSS 6.9f    $ 25.4 um
Cwsdb1 SDB1 VSS 6.9f    $ 25.4 um
Cwsd2 SD2 VSS 6.9f    $ 25.4 um
Cwsdb2 SDB2 VSS 6.9f    $ 25.4 um
Cwsd3 SD3 VSS 6.9f    $ 25.4 um
Cwsdb3 SDB3 VSS 6.9f    $ 25.4 um
.ends gundar_column
