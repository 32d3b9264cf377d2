GUNDAR write margin on the column slice, row 15 of column 0 written from Q = 0 to Q = 1
.param vdd=1.2 vw=0
.include ../cells/gundar_gates.spice
.include ../cells/gundar_column.spice
.include ../cells/gundar_clcr.spice
.include ../cells/gundar_rowdec.spice
.include ../cells/gundar_bitcell.spice

* supplies
Vdd vdd_src 0 {vdd}
Rvddp vdd_src VDDP 1
Rvdda vdd_src VDDA 1

* write driver of bit 0 with the source of its BLB-side pull-down on VW, otherwise gundar_colbit
.subckt gundar_colbit_vw SD SDB DL WREN PREN VW VDDP VSS
XMPL SD PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR SDB PREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE SD PREN SDB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin DL dn VDDP VSS gundar_inv
xn0 WREN dn w0n VDDP VSS gundar_nand2
xn1 WREN DL w1n VDDP VSS gundar_nand2
xi0 w0n w0 VDDP VSS gundar_inv wn=0.84 wp=1.68
xi1 w1n w1 VDDP VSS gundar_inv wn=0.84 wp=1.68
XMW0 SD w0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW1 SDB w1 VW VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends gundar_colbit_vw

Vvw VW 0 {vw}

* Enables from ideal sources through kit buffers, and WREN through the control block's last
* inverter as well. The sources are placed so that the edges at half VDD fall where the
* write_edges bench puts them at ss_000C_1v08, counted from PREN rising at 2.4 ns: WREN 1.43 ns,
* WWL and RWL 4.31 and 4.38 ns, WREN falling 19.04 ns, WWL and RWL falling 21.15 and 21.60 ns,
* PREN falling 23.55 ns. The same sources serve fs_085C_1v08, where they leave a write window of
* 17.8 ns against the macro's 18.4 ns. The cell flips within about 1 ns of the wordlines, and a
* window 2 ns shorter left the nominal figure at ss_000C_1v08 unchanged.
Vpren pren_src 0 PWL(0 0 1.8n 0 1.9n {vdd} 25.26n {vdd} 25.36n 0)
xbuf_pren pren_src 0 0 VDDP VDDP PREN sky130_fd_sc_hd__buf_2
Vwren wren_src 0 PWL(0 {vdd} 2.92n {vdd} 3.02n 0 20.78n 0 20.88n {vdd})
xbuf_wren wren_src 0 0 VDDP VDDP wrenn sky130_fd_sc_hd__buf_2
xiwr wrenn WREN VDDP 0 gundar_inv wn=1.5 wp=3
XMWREN_N 0 WREN 0 0 sky130_fd_pr__nfet_01v8 w=8.04 l=0.15 ad=0 as=0 pd=0 ps=0    $ the other three bits' NAND2, three NAND3 and the wordline enables
XMWREN_P VDDP WREN VDDP VDDP sky130_fd_pr__pfet_01v8 w=11.74 l=0.15 ad=0 as=0 pd=0 ps=0
Vrwlen rwlen_src 0 PWL(0 0 4.46n 0 4.56n {vdd} 22.30n {vdd} 22.40n 0)
xbuf_rwlen rwlen_src 0 0 VDDP VDDP RWLEN sky130_fd_sc_hd__buf_2
Vwwlen wwlen_src 0 PWL(0 0 4.40n 0 4.50n {vdd} 21.87n {vdd} 21.97n 0)
xbuf_wwlen wwlen_src 0 0 VDDP VDDP WWLEN sky130_fd_sc_hd__buf_2

* CS0 settles in the low phase before the edge, so it is up before the precharge ends
Vcsn csn_src 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0)
xbuf_csn csn_src 0 0 VDDP VDDP CSN0 sky130_fd_sc_hd__buf_2
xics0 CSN0 CS0 VDDP 0 gundar_inv wn=1 wp=2

* bit 0, column 0 selected and columns 1 to 3 off, data 1 latched
xc0 BL0 BLB0 SD0 SDB0 CS0 CSN0 PREN VDDP 0 gundar_colslice
xc1 BL1 BLB1 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xc2 BL2 BLB2 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xc3 BL3 BLB3 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xb0 SD0 SDB0 VDDP WREN PREN VW VDDP 0 gundar_colbit_vw

* word select and CL/CR of column 0, RP low in a write, DB0 high and DN0 low for a 1
xnw0 WREN CS0 VDDP wsn0 VDDP 0 gundar_nand3
xiw0 wsn0 WS0 VDDP 0 gundar_inv wn=1.5 wp=3
xl0 0 WS0 VDDP VDDP CL0 VDDA 0 gundar_cldriver
xr0 0 WS0 0 VDDP CR0 VDDA 0 gundar_cldriver
XMWS_N 0 WS0 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=0 as=0 pd=0 ps=0    $ MNW of the word's six other drivers
XMWS_P VDDA WS0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=0 as=0 pd=0 ps=0    $ and their MPW

* wordlines of row 15 through the decoder's drivers, the predecodes static
xrwl VDDP VDDP RWLEN RWL15 0 VDDP 0 gundar_wldriver
xwwl VDDP VDDP WWLEN WWL15 0 VDDP 0 gundar_wldriver
XMRWLEN_N 0 RWLEN 0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=0 as=0 pd=0 ps=0    $ 15 other NAND3 inputs of the decoder
XMRWLEN_P VDDP RWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=0 as=0 pd=0 ps=0
XMWWLEN_N 0 WWLEN 0 0 sky130_fd_pr__nfet_01v8 w=18.9 l=0.15 ad=0 as=0 pd=0 ps=0
XMWWLEN_P VDDP WWLEN VDDP VDDP sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=0 as=0 pd=0 ps=0

* The row's 15 other cells are left out, so their share of the extracted wordline (array less one
* cell, 33.8 and 35.4 fF) and their access gates load the lines instead.
Crwl RWL15 0 33.8f
Cwwl WWL15 0 35.4f
XMRWL 0 RWL15 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=0 as=0 pd=0 ps=0    $ 15 PGL1 and PGR1
XMWWL 0 WWL15 0 0 sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=0 as=0 pd=0 ps=0    $ 15 PGL2 and PGR2

* column 0, the written cell in row 15 and 15 cells holding 0 with their wordlines low
xcell0 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell1 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell2 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell3 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell4 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell5 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell6 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell7 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell8 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell9 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell10 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell11 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell12 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell13 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell14 BL0 BLB0 0 0 CL0 CR0 VDDA 0 gundar_bitcell
xcell15 BL0 BLB0 RWL15 WWL15 CL0 CR0 VDDA 0 gundar_bitcell

* Each extracted cell carries the whole bitline contact and edge that the array shares with the
* cell above, so 16 copies hold 6.78 fF of bitline wire where the extracted array holds 6.01 fF,
* and the whole drain of PGL1 and PGR1 (0.26 um2 against 0.14 um2 in the array). Both surpluses
* stay in, so the floating line is slightly heavier than in the array.

* sense lines' wire, as in gundar_column
Cwsd0 SD0 0 6.9f
Cwsdb0 SDB0 0 6.9f

* unselected columns, their extracted wire only, since their cells stay off
Cbl1 BL1 0 6f
Cblb1 BLB1 0 6f
Cbl2 BL2 0 6f
Cblb2 BLB2 0 6f
Cbl3 BL3 0 6f
Cblb3 BLB3 0 6f

.ic v(xcell15.q)=0 v(xcell15.qb)={vdd} v(xcell15.nl)=0 v(xcell15.nr)=0
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd}

.save v(vdd_src) v(xcell15.q) v(xcell15.qb) v(RWL15) v(WWL15)

.control
set num_threads=1
option reltol=1e-4
op
let level = v(vdd_src)
set level = "$&level"

* Bisect the highest VW at which the cell is written: Q above QB when both wordlines are back
* under half VDD, and still above it at the end, 20 ns later. Near its trip point a cell is left
* close to balance and resolves over many ns on its weak pull-ups, so only the signs are judged.
* A bracket end is simulated only if the search never left it, and eight halvings of 0.64 V leave
* 2.5 mV.
set stop = 44n
set low = 0
set high = 0.64
set lowopen = 1
set highopen = 1
set trial = 0
repeat 10
  set run = 1
  if $trial lt 8
    let middle = ($low + $high) / 2
  end
  if $trial = 8
    let middle = $low
    set run = $lowopen
  end
  if $trial = 9
    let middle = $high
    set run = $highopen
  end
  set vw = "$&middle"
  alter vvw dc = $vw

  if $run = 1
    tran 20p $stop
    let last = length(time) - 1
    let tend = time[last]
    if tend lt 0.99 * $stop
      echo "Error: the transient stopped at $&tend s, VW $vw V"
      quit
    end

    * first point after both wordlines are back under half VDD
    if vecmax(v(RWL15)) lt $level / 2
      echo "Error: RWL15 did not rise, VW $vw V"
      quit
    end
    if vecmax(v(WWL15)) lt $level / 2
      echo "Error: WWL15 did not rise, VW $vw V"
      quit
    end
    let wloff = vecmax(time * ((v(RWL15) gt $level / 2) + (v(WWL15) gt $level / 2) gt 0))
    let after = vecmin(time + 1 * (time le wloff))
    let index_after = vecmin(vector(length(time)) + 1e9 * (time lt after))
    let split_window = v(xcell15.q)[index_after] - v(xcell15.qb)[index_after]
    let split_held = v(xcell15.q)[last] - v(xcell15.qb)[last]
    set written = 0
    if split_window gt 0
      if split_held gt 0
        set written = 1
      end
    end
    echo "trial $trial vw $vw written $written split $&split_window $&split_held"

    if $trial lt 8
      if $written = 1
        set low = "$vw"
        set lowopen = 0
      else
        set high = "$vw"
        set highopen = 0
      end
    end
    if $trial = 8
      if $written = 0
        echo "Error: the cell is not written with the driver's source at 0 V"
        quit
      end
    end
    if $trial = 9
      if $written = 1
        echo "Error: the cell is written with the driver's source at $vw V, the top of the search"
        quit
      end
    end
    destroy
  end
  let next = $trial + 1
  set trial = "$&next"
end

let wm_column_mv = 1000 * $low
echo "wm_column_mv = $&wm_column_mv"
quit
.endc
.end
