GUNDAR bitline split of the far cell, row 15 and column 15
.param vdd=1.08 vret=0.8 read_data=1
.include ../cells/gundar_gates.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_column.spice
.include ../cells/gundar_sense.spice
.include array_split_ic.spice

* supplies
Vdd vdd_src 0 {vdd}
Rvdda vdd_src VDDA 1
Rvddp vdd_src VDDP 1

* The decoder drives the wordlines from column 0's side and the bitlines end at the column
* periphery on row 0's side, so cell 15_15 is the farthest from both.
xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ CL0 CR0 CL1 CR1 CL2 CR2 CL3 CR3 CL4 CR4 CL5 CR5 CL6 CR6 CL7 CR7
+ CL8 CR8 CL9 CR9 CL10 CR10 CL11 CR11 CL12 CR12 CL13 CR13 CL14 CR14 CL15 CR15
+ RWL0 WWL0 RWL1 WWL1 RWL2 WWL2 RWL3 WWL3 RWL4 WWL4 RWL5 WWL5 RWL6 WWL6 RWL7 WWL7
+ RWL8 WWL8 RWL9 WWL9 RWL10 WWL10 RWL11 WWL11 RWL12 WWL12 RWL13 WWL13 RWL14 WWL14 RWL15 WWL15
+ VDDA 0 gundar_array

* read wordline, through the row decoder's own NAND3 and driver, enabled by RWLEN. At
* ss_000C_1v08 the kit buffers leave CL, CR and PREN moving until about 4 ns, so the edge
* comes at 2.5 ns.
Vrwl rwl_src 0 PWL(0 0 2.5n 0 2.6n {vdd})
xbuf_rwl rwl_src 0 0 VDDP VDDP rwl_en sky130_fd_sc_hd__buf_2
xdrive_rwl VDDP VDDP rwl_en RWL15 0 VDDP 0 gundar_wldriver

* idle wordlines
Rrwl0 RWL0 0 2k
Rrwl1 RWL1 0 2k
Rrwl2 RWL2 0 2k
Rrwl3 RWL3 0 2k
Rrwl4 RWL4 0 2k
Rrwl5 RWL5 0 2k
Rrwl6 RWL6 0 2k
Rrwl7 RWL7 0 2k
Rrwl8 RWL8 0 2k
Rrwl9 RWL9 0 2k
Rrwl10 RWL10 0 2k
Rrwl11 RWL11 0 2k
Rrwl12 RWL12 0 2k
Rrwl13 RWL13 0 2k
Rrwl14 RWL14 0 2k
Rwwl0 WWL0 0 2k
Rwwl1 WWL1 0 2k
Rwwl2 WWL2 0 2k
Rwwl3 WWL3 0 2k
Rwwl4 WWL4 0 2k
Rwwl5 WWL5 0 2k
Rwwl6 WWL6 0 2k
Rwwl7 WWL7 0 2k
Rwwl8 WWL8 0 2k
Rwwl9 WWL9 0 2k
Rwwl10 WWL10 0 2k
Rwwl11 WWL11 0 2k
Rwwl12 WWL12 0 2k
Rwwl13 WWL13 0 2k
Rwwl14 WWL14 0 2k
Rwwl15 WWL15 0 2k

* read pulse, every CL and CR low
Vrp rp_src 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
xbuf_rp rp_src 0 0 VDDP VDDP rp_in sky130_fd_sc_hd__buf_2
xdrive_rp rp_in RP VDDP 0 gundar_inv wn=6 wp=12
xcl0 RP 0 0 VDDA VDDA CL0 sky130_fd_sc_hd__inv_2
xcr0 RP 0 0 VDDA VDDA CR0 sky130_fd_sc_hd__inv_2
xcl1 RP 0 0 VDDA VDDA CL1 sky130_fd_sc_hd__inv_2
xcr1 RP 0 0 VDDA VDDA CR1 sky130_fd_sc_hd__inv_2
xcl2 RP 0 0 VDDA VDDA CL2 sky130_fd_sc_hd__inv_2
xcr2 RP 0 0 VDDA VDDA CR2 sky130_fd_sc_hd__inv_2
xcl3 RP 0 0 VDDA VDDA CL3 sky130_fd_sc_hd__inv_2
xcr3 RP 0 0 VDDA VDDA CR3 sky130_fd_sc_hd__inv_2
xcl4 RP 0 0 VDDA VDDA CL4 sky130_fd_sc_hd__inv_2
xcr4 RP 0 0 VDDA VDDA CR4 sky130_fd_sc_hd__inv_2
xcl5 RP 0 0 VDDA VDDA CL5 sky130_fd_sc_hd__inv_2
xcr5 RP 0 0 VDDA VDDA CR5 sky130_fd_sc_hd__inv_2
xcl6 RP 0 0 VDDA VDDA CL6 sky130_fd_sc_hd__inv_2
xcr6 RP 0 0 VDDA VDDA CR6 sky130_fd_sc_hd__inv_2
xcl7 RP 0 0 VDDA VDDA CL7 sky130_fd_sc_hd__inv_2
xcr7 RP 0 0 VDDA VDDA CR7 sky130_fd_sc_hd__inv_2
xcl8 RP 0 0 VDDA VDDA CL8 sky130_fd_sc_hd__inv_2
xcr8 RP 0 0 VDDA VDDA CR8 sky130_fd_sc_hd__inv_2
xcl9 RP 0 0 VDDA VDDA CL9 sky130_fd_sc_hd__inv_2
xcr9 RP 0 0 VDDA VDDA CR9 sky130_fd_sc_hd__inv_2
xcl10 RP 0 0 VDDA VDDA CL10 sky130_fd_sc_hd__inv_2
xcr10 RP 0 0 VDDA VDDA CR10 sky130_fd_sc_hd__inv_2
xcl11 RP 0 0 VDDA VDDA CL11 sky130_fd_sc_hd__inv_2
xcr11 RP 0 0 VDDA VDDA CR11 sky130_fd_sc_hd__inv_2
xcl12 RP 0 0 VDDA VDDA CL12 sky130_fd_sc_hd__inv_2
xcr12 RP 0 0 VDDA VDDA CR12 sky130_fd_sc_hd__inv_2
xcl13 RP 0 0 VDDA VDDA CL13 sky130_fd_sc_hd__inv_2
xcr13 RP 0 0 VDDA VDDA CR13 sky130_fd_sc_hd__inv_2
xcl14 RP 0 0 VDDA VDDA CL14 sky130_fd_sc_hd__inv_2
xcr14 RP 0 0 VDDA VDDA CR14 sky130_fd_sc_hd__inv_2
xcl15 RP 0 0 VDDA VDDA CL15 sky130_fd_sc_hd__inv_2
xcr15 RP 0 0 VDDA VDDA CR15 sky130_fd_sc_hd__inv_2

* column periphery, precharge off, word 3 selected, no write
Vpren pren_src 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0)
xbuf_pren pren_src 0 0 VDDP VDDP pren_in sky130_fd_sc_hd__buf_2
xdrive_pren pren_in PREN VDDP 0 gundar_inv wn=4 wp=8
xcolumn BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ VDDP VDDP PREN 0 0 0 0 0 SD0 SDB0 SD1 SDB1 SD2 SDB2 SD3 SDB3 CS0 CS1 CS2 CS3 VDDP 0 gundar_column

* sense amplifiers as the mux load, SAE low
xsa0 SD0 SDB0 0 out0 outn0 VDDP 0 gundar_sa
xsa1 SD1 SDB1 0 out1 outn1 VDDP 0 gundar_sa
xsa2 SD2 SDB2 0 out2 outn2 VDDP 0 gundar_sa
xsa3 SD3 SDB3 0 out3 outn3 VDDP 0 gundar_sa

.control
set num_threads=1
save v(vdd_src) v(PREN) v(RWL15) v(CL15) v(CR15) v(BL15) v(BLB15) v(SD3) v(SDB3)

* Cell 15_15 is read once holding 1 and once holding 0, and the other 15 cells of column 15
* hold the opposite value both times. Every figure is preset to -1 and checked, because a
* failed meas leaves the value that the name held before.
foreach stored 1 0
  if $stored = 0
    alterparam read_data=0
    reset
  end
  tran 5p 7n 0 10p

  let level = v(vdd_src)[0]
  let half = level / 2
  let low = 0.1 * level
  let high = 0.9 * level
  let sign = 2 * $stored - 1
  let split = sign * (v(BL15) - v(BLB15))
  let split_sd = sign * (v(SD3) - v(SDB3))

  let t_rwl = -1
  let t_cl = -1
  let t_cr = -1
  let t_pren = -1
  let t_split = -1
  let t_split_sd = -1
  meas tran t_rwl when v(RWL15)=$&half rise=1
  meas tran t_cl when v(CL15)=$&low fall=1
  meas tran t_cr when v(CR15)=$&low fall=1
  meas tran t_pren when v(PREN)=$&high rise=1
  meas tran t_split when split=0.12 rise=1
  meas tran t_split_sd when split_sd=0.12 rise=1
  if t_rwl < 0 | t_cl < 0 | t_cr < 0 | t_pren < 0 | t_split < 0 | t_split_sd < 0
    echo "Error: a crossing of the read of $stored is missing"
    quit
  end
  if t_cl > t_rwl | t_cr > t_rwl | t_pren > t_rwl
    echo "Error: CL15, CR15 or PREN had not switched when RWL15 rose, read of $stored"
    quit
  end

  let ns = (t_split - t_rwl) * 1e9
  let ns_sd = (t_split_sd - t_rwl) * 1e9
  if $stored = 1
    set ns1 = "$&ns"
    set ns_sd1 = "$&ns_sd"
  else
    set ns0 = "$&ns"
    set ns_sd0 = "$&ns_sd"
  end
end

* the worse of the two reads
let split_ns1 = $ns1
let split_ns0 = $ns0
let split_sd_ns1 = $ns_sd1
let split_sd_ns0 = $ns_sd0
let split_ns = split_ns1
if split_ns0 > split_ns1
  let split_ns = split_ns0
end
let split_sd_ns = split_sd_ns1
if split_sd_ns0 > split_sd_ns1
  let split_sd_ns = split_sd_ns0
end
print split_ns1 split_ns0 split_ns split_sd_ns
rusage
quit
.endc
.end
