* Sense amplifiers, output latches and Q isolation

* latch-type sense amplifier, OUT high when SD is above SDB
.subckt gundar_sa SD SDB SAE OUT OUTN VDDP VSS
XMT tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58             $ aimed at resolving 120 mV in 0.3 ns at ss
XMN1 x1 SD tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.3 as=0.3 pd=4.3 ps=4.3               $ long input pair for matching
XMN2 x2 SDB tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.3 as=0.3 pd=4.3 ps=4.3
XMN3 OUTN OUT x1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMN4 OUT OUTN x2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XMP3 OUTN OUT VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 OUT OUTN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 OUTN SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ precharge while SAE is low
XMP6 OUT SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP7 x1 SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 x2 SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gundar_sa

* one bit: amplifier, set-reset output latch cleared while clamped, AND isolation on VDD
.subckt gundar_sensebit SD SDB SAE CLAMPN ISON QCLAMP Q VDDP VDD VSS
xsa SD SDB SAE out outn VDDP VSS gundar_sa

* OUT and OUTN each see one small inverter, so the latch's state can't load one side more
xo1 out o1 VDDP VSS gundar_inv
xo2 o1 ob VDDP VSS gundar_inv
xon1 outn on1 VDDP VSS gundar_inv
xon2 on1 onb VDDP VSS gundar_inv

xset onb qlb VDDP ql VDDP VSS gundar_nand3 wn=0.64 wp=1    $ wide PMOS for ql rising at sf
xrst ob ql CLAMPN qlb VDDP VSS gundar_nand3 wn=0.64 wp=1
xiso ql ISON qn VDD VSS gundar_nand2 wn=0.64 wp=1.26    $ raises qn into the 5.5 um pin driver
xdrv qn Q VDD VSS gundar_inv_hvt wn=1 wp=4.5    $ Q is low through sleep, so high threshold, and wide for the read edge at sf and 0 C
XMQC Q QCLAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pulls Q low at sleep entry before the wider driver's gate has turned
.ends gundar_sensebit

.subckt gundar_sense SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 RWLR CLAMP CLAMPN READYI Q0 Q1 Q2 Q3 READY VDDP VDD VSS

* SAE chain. The first four stages copy the read wordline's path from RWLR (wordline enable,
* selected row's NAND3 and driver) into a copy of a wordline's load, so SAE waits for the row's
* PMOS-limited rise at sf and cold. The fifth discharges its node through a copy of the cell's
* read stack from that wordline, so SAE stretches at slow NMOS with the bitline split.
xr1 RWLR VSS rr1 VDDP VSS gundar_nor2 wn=0.84 wp=2.5
xr2 VSS rr1 rr2 VDDP VSS gundar_nor2 wn=1.5 wp=6
XMEN rr2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=2.74 as=2.74 pd=38.4 ps=38.4        $ the other 15 NAND3 enable inputs
XMEP rr2 VDDP VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=1.83 as=1.83 pd=25.8 ps=25.8
Cwen rr2 VSS 8.1f    $ RWLEN's 30 um of wire up the driver column
xr3 rr2 VDDP VDDP rr3 VDDP VSS gundar_nand3 wn=1.26 wp=0.84
xr4 rr3 rwlcopy VDDP VSS gundar_inv wn=2.0 wp=5.0
XMWL rwlcopy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=3.9 as=3.9 pd=54.3 ps=54.3   $ 32 access gates of a row
Cwl rwlcopy VSS 36f    $ 135 um of metal-2 wordline at 0.27 fF/um
XMPG track rwlcopy stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98    $ the cell's PGL1
XMPD stack VDDP VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=4.3 ps=4.58             $ the cell's PDL, on as in a read
XMPU track rwlcopy VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs1 track s1 VDDP VSS gundar_inv
xs2 s1 saen VDDP VSS gundar_inv wn=0.84 wp=1.68
xs3 saen SAE VDDP VSS gundar_inv wn=2 wp=4    $ four tails and precharge gates

* Q isolation has an enable of its own, because the shared CLAMPN carries the 32 column drivers
* and let Q fall more than 2 ns after CLAMP at sf and 0 C
xison CLAMP ISON VDD VSS gundar_inv_hvt wn=4 wp=0.84    $ low switching point, so ISON falls early on CLAMP's edge, and wide for 135 um of ISON
xqclamp ISON QCLAMP VDD VSS gundar_inv wn=0.42 wp=4    $ four 1 um Q clamps and 135 um of line

xb0 SD0 SDB0 SAE CLAMPN ISON QCLAMP Q0 VDDP VDD VSS gundar_sensebit
xb1 SD1 SDB1 SAE CLAMPN ISON QCLAMP Q1 VDDP VDD VSS gundar_sensebit
xb2 SD2 SDB2 SAE CLAMPN ISON QCLAMP Q2 VDDP VDD VSS gundar_sensebit
xb3 SD3 SDB3 SAE CLAMPN ISON QCLAMP Q3 VDDP VDD VSS gundar_sensebit

* READY pin driver, always on
xrd1 READYI readyn VDD VSS gundar_inv
xrd2 readyn READY VDD VSS gundar_inv_hvt wn=1 wp=2    $ READY is low through sleep, so high threshold

* wire along the four bits, metal 2 at 0.27 fF/um
Cwsae SAE VSS 36.5f    $ 135 um
Cwison ISON VSS 36.5f    $ 135 um
Cwqclamp QCLAMP VSS 36.5f    $ 135 um
.ends gundar_sense
