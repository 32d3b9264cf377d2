* Clock buffer, input latches and access enables

.subckt gundar_ctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP VSS

* clock buffer
xck1 CLK clkn VDDP VSS gundar_inv wn=0.84 wp=1.68
xck2 clkn CLKB VDDP VSS gundar_inv wn=1 wp=2

* CLKD rises with CLKB and falls three delay stages after it, so the wordlines are low before the
* latches open and before precharge starts
xcd1 CLKB cd1 VDDP VSS gundar_delay
xcd2 cd1 cd2 VDDP VSS gundar_delay
xcd3 cd2 clkdelay VDDP VSS gundar_delay
xcdn CLKB clkdelay clkdn VDDP VSS gundar_nor2
xcdb clkdn CLKD VDDP VSS gundar_inv wn=1.5 wp=3    $ thirteen latch gates

* input latches, transparent while CLKD is low, A[1:0] picking the word and A[5:2] the row
xla0 A0 CLKD VSS VSS VDDP VDDP ca0l sky130_fd_sc_hd__dlxtn_1
xla1 A1 CLKD VSS VSS VDDP VDDP ca1l sky130_fd_sc_hd__dlxtn_1
xla2 A2 CLKD VSS VSS VDDP VDDP ra0l sky130_fd_sc_hd__dlxtn_1
xla3 A3 CLKD VSS VSS VDDP VDDP ra1l sky130_fd_sc_hd__dlxtn_1
xla4 A4 CLKD VSS VSS VDDP VDDP ra2l sky130_fd_sc_hd__dlxtn_1
xla5 A5 CLKD VSS VSS VDDP VDDP ra3l sky130_fd_sc_hd__dlxtn_1
xld0 D0 CLKD VSS VSS VDDP VDDP dl0l sky130_fd_sc_hd__dlxtn_1
xld1 D1 CLKD VSS VSS VDDP VDDP dl1l sky130_fd_sc_hd__dlxtn_1
xld2 D2 CLKD VSS VSS VDDP VDDP dl2l sky130_fd_sc_hd__dlxtn_1
xld3 D3 CLKD VSS VSS VDDP VDDP dl3l sky130_fd_sc_hd__dlxtn_1
xlwe WE CLKD VSS VSS VDDP VDDP wel sky130_fd_sc_hd__dlxtn_1
xlce CE CLKD VSS VSS VDDP VDDP cel sky130_fd_sc_hd__dlxtn_1
xlrd READYI CLKD VSS VSS VDDP VDDP readyl sky130_fd_sc_hd__dlxtn_1

* address and data line drivers
* Each latch drives one small inverter only. The kit latch raises its output through high-threshold
* PMOS, and at 0.9 V it raised CA0 and DL3 with their wire so late that a write began on the previous
* word's select and closed before DL3 arrived.
xbca0 ca0l ca0b VDDP VSS gundar_inv
xbca1 ca1l ca1b VDDP VSS gundar_inv
xbra0 ra0l ra0b VDDP VSS gundar_inv
xbra1 ra1l ra1b VDDP VSS gundar_inv
xbra2 ra2l ra2b VDDP VSS gundar_inv
xbra3 ra3l ra3b VDDP VSS gundar_inv
xbdl0 dl0l dl0b VDDP VSS gundar_inv
xbdl1 dl1l dl1b VDDP VSS gundar_inv
xbdl2 dl2l dl2b VDDP VSS gundar_inv
xbdl3 dl3l dl3b VDDP VSS gundar_inv
xdca0 ca0b CA0 VDDP VSS gundar_inv wn=0.84 wp=1.68
xdca1 ca1b CA1 VDDP VSS gundar_inv wn=0.84 wp=1.68
xdra0 ra0b RA0 VDDP VSS gundar_inv wn=0.84 wp=1.68
xdra1 ra1b RA1 VDDP VSS gundar_inv wn=0.84 wp=1.68
xdra2 ra2b RA2 VDDP VSS gundar_inv wn=0.84 wp=1.68
xdra3 ra3b RA3 VDDP VSS gundar_inv wn=0.84 wp=1.68
xddl0 dl0b DL0 VDDP VSS gundar_inv wn=1 wp=2
xddl1 dl1b DL1 VDDP VSS gundar_inv wn=1 wp=2
xddl2 dl2b DL2 VDDP VSS gundar_inv wn=1 wp=2
xddl3 dl3b DL3 VDDP VSS gundar_inv wn=1 wp=2    $ 135 um and the bit's write driver and column driver inputs

* access taken: CE and READY at the edge, never while precharge is held
xiph PRE_HOLD preholdn VDDP VSS gundar_inv
xnac cel readyl preholdn accn VDDP VSS gundar_nand3 wn=0.64 wp=0.64
xiac accn acc VDDP VSS gundar_inv
xiwe wel weln VDDP VSS gundar_inv

* read start and write enable for the high phase. PREN already holds acc, and the write drivers
* wait for it so that no write starts against the precharge.
xnrd CLKB acc weln rdn VDDP VSS gundar_nand3
xird rdn RDSTART VDDP VSS gundar_inv wn=0.84 wp=1.68
xnwr CLKB PREN wel wrn VDDP VSS gundar_nand3
xiwr wrn WREN VDDP VSS gundar_inv wn=1.5 wp=3    $ wordline enables, word selects and four write drivers

* precharge off from the edge until CLKD falls
xnpr CLKD acc pren1 VDDP VSS gundar_nand2
xipr1 pren1 pren2 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipr2 pren2 pren3 VDDP VSS gundar_inv wn=2 wp=4
xipr3 pren3 PREN VDDP VSS gundar_inv wn=4 wp=8    $ 40 precharge gates, about 90 fF, and the write enable

* wire to the blocks, metal 2 at 0.27 fF/um
Cwpren PREN VSS 36.5f    $ 135 um along the column periphery
Cwwren WREN VSS 36.5f    $ 135 um, to the four write drivers
Cwclkd CLKD VSS 36.5f    $ 135 um, to the latches at their pins
Cwrdstart RDSTART VSS 10.8f    $ 40 um inside the corner, to the pulse generator
Cwra0 RA0 VSS 10.8f    $ 40 um to the foot of the driver column
Cwra1 RA1 VSS 10.8f    $ 40 um
Cwra2 RA2 VSS 10.8f    $ 40 um
Cwra3 RA3 VSS 10.8f    $ 40 um
Cwca0 CA0 VSS 10.8f    $ 40 um to the word select decoder
Cwca1 CA1 VSS 10.8f    $ 40 um
Cwdl0 DL0 VSS 9.1f    $ 33.8 um, to the far side of bit 0
Cwdl1 DL1 VSS 18.3f    $ 67.7 um, bit 1
Cwdl2 DL2 VSS 27.4f    $ 101.5 um, bit 2
Cwdl3 DL3 VSS 36.5f    $ 135 um, bit 3
.ends gundar_ctrl
