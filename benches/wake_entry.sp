GUNDAR wake and sleep entry, a short pattern
.param vdd=1.2 vret=0.8
.include ../cells/gundar_array.spice
.include ../cells/gundar.spice
.include wake_entry_stimulus.spice
.include macro_io.spice

* supplies, up from the start because the array starts from an .ic on VRET
VIOsrc VIO 0 {vdd}
VDDsrc vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
VRETsrc vret_src 0 {vret}
Rvret vret_src VRET 1

* Start from the initial conditions: an operating point of the whole array with 512 fixed nodes
* did not converge in ten minutes. The retention rail, the rail-select gates and the forced CL/CR
* lines start settled too, so the cells do not lose their charge in the first picoseconds.
.ic v(xdut.vdda)={vret}
.ic v(xdut.xpower.gr)=0
.ic v(xdut.xpower.gv)={vdd}
.ic v(xdut.clampn)=0
.ic v(xdut.clampb)={vdd}
.ic v(xdut.cl0)={vret}
.ic v(xdut.cr0)={vret}
.ic v(xdut.cl1)={vret}
.ic v(xdut.cr1)={vret}
.ic v(xdut.cl2)={vret}
.ic v(xdut.cr2)={vret}
.ic v(xdut.cl3)={vret}
.ic v(xdut.cr3)={vret}
.ic v(xdut.cl4)={vret}
.ic v(xdut.cr4)={vret}
.ic v(xdut.cl5)={vret}
.ic v(xdut.cr5)={vret}
.ic v(xdut.cl6)={vret}
.ic v(xdut.cr6)={vret}
.ic v(xdut.cl7)={vret}
.ic v(xdut.cr7)={vret}
.ic v(xdut.cl8)={vret}
.ic v(xdut.cr8)={vret}
.ic v(xdut.cl9)={vret}
.ic v(xdut.cr9)={vret}
.ic v(xdut.cl10)={vret}
.ic v(xdut.cr10)={vret}
.ic v(xdut.cl11)={vret}
.ic v(xdut.cr11)={vret}
.ic v(xdut.cl12)={vret}
.ic v(xdut.cr12)={vret}
.ic v(xdut.cl13)={vret}
.ic v(xdut.cr13)={vret}
.ic v(xdut.cl14)={vret}
.ic v(xdut.cr14)={vret}
.ic v(xdut.cl15)={vret}
.ic v(xdut.cr15)={vret}

* pins read by the check; the array nodes are saved in the stimulus
.save v(VDD) v(WAKE) v(xdut.clamp) v(xdut.vdda) v(Q0) v(Q1) v(Q2) v(Q3)

* Raw steps on a 1 ns grid after the run, as in the pattern deck, with its step and options
.option klu bypass=1
.tran 1n 980n 0 40n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize
wrdata pattern.dat all
* quit, or batch mode runs the whole transient a second time
quit
.endc

.end
