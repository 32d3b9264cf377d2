* Periphery header, array rail select and the always-on clamp buffers

.subckt gundar_power HDR_EN1 HDR_EN2 RSEL CLAMP VDD VRET VDDP VDDA CLAMPB CLAMPN VSS

* header, VDD to VDDP
xih1 HDR_EN1 h1g VDD VSS gundar_inv
xih2 HDR_EN2 h2g VDD VSS gundar_inv wn=1 wp=2    $ 60 um of header gate
XMH1 VDDP h1g VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ a fifteenth of the header, limits the inrush into the periphery
XMH2 VDDP h2g VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=9.0 as=10.44 pd=93.6 ps=106.8   $ aimed at 60 mV of drop at a 3 mA peak and 0.1 uA off at ff and 85 C

* rail select with break-before-make, both devices in the VDD n-well
xirs RSEL rseln VDD VSS gundar_inv
xnv RSEL grd gv VDD VSS gundar_nand2 wn=1 wp=2
xnr rseln gvd gr VDD VSS gundar_nand2 wn=1 wp=2
xdv1 gv gvm VDD VSS gundar_inv
xdv2 gvm gvd VDD VSS gundar_inv
xdr1 gr grm VDD VSS gundar_inv
xdr2 grm grd VDD VSS gundar_inv
XMSV VDDA gv VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=9.0 as=10.44 pd=93.6 ps=106.8   $ returns the CL/CR charge of a read with the array rail 107 mV down at ff, 85 C
XMSR VDDA gr VRET VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ retention current only, body on VDD

* clamp buffers
xic1 CLAMP clampn1 VDD VSS gundar_inv
xic2 clampn1 CLAMPB VDD VSS gundar_inv wn=1 wp=2    $ 32 wordline clamps
xic3 CLAMP CLAMPN VDD VSS gundar_inv wn=2 wp=4      $ 32 column drivers and four isolation gates
.ends gundar_power
