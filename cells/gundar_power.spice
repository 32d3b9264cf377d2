* Periphery header, array rail select and the always-on clamp buffers

.subckt gundar_power HDR_EN1 HDR_EN2 RSEL CLAMP VDD VRET VDDP VDDA CLAMPB CLAMPN VSS

* header, VDD to VDDP, high threshold
xih1 HDR_EN1 h1g VDD VSS gundar_inv
xih2 HDR_EN2 h2g VDD VSS gundar_inv wn=1 wp=2    $ 180 um of header gate
XMH1 VDDP h1g VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ weak stage, about as strong as the 4 um standard device it replaced, so the inrush at E2 stays
XMH2 VDDP h2g VDD VDD sky130_fd_pr__pfet_01v8_hvt w=180 l=0.15 nf=36 ad=27.0 as=28.44 pd=280.8 ps=294   $ three times the 60 um standard device, as strong at ff and 85 C, where a high-threshold um carries a third

* rail select with break-before-make, both devices in the VDD n-well
xirs RSEL rseln VDD VSS gundar_inv
xnv RSEL grd gv VDD VSS gundar_nand2 wn=1 wp=2
xnr rseln gvd gr VDD VSS gundar_nand2_hvt wn=1 wp=2
xdv1 gv gvm VDD VSS gundar_inv_hvt
xdv2 gvm gvd VDD VSS gundar_inv
xdr1 gr grm VDD VSS gundar_inv
xdr2 grm grd VDD VSS gundar_inv_hvt
XMSV VDDA gv VDD VDD sky130_fd_pr__pfet_01v8_hvt w=180 l=0.15 nf=36 ad=27.0 as=28.44 pd=280.8 ps=294   $ high threshold keeps its leakage under the array's own draw, so VRET only sources; three times the width holds the read droop at ff
XMSR VDDA gr VRET VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ retention current only, body on VDD

* clamp buffers
xic1 CLAMP clampn1 VDD VSS gundar_inv_hvt
xic2 clampn1 CLAMPB VDD VSS gundar_inv wn=1 wp=2    $ 32 wordline clamps
xic3 CLAMP CLAMPN VDD VSS gundar_inv_hvt wn=2 wp=4      $ 32 column drivers and four isolation gates

* clamp wire, metal 2 at 0.27 fF/um
Cwclampb CLAMPB VSS 8.1f    $ 30 um up the driver column
Cwclampn CLAMPN VSS 36.5f    $ 135 um along the column drivers and output latches
.ends gundar_power
