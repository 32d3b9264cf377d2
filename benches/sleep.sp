GUNDAR sleep current, CLK running unless clock_running=0
.param vdd=1.32 vret=0.8 clock_running=1
.include ../cells/gundar_array.spice
.include ../cells/gundar.spice
.include macro_io.spice
.include sleep_stimulus.spice

* supplies, VDD first
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 PWL(0 0 50n {vdd})
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 PWL(0 0 50n 0 100n {vret})
Rvret vret_src VRET 1

* WAKE never rises, so the macro stays in the sleep state that reset gives it. Each rail is
* printed as the current drawn from it, and the row takes the sum of the magnitudes, because
* a rail that sinks current is a load on its regulator all the same.
.meas tran idd avg i(VDDsrc) from=1.5u to=2.5u
.meas tran iret avg i(VRETsrc) from=1.5u to=2.5u
.meas tran ivdd_ua param='-idd*1e6'
.meas tran ivret_ua param='-iret*1e6'
.meas tran isleep_ua param='(abs(idd)+abs(iret))*1e6'

* only the supply currents are read
.save i(VDDsrc) i(VRETsrc)
* VDD and VRET start at 0 V, so uic skips the operating point of an unpowered macro. The
* window is not settled, and from uic it reads higher than from an operating point at
* ff_085C_1v32 (0.0455 against 0.0386 uA, VRET 0.0355 against 0.0298 uA) and higher than any
* later microsecond up to 6.5 us, so the figure is the upper side of the sleeping macro's draw.
.option klu
.tran 1n 2.5u 0 2n uic
.end
