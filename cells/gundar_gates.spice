* Static gates shared by the GUNDAR periphery
* Junctions: 0.29 um of contacted diffusion beside each gate, 0.15 um between stacked gates.

.subckt gundar_inv A Y VPWR VSS wn=0.42 wp=0.84 lgate=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lgate} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l={lgate} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gundar_inv

.subckt gundar_nand2 A B Y VPWR VSS wn=0.64 wp=0.84
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={2*(wn+0.15)}
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*(wn+0.15)} ps={2*(wn+0.29)}
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gundar_nand2

.subckt gundar_nand3 A B C Y VPWR VSS wn=0.84 wp=0.84
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={2*(wn+0.15)}
XMNB n1 B n2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={2*(wn+0.15)} ps={2*(wn+0.15)}
XMNC n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*(wn+0.15)} ps={2*(wn+0.29)}
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC Y C VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gundar_nand3

.subckt gundar_nor2 A B Y VPWR VSS wn=0.42 wp=1.26
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={2*(wp+0.15)} ps={2*(wp+0.29)}
XMPB Y B n1 VPWR sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={2*(wp+0.15)}
.ends gundar_nor2

* Gates whose PMOS sits off through sleep take high-threshold PMOS. At ff and 85 C a
* standard 0.15 um PMOS leaks about 10 nA/um at 1.32 V and the high-threshold one a few pA/um.
.subckt gundar_inv_hvt A Y VPWR VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gundar_inv_hvt

.subckt gundar_nand2_hvt A B Y VPWR VSS wn=0.64 wp=0.84
XMNA Y A n1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={2*(wn+0.15)}
XMNB n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*(wn+0.15)} ps={2*(wn+0.29)}
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends gundar_nand2_hvt

* delay stage, two inverters with long channels
.subckt gundar_delay A Y VPWR VSS
xa A m VPWR VSS gundar_inv wn=0.42 wp=0.84 lgate=0.25
xb m Y VPWR VSS gundar_inv wn=0.42 wp=0.84 lgate=0.25
.ends gundar_delay
