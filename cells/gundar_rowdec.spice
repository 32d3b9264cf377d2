* Row decoder, RWL and WWL drivers and sleep clamps

.subckt gundar_wldriver PA PB EN WL CLAMPB VDDP VSS
xnand EN PA PB wln VDDP VSS gundar_nand3 wn=1.26 wp=0.84    $ the late enable on the input next to the output, and a wider stack for the wider driver
xdrive wln WL VDDP VSS gundar_inv wn=2.0 wp=5.0    $ 32 access gates and 36 fF of extracted wordline (half of it to the neighbouring lines), so that RWL leads SAE at ss
XMCLAMP WL CLAMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ only holds a floating line at VSS
.ends gundar_wldriver

.subckt gundar_rowdec RA0 RA1 RA2 RA3 RWLEN WWLEN CLAMPB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP VSS

* address complements
xinv0 RA0 RAN0 VDDP VSS gundar_inv wn=0.42 wp=0.84
xinv1 RA1 RAN1 VDDP VSS gundar_inv wn=0.42 wp=0.84
xinv2 RA2 RAN2 VDDP VSS gundar_inv wn=0.42 wp=0.84
xinv3 RA3 RAN3 VDDP VSS gundar_inv wn=0.42 wp=0.84

* predecoder RA[1:0]
xnpa0 RAN0 RAN1 PAN0 VDDP VSS gundar_nand2
xnpa1 RA0 RAN1 PAN1 VDDP VSS gundar_nand2
xnpa2 RAN0 RA1 PAN2 VDDP VSS gundar_nand2
xnpa3 RA0 RA1 PAN3 VDDP VSS gundar_nand2
xipa0 PAN0 PA0 VDDP VSS gundar_inv wn=0.84 wp=1.68    $ eight NAND3 inputs and the decoder's height of wire
xipa1 PAN1 PA1 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipa2 PAN2 PA2 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipa3 PAN3 PA3 VDDP VSS gundar_inv wn=0.84 wp=1.68

* predecoder RA[3:2]
xnpb0 RAN2 RAN3 PBN0 VDDP VSS gundar_nand2
xnpb1 RA2 RAN3 PBN1 VDDP VSS gundar_nand2
xnpb2 RAN2 RA3 PBN2 VDDP VSS gundar_nand2
xnpb3 RA2 RA3 PBN3 VDDP VSS gundar_nand2
xipb0 PBN0 PB0 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipb1 PBN1 PB1 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipb2 PBN2 PB2 VDDP VSS gundar_inv wn=0.84 wp=1.68
xipb3 PBN3 PB3 VDDP VSS gundar_inv wn=0.84 wp=1.68

* read wordlines
xr0 PA0 PB0 RWLEN RWL0 CLAMPB VDDP VSS gundar_wldriver
xr1 PA1 PB0 RWLEN RWL1 CLAMPB VDDP VSS gundar_wldriver
xr2 PA2 PB0 RWLEN RWL2 CLAMPB VDDP VSS gundar_wldriver
xr3 PA3 PB0 RWLEN RWL3 CLAMPB VDDP VSS gundar_wldriver
xr4 PA0 PB1 RWLEN RWL4 CLAMPB VDDP VSS gundar_wldriver
xr5 PA1 PB1 RWLEN RWL5 CLAMPB VDDP VSS gundar_wldriver
xr6 PA2 PB1 RWLEN RWL6 CLAMPB VDDP VSS gundar_wldriver
xr7 PA3 PB1 RWLEN RWL7 CLAMPB VDDP VSS gundar_wldriver
xr8 PA0 PB2 RWLEN RWL8 CLAMPB VDDP VSS gundar_wldriver
xr9 PA1 PB2 RWLEN RWL9 CLAMPB VDDP VSS gundar_wldriver
xr10 PA2 PB2 RWLEN RWL10 CLAMPB VDDP VSS gundar_wldriver
xr11 PA3 PB2 RWLEN RWL11 CLAMPB VDDP VSS gundar_wldriver
xr12 PA0 PB3 RWLEN RWL12 CLAMPB VDDP VSS gundar_wldriver
xr13 PA1 PB3 RWLEN RWL13 CLAMPB VDDP VSS gundar_wldriver
xr14 PA2 PB3 RWLEN RWL14 CLAMPB VDDP VSS gundar_wldriver
xr15 PA3 PB3 RWLEN RWL15 CLAMPB VDDP VSS gundar_wldriver

* write wordlines
xw0 PA0 PB0 WWLEN WWL0 CLAMPB VDDP VSS gundar_wldriver
xw1 PA1 PB0 WWLEN WWL1 CLAMPB VDDP VSS gundar_wldriver
xw2 PA2 PB0 WWLEN WWL2 CLAMPB VDDP VSS gundar_wldriver
xw3 PA3 PB0 WWLEN WWL3 CLAMPB VDDP VSS gundar_wldriver
xw4 PA0 PB1 WWLEN WWL4 CLAMPB VDDP VSS gundar_wldriver
xw5 PA1 PB1 WWLEN WWL5 CLAMPB VDDP VSS gundar_wldriver
xw6 PA2 PB1 WWLEN WWL6 CLAMPB VDDP VSS gundar_wldriver
xw7 PA3 PB1 WWLEN WWL7 CLAMPB VDDP VSS gundar_wldriver
xw8 PA0 PB2 WWLEN WWL8 CLAMPB VDDP VSS gundar_wldriver
xw9 PA1 PB2 WWLEN WWL9 CLAMPB VDDP VSS gundar_wldriver
xw10 PA2 PB2 WWLEN WWL10 CLAMPB VDDP VSS gundar_wldriver
xw11 PA3 PB2 WWLEN WWL11 CLAMPB VDDP VSS gundar_wldriver
xw12 PA0 PB3 WWLEN WWL12 CLAMPB VDDP VSS gundar_wldriver
xw13 PA1 PB3 WWLEN WWL13 CLAMPB VDDP VSS gundar_wldriver
xw14 PA2 PB3 WWLEN WWL14 CLAMPB VDDP VSS gundar_wldriver
xw15 PA3 PB3 WWLEN WWL15 CLAMPB VDDP VSS gundar_wldriver

* predecoded lines up the driver column, metal 2 at 0.27 fF/um
Cwpa0 PA0 VSS 8.1f    $ 30 um
Cwpa1 PA1 VSS 8.1f    $ 30 um
Cwpa2 PA2 VSS 8.1f    $ 30 um
Cwpa3 PA3 VSS 8.1f    $ 30 um
Cwpb0 PB0 VSS 8.1f    $ 30 um
Cwpb1 PB1 VSS 8.1f    $ 30 um
Cwpb2 PB2 VSS 8.1f    $ 30 um
Cwpb3 PB3 VSS 8.1f    $ 30 um
.ends gundar_rowdec
