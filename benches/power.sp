GUNDAR active power, reads and writes alternating
.param vdd=1.2 vret=0.8
.include ../cells/gundar_array.spice
.include ../cells/gundar.spice
.include macro_io.spice
.include power_stimulus.spice

* supplies, VDD first
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 PWL(0 0 50n {vdd})
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 PWL(0 0 50n 0 100n {vret})
Rvret vret_src VRET 1

* 16 accesses from edge 9 (380 ns), eight writes and eight reads, data and address toggling
.meas tran idd avg i(VDDsrc) from=380n to=1020n
.meas tran iret avg i(VRETsrc) from=380n to=1020n
.meas tran pactive_uw param='-(idd*vdd+iret*vret)*1e6'
.meas tran energy_pj param='-(idd*vdd+iret*vret)*40e-9*1e12'

* only the supply currents are read
.save i(VDDsrc) i(VRETsrc)
* VDD and VRET start at 0 V, so uic skips the operating point of an unpowered macro
* (pactive_uw 67.5951 with it and 67.5948 without at tt_025C_1v20). Device bypass as in the
* pattern deck.
.option klu bypass=1
.tran 0.1n 1025n 0 0.5n uic
.end
