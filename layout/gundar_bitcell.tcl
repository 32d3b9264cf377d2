# PNN-10T bitcell, drawn from its device sizes
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gundar_bitcell.tcl
#
# Each half is one vertical NMOS strip (VSS, PD, NL, SW, Q, PG2, NL, PG1, BL from the bottom)
# beside a pull-up in the shared n-well. The devices are mirrored about the vertical axis. Only
# the cross-couple is not: Q reaches the right gate on local interconnect and QB reaches the
# left gate on metal 1. VSS sits on the bottom edge and the bitline contacts on the top edge, so
# mirrored rows share both. Columns: VSS, CL, BL on metal 1 at the left, BLB, CR, VSS at the
# right. Rows: VDDA (bottom edge), VSS, WWL and RWL on metal 2.

# device sizes, um (cells/gundar_bitcell.spice)
set pu_w  0.42
set pu_l  0.35
set sw_w  0.64
set pd_w  2.0
set pg1_w 0.84
set pg2_w 0.64
set n_l   0.15

if {[info exists ::env(GUNDAR_LAYOUT_DIR)]} { set out $::env(GUNDAR_LAYOUT_DIR) } else { set out build/layout }
file mkdir $out
if {$sw_w != $pg2_w} { error "the strip layout needs SW and PG2 of one width" }
if {$pg1_w < $sw_w || $pd_w < $pg1_w} { error "the strip widens downwards: PD >= PG1 >= SW" }

# rules used, um
set cut 0.17       ;# licon and mcon
set cut_gate 0.055 ;# licon to gate
set sd_ext 0.25    ;# diffusion beyond a gate
set poly_diff 0.075
set poly_space 0.21
set pad_over 0.06  ;# poly contact pad beyond a 0.15 um line
set li_space 0.17

proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# a shape and its mirror about the vertical axis
proc pair {layer x1 y1 x2 y2} {
    global axis
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2*$axis - $x2}] $y1 [expr {2*$axis - $x1}] $y2
}
proc label_on {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

cellname rename (UNNAMED) gundar_bitcell

# heights of the strip
set h_cut [expr {$cut / 2}]
set pd_bot [expr {$h_cut + $cut_gate}]
set pd_top [expr {$pd_bot + $n_l}]
set nl1_bot [expr {$pd_top + $cut_gate}]
set nl1_top [expr {$nl1_bot + $cut}]
set wide_top [expr {max($pd_top + $sd_ext, $nl1_top + 0.06)}]
set sw_bot [expr {max($nl1_top + $cut_gate, $wide_top + $poly_diff)}]
set sw_top [expr {$sw_bot + $n_l}]
set q_bot [expr {$sw_top + $cut_gate}]
set q_top [expr {$q_bot + $cut}]
# the cross-couple contacts sit above the pull-up gates
set pu_drain_bot [expr {$pd_bot + $pu_l + $cut_gate}]
set xc_bot [expr {$h_cut + $li_space + $cut + $li_space}]
set xc_top [expr {$xc_bot + $cut}]
set pg2_bot [expr {max($q_top + $cut_gate, $xc_top + 0.05 + $poly_space + $pad_over)}]
set pg2_top [expr {$pg2_bot + $n_l}]
set nl2_bot [expr {$pg2_top + $cut_gate}]
set nl2_top [expr {$nl2_bot + $cut}]
set pg1_diff_bot [expr {$pg2_top + $poly_diff}]
set pg1_bot [expr {max($nl2_top + $cut_gate, $pg1_diff_bot + $sd_ext, $pg2_top + $poly_space + 2*$pad_over)}]
set pg1_top [expr {$pg1_bot + $n_l}]
set wwl_mid [expr {($pg2_bot + $pg2_top) / 2}]
set rwl_mid [expr {($pg1_bot + $pg1_top) / 2}]
set height [expr {max($pg1_top + $cut_gate + $h_cut, $rwl_mid + $n_l/2 + $pad_over + $poly_space/2)}]

# widths: left strip, n-well, pull-up, axis
set strip_left 0.7
set strip_right [expr {$strip_left + $pd_w}]
set narrow_left [expr {$strip_right - $sw_w}]
set pg1_left [expr {$strip_right - $pg1_w}]
set pu_left [expr {$strip_right + 0.34 + 0.18}]
set pu_right [expr {$pu_left + $pu_w}]
set xc_left [expr {$pu_right + 0.235}]
set xc_pad_right [expr {$xc_left + $cut + 0.08}]
set axis [expr {$xc_pad_right + $poly_space / 2}]
set width [expr {2 * $axis}]
set top $height

# strip diffusion, the bitline contact shared with the mirrored row above
pair ndiff $strip_left -0.145 $strip_right $wide_top
pair ndiff $narrow_left $nl1_bot $strip_right [expr {$top + 0.145}]
pair ndiff $pg1_left $pg1_diff_bot $strip_right [expr {$top + 0.145}]

# strip contacts
for {set x [expr {$strip_left + 0.1}]} {$x + $cut <= $strip_right - 0.06} {set x [expr {$x + 0.5}]} {
    pair ndiffc $x -$h_cut [expr {$x + $cut}] $h_cut
    set vss_li_right [expr {$x + $cut + 0.08}]
}
set strap_left [expr {$narrow_left - 0.37}]
set strap_right [expr {$strap_left + $cut}]
pair ndiffc $strap_left $nl1_bot $strap_right $nl1_top
set nl2_left [expr {$narrow_left + 0.06}]
pair ndiffc $nl2_left $nl2_bot [expr {$nl2_left + $cut}] $nl2_top
set q_left [expr {$strip_right - 0.06 - $cut}]
pair ndiffc $q_left $q_bot [expr {$q_left + $cut}] $q_top
set bl_left [expr {$strip_right - $pg1_w / 2 - $h_cut}]
pair ndiffc $bl_left [expr {$top - $h_cut}] [expr {$bl_left + $cut}] [expr {$top + $h_cut}]

# substrate tap on the corner, shared by four cells
rect psubdiff -0.215 -$h_cut 0.215 $h_cut
rect psubdiffcont -$h_cut -$h_cut $h_cut $h_cut
rect psubdiff [expr {$width - 0.215}] -$h_cut [expr {$width + 0.215}] $h_cut
rect psubdiffcont [expr {$width - $h_cut}] -$h_cut [expr {$width + $h_cut}] $h_cut

# pull-up and n-well, the tap on the axis beside the VDDA contacts
pair pdiff $pu_left -0.145 $pu_right [expr {$pu_drain_bot + $cut + 0.06}]
set pu_cut_left [expr {$pu_left + ($pu_w - $cut) / 2}]
set pu_cut_right [expr {$pu_cut_left + $cut}]
pair pdiffc $pu_cut_left -$h_cut $pu_cut_right $h_cut
pair pdiffc $pu_cut_left $pu_drain_bot $pu_cut_right [expr {$pu_drain_bot + $cut}]
rect nwell [expr {$pu_left - 0.18}] -0.325 [expr {$width - $pu_left + 0.18}] $top
rect nsubdiff [expr {$axis - 0.215}] -$h_cut [expr {$axis + 0.215}] $h_cut
rect nsubdiffcont [expr {$axis - $h_cut}] -$h_cut [expr {$axis + $h_cut}] $h_cut

# inverter gates: PD in the strip, PU in the well, the cross-couple contact past the pull-up
set well_left [expr {$pu_left - 0.18}]
pair poly [expr {$strip_left - 0.13}] $pd_bot $well_left $pd_top
pair poly $well_left $pd_bot [expr {$xc_pad_right}] [expr {$pd_bot + $pu_l}]
pair poly [expr {$xc_left - 0.08}] $pd_bot $xc_pad_right [expr {$xc_bot + $cut + 0.05}]
pair polycont $xc_left $xc_bot [expr {$xc_left + $cut}] $xc_top
pair locali [expr {$xc_left - 0.08}] $xc_bot $xc_pad_right $xc_top

# column switch gate, its contact outside the strip
set cl_left [expr {$strip_left - 0.36}]
set sw_mid [expr {($sw_bot + $sw_top) / 2}]
pair poly [expr {$cl_left - 0.08}] $sw_bot [expr {$strip_right + 0.13}] $sw_top
pair poly [expr {$cl_left - 0.08}] [expr {$sw_mid - $h_cut - 0.05}] [expr {$cl_left + $cut + 0.08}] [expr {$sw_mid + $h_cut + 0.05}]
pair polycont $cl_left [expr {$sw_mid - $h_cut}] [expr {$cl_left + $cut}] [expr {$sw_mid + $h_cut}]
pair locali [expr {$cl_left - 0.08}] [expr {$sw_mid - $h_cut}] [expr {$cl_left + $cut + 0.08}] [expr {$sw_mid + $h_cut}]
pair viali $cl_left [expr {$sw_mid - $h_cut}] [expr {$cl_left + $cut}] [expr {$sw_mid + $h_cut}]

# wordline gates run across the cell, contacts on the axis
rect poly [expr {$narrow_left - 0.13}] $pg2_bot [expr {$width - $narrow_left + 0.13}] $pg2_top
rect poly [expr {$pg1_left - 0.13}] $pg1_bot [expr {$width - $pg1_left + 0.13}] $pg1_top
foreach mid [list $wwl_mid $rwl_mid] {
    rect poly [expr {$axis - $h_cut - 0.08}] [expr {$mid - $h_cut - 0.05}] [expr {$axis + $h_cut + 0.08}] [expr {$mid + $h_cut + 0.05}]
    rect polycont [expr {$axis - $h_cut}] [expr {$mid - $h_cut}] [expr {$axis + $h_cut}] [expr {$mid + $h_cut}]
    rect locali [expr {$axis - $h_cut - 0.08}] [expr {$mid - $h_cut}] [expr {$axis + $h_cut + 0.08}] [expr {$mid + $h_cut}]
    rect viali [expr {$axis - $h_cut}] [expr {$mid - $h_cut}] [expr {$axis + $h_cut}] [expr {$mid + $h_cut}]
    rect metal1 [expr {$axis - 0.16}] [expr {$mid - 0.13}] [expr {$axis + 0.16}] [expr {$mid + 0.13}]
    rect via1 [expr {$axis - 0.13}] [expr {$mid - 0.13}] [expr {$axis + 0.13}] [expr {$mid + 0.13}]
}

# local interconnect: VSS, the NL strap, Q and QB, bitline pads
pair locali -0.165 -$h_cut $vss_li_right $h_cut
pair locali $strap_left [expr {$nl1_bot - 0.08}] $strap_right $nl2_top
pair locali $strap_left $nl2_bot [expr {$nl2_left + $cut + 0.08}] $nl2_top
pair locali [expr {$q_left - 0.08}] $q_bot $pu_cut_right $q_top
pair locali [expr {$bl_left - 0.08}] [expr {$top - $h_cut}] [expr {$bl_left + $cut + 0.08}] [expr {$top + $h_cut}]
rect locali [expr {$pu_cut_left - 0.08}] -$h_cut [expr {$width - $pu_cut_left + 0.08}] $h_cut

# cross-couple: Q down the left, under the left contact, up to the right gate
set band_bot [expr {$h_cut + $li_space}]
rect locali $pu_cut_left $band_bot $pu_cut_right $q_top
rect locali $pu_cut_left $band_bot [expr {$width - $xc_left + 0.08}] [expr {$band_bot + $cut}]
rect locali [expr {$width - $xc_pad_right}] $band_bot [expr {$width - $xc_left + 0.08}] $xc_top
rect locali [expr {$width - $pu_cut_right}] [expr {$pu_drain_bot - 0.08}] [expr {$width - $pu_cut_left}] $q_top

# cross-couple: QB over metal 1 from the right drain to the left gate
rect viali $xc_left $xc_bot [expr {$xc_left + $cut}] $xc_top
rect viali [expr {$width - $pu_cut_right}] $pu_drain_bot [expr {$width - $pu_cut_left}] [expr {$pu_drain_bot + $cut}]
rect metal1 [expr {$xc_left - 0.06}] [expr {$pu_drain_bot - 0.03}] [expr {$width - $pu_cut_left + 0.06}] [expr {$xc_top + 0.03}]

# column lines on metal 1
set bl_mid [expr {$bl_left + $h_cut}]
pair viali $bl_left [expr {$top - $h_cut}] [expr {$bl_left + $cut}] [expr {$top + $h_cut}]
pair metal1 [expr {$bl_mid - 0.115}] 0 [expr {$bl_mid + 0.115}] [expr {$top + $h_cut + 0.06}]
pair metal1 [expr {$cl_left - 0.03}] 0 [expr {$cl_left + $cut + 0.03}] $top
pair viali -$h_cut -$h_cut $h_cut $h_cut
pair metal1 -0.16 [expr {-$h_cut - 0.06}] 0.16 $top

# row lines on metal 2: VDDA on the bottom edge, VSS, WWL, RWL
set vss_mid [expr {($band_bot + $cut + $pg2_bot) / 2 - 0.1}]
rect viali [expr {$axis - $h_cut}] -$h_cut [expr {$axis + $h_cut}] $h_cut
rect metal1 [expr {$axis - 0.16}] -0.13 [expr {$axis + 0.16}] 0.13
rect via1 [expr {$axis - 0.13}] -0.13 [expr {$axis + 0.13}] 0.13
rect metal2 [expr {$axis - 0.16}] -0.13 [expr {$axis + 0.16}] 0.13
rect metal2 0 -0.07 $width 0.07
pair via1 -0.13 [expr {$vss_mid - 0.13}] 0.13 [expr {$vss_mid + 0.13}]
pair metal2 -0.16 [expr {$vss_mid - 0.13}] 0.16 [expr {$vss_mid + 0.13}]
rect metal2 0 [expr {$vss_mid - 0.07}] $width [expr {$vss_mid + 0.07}]

# Wordlines run minimum width, each on the lower edge of its pad, because the read wordlines of
# mirrored rows face each other across the top edge and their coupling loads the driver.
foreach mid [list $wwl_mid $rwl_mid] {
    rect metal2 [expr {$axis - 0.16}] [expr {$mid - 0.13}] [expr {$axis + 0.16}] [expr {$mid + 0.13}]
    rect metal2 0 [expr {$mid - 0.13}] $width [expr {$mid + 0.01}]
}

# ports, in the schematic's order
label_on BL metal1 [expr {$bl_mid - 0.1}] 1.0 [expr {$bl_mid + 0.1}] 1.2
label_on BLB metal1 [expr {$width - $bl_mid - 0.1}] 1.0 [expr {$width - $bl_mid + 0.1}] 1.2
label_on RWL metal2 [expr {$axis - 0.1}] [expr {$rwl_mid - 0.1}] [expr {$axis + 0.1}] [expr {$rwl_mid + 0.1}]
label_on WWL metal2 [expr {$axis - 0.1}] [expr {$wwl_mid - 0.1}] [expr {$axis + 0.1}] [expr {$wwl_mid + 0.1}]
label_on CL metal1 $cl_left 1.0 [expr {$cl_left + $cut}] 1.2
label_on CR metal1 [expr {$width - $cl_left - $cut}] 1.0 [expr {$width - $cl_left}] 1.2
label_on VDDA metal2 [expr {$axis - 0.1}] -0.1 [expr {$axis + 0.1}] 0.1
label_on VSS metal2 [expr {$axis - 0.1}] [expr {$vss_mid - 0.1}] [expr {$axis + 0.1}] [expr {$vss_mid + 0.1}]

# pitch and line positions, read back by the array script
set pitch [open $out/gundar_bitcell.pitch w]
puts $pitch [format "%.3f %.3f %.3f %.3f %.3f %.3f" $width $height $bl_mid [expr {$cl_left + $h_cut}] $wwl_mid $rwl_mid]
close $pitch
puts [format "gundar_bitcell: %.3f by %.3f um" $width $height]

select top cell
drc catchup
drc check
set errors [drc list count total]
puts "gundar_bitcell DRC: $errors"
if {$errors > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 3]" } }
cd $out
save gundar_bitcell
gds write gundar_bitcell
quit -noprompt
