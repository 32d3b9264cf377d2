GUNDAR sense amplifier input offset, bit 0 through column 0
.param vdd=1.2
.include ../cells/gundar_gates.spice
.include ../cells/gundar_column.spice
.include ../cells/gundar_sense.spice

* supplies
Vdd vdd_src 0 {vdd}
Rvdd vdd_src VDD 1
Rvddp vdd_src VDDP 1

* precharge until 0.5 ns, read wordline enable at 2.5 ns
Vpren pren_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
xbuf_pren pren_src 0 0 VDDP VDDP PREN sky130_fd_sc_hd__buf_2
Vrwlr rwlr_src 0 PWL(0 0 2.5n 0 2.6n {vdd})
xbuf_rwlr rwlr_src 0 0 VDDP VDDP RWLR sky130_fd_sc_hd__buf_2
xrwlr_load RWLR 0 rwlr_nor VDDP 0 gundar_nor2 wn=0.84 wp=2.5

* The selected cell is a source behind 10 kohm, about the on-resistance of its read stack. One line
* steps down by the split at 1 ns, and the control block rewrites both steps for every trial.
Vcell_bl bl_src 0 PULSE({vdd} {vdd} 1n 0.1n 0.1n 1 2)
Vcell_blb blb_src 0 PULSE({vdd} {vdd} 1n 0.1n 0.1n 1 2)
Rcell_bl bl_src BL0 10k
Rcell_blb blb_src BLB0 10k

* selected column: 12 fF of wire and the drain junctions of 16 PGL1 or PGR1 a line, each shared
* with the cell above
Cbl0 BL0 0 12f
Cblb0 BLB0 0 12f
XMBL0 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL1 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL2 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL3 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL4 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL5 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL6 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL7 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL8 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL9 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL10 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL11 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL12 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL13 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL14 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBL15 BL0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB0 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB1 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB2 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB3 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB4 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB5 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB6 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB7 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB8 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB9 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB10 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB11 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB12 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB13 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB14 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98
XMBLB15 BLB0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.126 pd=1.13 ps=1.98

* unselected columns of bit 0, wire only
Cbl1 BL1 0 12f
Cblb1 BLB1 0 12f
Cbl2 BL2 0 12f
Cblb2 BLB2 0 12f
Cbl3 BL3 0 12f
Cblb3 BLB3 0 12f

* mux of bit 0, word 0 selected, no write
xc0 BL0 BLB0 SD0 SDB0 VDDP 0 PREN VDDP 0 gundar_colslice
xc1 BL1 BLB1 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xc2 BL2 BLB2 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xc3 BL3 BLB3 SD0 SDB0 0 VDDP PREN VDDP 0 gundar_colslice
xb0 SD0 SDB0 0 0 PREN VDDP 0 gundar_colbit
Cwsd0 SD0 0 6.9f    $ the sense lines' wire, as in gundar_column
Cwsdb0 SDB0 0 6.9f

* sense block awake, bits 1 to 3 tied to a clear 1
xsense SD0 SDB0 VDDP 0 VDDP 0 VDDP 0 RWLR 0 VDD VDD Q0 Q1 Q2 Q3 READY VDDP VDD 0 gundar_sense

* The output latch of bit 0 is set to 0 or to 1 before the read by a switch that opens at 0.3 ns,
* and the search runs once from each state. Only inverters load OUT and OUTN, so the state should
* not move the offset, and the bench reports the worse of the two.
Slatch xsense.xb0.ql latch_level latch_hold 0 latch_switch
Vlatch latch_level 0 0
Vlatch_hold latch_hold 0 PWL(0 1 0.3n 1 0.35n 0)
.model latch_switch sw vt=0.5 vh=0.1 ron=100 roff=1e13

.control
set num_threads=1
option reltol=1e-4
op
let level = v(vdd_src)
set level = "$&level"

* Bisect the split V(BL0) - V(BLB0) at which OUT of bit 0 turns high (a read of 1). A bracket end
* is simulated only if the search never left it. The first state searches 64 mV either side, about
* three sigma at tt, where seven halvings leave 1 mV, and the whole 128 mV bracket when an end reads
* alike.
* The second latch state first tries 4 mV either side of the first state's result, on the same
* 1 mV grid: both ends and three halvings, five trials against seven. Where the amplifier does not
* read 0 at the low end and 1 at the high end, that state is searched as the first one is.
set worst = 0
* The first trial runs to 10 ns, 5.6 ns after SAE at tt, and the rest stop 1.5 ns after SAE.
set stop = 10n
set span = 0.064
set narrowok = 0
set centre = 0
foreach state 0 1
  let latch = $state * $level
  set latch = "$&latch"
  alter vlatch dc = $latch
  set checked = 0
  set narrow = $narrowok
  set searching = 1
  while $searching = 1
    if $narrow = 1
      let bound = $centre - 0.004
      set low = "$&bound"
      let bound = $centre + 0.004
      set high = "$&bound"
      set trials = 5
    else
      let bound = -$span
      set low = "$&bound"
      set high = $span
      set trials = 10
      if $span lt 0.128
        set trials = 9
      end
    end
    set lowopen = 1
    set highopen = 1
    set missed = 0
    set trial = 0
    while $trial lt $trials
      * side 0 bisects, side 1 tries the low end and side 2 the high end
      set run = 1
      set side = 0
      if $narrow = 1
        if $trial lt 2
          let next = $trial + 1
          set side = "$&next"
        end
      else
        let next = $trials - 2
        if $trial = $&next
          set side = 1
          set run = $lowopen
        end
        let next = $trials - 1
        if $trial = $&next
          set side = 2
          set run = $highopen
        end
      end
      if $side = 0
        let split = ($low + $high) / 2
      end
      if $side = 1
        let split = $low
      end
      if $side = 2
        let split = $high
      end
      set split = "$&split"
      let blstep = $level - 0.5 * (abs($split) - $split)
      let blbstep = $level - 0.5 * (abs($split) + $split)
      alter @vcell_bl[pulse] = [ $level $&blstep 1n 0.1n 0.1n 1 2 ]
      alter @vcell_blb[pulse] = [ $level $&blbstep 1n 0.1n 0.1n 1 2 ]

      if $run = 1
        tran 50p $stop
        let last = length(time) - 1
        let tend = time[last]
        if tend lt 0.99 * $stop
          echo "Error: the transient stopped at $&tend s, split $split V"
          quit
        end
        let decision = v(xsense.xb0.out)[last] - v(xsense.xb0.outn)[last]
        if v(xsense.xb0.out)[last] + v(xsense.xb0.outn)[last] gt 1.5 * $level
          echo "Error: the amplifier has not fired by the end of the run, split $split V"
          quit
        end
        if $checked = 0
          let early = mean(time lt 0.5n) * length(time)
          let latchstart = v(xsense.xb0.ql)[early]
          if abs(latchstart - $latch) gt 0.3 * $level
            echo "Error: the output latch did not take state $state"
            quit
          end
          let saetime = vecmin(time + (v(xsense.sae) lt $level / 2)) + 1.5e-9
          set stop = "$&saetime"
          set checked = 1
        end
        echo "trial $trial split $split decision $&decision"
        if $side = 0
          if decision gt 0
            set high = "$split"
            set highopen = 0
          else
            set low = "$split"
            set lowopen = 0
          end
        end
        if $side = 1
          if decision gt 0
            if $narrow = 1
              echo "latch $state reads 1 at $split V, searched again over a wider bracket"
              set missed = 1
            else
              if $span lt 0.128
                echo "latch $state reads 1 at $split V, searched again over the whole bracket"
                set missed = 1
                set span = 0.128
              else
                echo "Error: the amplifier reads 1 at a split of $split V, outside the search"
                quit
              end
            end
          end
        end
        if $side = 2
          if decision lt 0
            if $narrow = 1
              echo "latch $state reads 0 at $split V, searched again over a wider bracket"
              set missed = 1
            else
              if $span lt 0.128
                echo "latch $state reads 0 at $split V, searched again over the whole bracket"
                set missed = 1
                set span = 0.128
              else
                echo "Error: the amplifier reads 0 at a split of $split V, outside the search"
                quit
              end
            end
          end
        end
        destroy
      end
      if $missed = 1
        set trial = $trials
      else
        let next = $trial + 1
        set trial = "$&next"
      end
    end
    if $missed = 1
      set narrow = 0
    else
      set searching = 0
    end
  end

  * positive when the amplifier favours a read of 1
  let offset = -500 * ($low + $high)
  echo "latch $state offset $&offset mV"
  if abs(offset) gt abs($worst)
    set worst = "$&offset"
  end
  set centre = "$low"
  set narrowok = 1
end

let offset_mv = $worst
print offset_mv
quit
.endc
.end
