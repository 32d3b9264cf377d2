* GUNDAR, 64 words of 4 bits with a 0.8 V retention rail
.include gundar_gates.spice
.include gundar_ctrl.spice
.include ../build/seq/gundar_seq.spice

.subckt gundar VDD VRET VSS CLK RST_N WAKE CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 READY

xseq CLK RST_N WAKE HDR_EN1 HDR_EN2 RSEL CLAMP PRE_HOLD READYI VDD VSS gundar_seq

* CLAMP buffer, always on. It carries the power block's clamp inverters, which slowed the
* sequencer's dfstp_1 so that Q fell 3.4 ns after CLAMP at ss, 0 C. The Q isolation in gundar_sense
* stays on the flop itself, because the buffer adds 1.8 ns on the flop's slow edge there.
xclampbuf CLAMP VSS VSS VDD VDD CLAMPBUF sky130_fd_sc_hd__buf_2    $ 7.3 um of inverter gates; a buf_4 loads the flop more and gains nothing

xpower HDR_EN1 HDR_EN2 RSEL CLAMPBUF VDD VRET VDDP VDDA CLAMPB CLAMPN VSS gundar_power

xctrl CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 READYI PRE_HOLD
+ RA0 RA1 RA2 RA3 CA0 CA1 DL0 DL1 DL2 DL3 PREN RDSTART WREN VDDP VSS gundar_ctrl

xrowdec RA0 RA1 RA2 RA3 RWLEN WWLEN CLAMPB
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP VSS gundar_rowdec

xclcr RDSTART WREN CS0 CS1 CS2 CS3 DL0 DL1 DL2 DL3 CLAMPN RWLEN WWLEN RWLR
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15 VDDP VDDA VSS gundar_clcr

xcolumn BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ CA0 CA1 PREN WREN DL0 DL1 DL2 DL3 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP VSS gundar_column

xsense SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 RWLR CLAMP CLAMPN READYI Q0 Q1 Q2 Q3 READY VDDP VDD VSS gundar_sense

xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15
+ RWL0 WWL0 RWL1 WWL1 RWL2 WWL2 RWL3 WWL3 RWL4 WWL4 RWL5 WWL5 RWL6 WWL6 RWL7 WWL7
+ RWL8 WWL8 RWL9 WWL9 RWL10 WWL10 RWL11 WWL11 RWL12 WWL12 RWL13 WWL13 RWL14 WWL14 RWL15 WWL15 VDDA VSS gundar_array

* wire between the blocks in the lower-left corner, about 40 um on a side, metal 2 at 0.27 fF/um
Cwclamp CLAMP VSS 10.8f    $ 40 um, to the clamp buffer and the isolation enable
Cwclampbuf CLAMPBUF VSS 10.8f    $ 40 um
Cwhdren1 HDR_EN1 VSS 10.8f    $ 40 um
Cwhdren2 HDR_EN2 VSS 10.8f    $ 40 um
Cwrsel RSEL VSS 10.8f    $ 40 um
Cwprehold PRE_HOLD VSS 10.8f    $ 40 um
Cwreadyi READYI VSS 10.8f    $ 40 um, to the control block and the READY driver
.ends gundar
