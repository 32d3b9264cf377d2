# 16 by 16 tiling of gundar_bitcell, after layout/gundar_bitcell.tcl
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gundar_array.tcl
#
# Odd rows are flipped about the bitline edge and odd columns about the VSS edge, so neighbours
# share the bitline contacts, the VSS contacts and taps, and the VDDA row lines. Row 0 and
# column 0 sit at the origin, next to the column periphery and the row decoder.

set rows 16
set columns 16

if {[info exists ::env(GUNDAR_LAYOUT_DIR)]} { set out $::env(GUNDAR_LAYOUT_DIR) } else { set out build/layout }
set pitch [open $out/gundar_bitcell.pitch]
lassign [gets $pitch] width height bl_x cl_x wwl_y rwl_y
close $pitch

proc um {v} { return [format %.3fum $v] }
proc lambda {v} { return [expr {round($v * 100)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc port_on {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

path search [concat $out [path search]]
load gundar_bitcell
cellname rename (UNNAMED) gundar_array
load gundar_array -force

# cells
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set flip_row [expr {$r % 2}]
        set flip_column [expr {$c % 2}]
        set x [expr {$flip_column ? ($c + 1) * $width : $c * $width}]
        set y [expr {$flip_row ? ($r + 1) * $height : $r * $height}]
        set orient [lindex {0 h v 180} [expr {$flip_row * 2 + $flip_column}]]
        box values 0 0 0 0
        getcell gundar_bitcell $orient child 0 0 parent [lambda $x] [lambda $y]
        identify xcell_${r}_${c}
    }
}

# VDDA row lines meet on a strap left of column 0
set strap_left -0.7
set strap_right -0.38
rect metal1 $strap_left -0.13 $strap_right [expr {$rows * $height + 0.13}]
for {set r 0} {$r <= $rows} {incr r 2} {
    set y [expr {$r * $height}]
    rect metal2 $strap_left [expr {$y - 0.13}] 0 [expr {$y + 0.13}]
    rect via1 [expr {$strap_left + 0.03}] [expr {$y - 0.13}] [expr {$strap_right - 0.03}] [expr {$y + 0.13}]
}

# ports at the periphery edges, in the schematic's order
for {set c 0} {$c < $columns} {incr c} {
    set left [expr {$c * $width}]
    set right [expr {($c + 1) * $width}]
    if {$c % 2} {
        set bl [expr {$right - $bl_x}]; set blb [expr {$left + $bl_x}]
    } else {
        set bl [expr {$left + $bl_x}]; set blb [expr {$right - $bl_x}]
    }
    port_on BL$c metal1 [expr {$bl - 0.1}] 0.2 [expr {$bl + 0.1}] 0.4
    port_on BLB$c metal1 [expr {$blb - 0.1}] 0.2 [expr {$blb + 0.1}] 0.4
}
for {set c 0} {$c < $columns} {incr c} {
    set left [expr {$c * $width}]
    set right [expr {($c + 1) * $width}]
    if {$c % 2} {
        set cl [expr {$right - $cl_x}]; set cr [expr {$left + $cl_x}]
    } else {
        set cl [expr {$left + $cl_x}]; set cr [expr {$right - $cl_x}]
    }
    port_on CL$c metal1 [expr {$cl - 0.05}] 0.2 [expr {$cl + 0.05}] 0.4
    port_on CR$c metal1 [expr {$cr - 0.05}] 0.2 [expr {$cr + 0.05}] 0.4
}
for {set r 0} {$r < $rows} {incr r} {
    set base [expr {($r % 2) ? ($r + 1) * $height : $r * $height}]
    set sign [expr {($r % 2) ? -1 : 1}]
    set rwl [expr {$base + $sign * $rwl_y}]
    set wwl [expr {$base + $sign * $wwl_y}]
    port_on RWL$r metal2 0.2 [expr {$rwl - 0.05}] 0.4 [expr {$rwl + 0.05}]
    port_on WWL$r metal2 0.2 [expr {$wwl - 0.05}] 0.4 [expr {$wwl + 0.05}]
}
port_on VDDA metal1 $strap_left 0.5 $strap_right 0.7
port_on VSS metal1 -0.1 0.5 0.1 0.7

puts [format "gundar_array: %.2f by %.2f um" [expr {$columns * $width}] [expr {$rows * $height}]]

select top cell
drc catchup
drc check
set errors [drc list count total]
puts "gundar_array DRC: $errors"
if {$errors > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 3]" } }
cd $out
save gundar_array
gds write gundar_array
quit -noprompt
