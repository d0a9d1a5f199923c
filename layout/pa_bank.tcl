# C1 bank: a 6 by 6 array of equal tiles, the 4 by 4 core common-centroid and a ring of dummy
# MIMs; each unit tile holds its MIM, switch and bias resistor over horizontal lines for the bits,
# VD and VSS, which meet their vertical spines at the left; top plates join on metal 5 (DRAIN)
source [file join [file dirname [info script]] draw.tcl]

# sizes
set schematic spice/pa_bank.spice
set unit_cap [spice_values $schematic {^xc1 TOP }]
set fixed_cap [spice_values $schematic {^xc1 DRAIN }]
set switch [spice_values $schematic {^xm1 BOTTOM }]
set bias [spice_values $schematic {^xr1 BOTTOM }]
set cap_w [dict get $unit_cap w]
set cap_l [dict get $unit_cap l]
set fixed_w [dict get $fixed_cap w]
set fixed_l [dict get $fixed_cap l]
set sw_l [dict get $switch l]
set sw_nf [dict get $switch nf]
set sw_w [expr {[dict get $switch w] / double($sw_nf)}]
set res_l [dict get $bias l]
for {set bit 0} {$bit < 4} {incr bit} {
    set units($bit) [spice_count $schematic "^xu\\d+ DRAIN B$bit "]
}

# core of the array, row by row from the bottom; d is the inner dummy
set core {
    {2 3 3 2}
    {3 1 d 3}
    {3 0 1 3}
    {2 3 3 2}
}
foreach row $core {
    foreach place $row {
        if {$place ne "d"} {incr placed($place)}
    }
}
for {set bit 0} {$bit < 4} {incr bit} {
    if {$placed($bit) != $units($bit)} {
        error "the core places $placed($bit) units of bit $bit, the schematic has $units($bit)"
    }
}

# tile, origin at its lower left
set tile_w 19.5
set tile_h 26.5
set line_y {B0 0.4 B1 1.4 B2 2.4 B3 3.4 VD 4.4}
set line_h 0.6
set vss_y1 5.4
set vss_y2 8.9
set sw_reach [expr {$sw_w / 2.0 + 0.25}]
set sw_x 5.0
set sw_y [expr {$vss_y2 + $sw_reach}]
set sw_pitch [finger_pitch $sw_l]
set sw_half [expr {$sw_nf * $sw_pitch / 2.0}]
set res_x [expr {$sw_x + 8.0}]
set res_y [expr {$sw_y - 0.5}]
set cap_x 5.0
set cap_y 21.5
set rows 6
set columns 6

# generator geometry: MIM plate and its bottom-plate metal 4 strip, resistor contacts
set capm_x1 [expr {-$cap_w / 2 - 0.73}]
set capm_x2 [expr {$cap_w / 2 - 0.73}]
set strip_x1 [expr {$cap_w / 2 + 0.43}]
set drop_x1 [expr {$cap_x + $capm_x2 + 0.3}]
set drop_x2 [expr {$cap_x + $strip_x1 - 0.15}]
# each bend of the generator's snake extracts 0.332 um short
set legs 10
set leg [expr {($res_l + ($legs - 1) * 0.332) / $legs}]

cellname create pa_bank
load pa_bank
set unit_mim [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
set fixed_mim [device sky130_fd_pr__cap_mim_m3_1 w $fixed_w l $fixed_l]
set sw_cell [device sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf $sw_nf guard 1 full_metal 1 viagr 100]
set res_cell [device sky130_fd_pr__res_high_po_0p35 l $leg nx $legs snake 1 guard 1 full_metal 1 viagt 100]

# metal 4 tab left of a MIM's top plate, with the via to metal 5 off the plate contact,
# which takes no via on top
proc top_tab {capm_x1 y} {
    rect metal4 [expr {$capm_x1 - 1.6}] [expr {$y - 1.2}] [expr {$capm_x1 + 0.3}] [expr {$y + 1.2}]
    rect via4 [expr {$capm_x1 - 1.6}] [expr {$y - 1.0}] [expr {$capm_x1 - 0.35}] [expr {$y + 1.0}]
    rect metal5 [expr {$capm_x1 - 1.8}] [expr {$y - 1.2}] [expr {$capm_x1 - 0.15}] [expr {$y + 1.2}]
}

# one unit's switch, resistor and local wiring in the tile at x0, y0
proc unit {n x0 y0 bit} {
    global sw_cell res_cell sw_x sw_y sw_w sw_nf sw_pitch sw_half sw_reach res_x res_y line_y line_h
    global drop_x1 drop_x2 vss_y2
    set xs [expr {$x0 + $sw_x}]
    set ys [expr {$y0 + $sw_y}]
    set xr [expr {$x0 + $res_x}]
    set yr [expr {$y0 + $res_y}]
    place $sw_cell xm$n $xs $ys
    place $res_cell xr$n $xr $yr 180

    # drains up to the bottom-plate node, sources down to VSS
    strips $xs $ys $sw_nf $sw_w $sw_pitch $sw_reach 1 -1
    guard_tie $xs $ys $sw_nf $sw_w $sw_pitch -1
    set node_y1 [expr {$ys + $sw_reach}]
    rect metal2 [expr {$xs - $sw_half + $sw_pitch - 0.15}] $node_y1 [expr {$xr - 3.4}] [expr {$node_y1 + 1.5}]
    rect metal2 [expr {$x0 + $drop_x1}] $node_y1 [expr {$x0 + $drop_x2}] [expr {$node_y1 + 3.0}]

    # resistor ends: one to the node, the other round the guard ring to VD
    set end_y1 [expr {$yr + 2.84}]
    set end_y2 [expr {$yr + 5.0}]
    rect metal1 [expr {$xr - 3.97}] [expr {$end_y1 - 0.06}] [expr {$xr - 3.5}] [expr {$end_y2 + 0.06}]
    rect mcon [expr {$xr - 3.91}] $end_y1 [expr {$xr - 3.56}] $end_y2
    rect via1 [expr {$xr - 3.865}] [expr {$node_y1 + 0.1}] [expr {$xr - 3.605}] [expr {$node_y1 + 1.4}]
    rect metal1 [expr {$xr + 3.5}] [expr {$end_y1 - 0.06}] [expr {$xr + 3.97}] [expr {$end_y2 + 0.06}]
    rect mcon [expr {$xr + 3.56}] $end_y1 [expr {$xr + 3.91}] $end_y2
    rect metal1 [expr {$xr + 3.56}] [expr {$end_y2 - 1.0}] [expr {$xr + 5.5}] [expr {$end_y2 - 0.4}]
    set vd_y [expr {$y0 + [dict get $line_y VD]}]
    rect metal1 [expr {$xr + 5.0}] $vd_y [expr {$xr + 5.5}] [expr {$end_y2 - 0.4}]
    stack [expr {$xr + 5.0}] $vd_y [expr {$xr + 5.5}] [expr {$vd_y + $line_h}] 1 2 0.1

    # resistor guard ring to VSS
    rect metal1 [expr {$xr - 3.0}] [expr {$yr - 5.75}] [expr {$xr + 3.0}] [expr {$yr - 5.35}]
    rect via1 [expr {$xr - 3.0}] [expr {$yr - 5.7}] [expr {$xr + 3.0}] [expr {$yr - 5.4}]

    # gate bars, strap down to the bit line
    set pad [expr {$sw_w / 2.0 + 0.16}]
    set strap_x1 [expr {$xs - $sw_half - 2.0}]
    set bar_x2 [expr {$xs + $sw_half - $sw_pitch / 2 + 0.145}]
    bar $strap_x1 $bar_x2 $ys $pad 1.0 1
    bar $strap_x1 $bar_x2 $ys $pad 1.0 -1
    set bit_y [expr {$y0 + [dict get $line_y B$bit]}]
    rect metal1 $strap_x1 $bit_y [expr {$strap_x1 + 0.8}] [expr {$ys + $pad + 1.0}]
    stack $strap_x1 $bit_y [expr {$strap_x1 + 0.8}] [expr {$bit_y + $line_h}] 1 2 0.1
}

# tiles
set count 0
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $tile_h}]
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $tile_w}]
        set kind d
        if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $columns - 1} {
            set kind [lindex $core [expr {$r - 1}] [expr {$c - 1}]]
        }
        place $unit_mim xc$r$c [expr {$x0 + $cap_x}] [expr {$y0 + $cap_y}]
        set drop_y2 [expr {$y0 + $cap_y + 1.0}]
        rect via2 [expr {$x0 + $drop_x1}] [expr {$drop_y2 - 2.0}] [expr {$x0 + $drop_x2}] [expr {$drop_y2 - 0.2}]
        if {$kind eq "d"} {
            # dummy: plates shorted together and to VSS
            rect metal4 [expr {$x0 + $cap_x + $capm_x2 - 0.4}] [expr {$y0 + $cap_y - $cap_l / 2 + 0.8}] \
                [expr {$x0 + $cap_x + $strip_x1 + 0.1}] [expr {$y0 + $cap_y + $cap_l / 2 - 0.8}]
            rect metal2 [expr {$x0 + $drop_x1}] [expr {$y0 + $vss_y2 - 0.5}] [expr {$x0 + $drop_x2}] $drop_y2
        } else {
            rect metal2 [expr {$x0 + $drop_x1}] [expr {$y0 + $sw_y + $sw_reach}] [expr {$x0 + $drop_x2}] $drop_y2
            top_tab [expr {$x0 + $cap_x + $capm_x1}] [expr {$y0 + $cap_y}]
            unit [incr count] $x0 $y0 $kind
        }
    }
}

# fixed part of C1, right of the array, bottom plate to the first row's VSS line
set fixed_x [expr {$columns * $tile_w + $fixed_w / 2 + 2.5}]
set fixed_y [expr {max($cap_y, $vss_y2 + $fixed_l / 2 + 1.5)}]
place $fixed_mim xc1 $fixed_x $fixed_y
set fixed_drop_x1 [expr {$fixed_x + $fixed_w / 2 - 0.43}]
set fixed_drop_x2 [expr {$fixed_x + $fixed_w / 2 + 0.28}]
rect via2 $fixed_drop_x1 [expr {$fixed_y - 1.0}] $fixed_drop_x2 [expr {$fixed_y + 1.0}]
rect metal2 $fixed_drop_x1 [expr {$vss_y2 - 0.5}] $fixed_drop_x2 [expr {$fixed_y + 1.2}]
# its tab sits on the first row's metal 5 band, which must cross the plate
if {abs($cap_y - $fixed_y) > $fixed_l / 2 - 1.5} {
    error "the fixed C1 plate does not reach the first row's top-plate band"
}
top_tab [expr {$fixed_x - $fixed_w / 2 - 0.73}] $cap_y
set right [expr {$fixed_drop_x2 + 0.5}]

# lines across each row of tiles, and their spines left of the array
set nets {B0 B1 B2 B3 VD VSS}
set spine_w 1.0
set left [expr {-2.0 - [llength $nets] * 1.5}]
for {set r 0} {$r < $rows} {incr r} {
    set y0 [expr {$r * $tile_h}]
    foreach net $nets k {0 1 2 3 4 5} {
        set x2 [expr {$r == 0 && $net eq "VSS" ? $right : $columns * $tile_w}]
        if {$net eq "VSS"} {
            set y1 [expr {$y0 + $vss_y1}]
            set y2 [expr {$y0 + $vss_y2}]
        } else {
            set y1 [expr {$y0 + [dict get $line_y $net]}]
            set y2 [expr {$y1 + $line_h}]
        }
        rect metal2 $left $y1 $x2 $y2
        set spine_x1 [expr {-2.0 - ($k + 1) * 1.5}]
        stack $spine_x1 $y1 [expr {$spine_x1 + $spine_w}] $y2 2 3 0.1
    }
}
set top_line [expr {($rows - 1) * $tile_h + $vss_y2}]
foreach net $nets k {0 1 2 3 4 5} {
    set spine_x1 [expr {-2.0 - ($k + 1) * 1.5}]
    rect metal3 $spine_x1 0 [expr {$spine_x1 + $spine_w}] $top_line
}

# top plates: a metal 5 band along each row's tabs, joined at the left; no plane over the array,
# which would add its capacitance to the fixed part of C1
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $tile_h + $cap_y}]
    rect metal5 -1.8 [expr {$y - 1.2}] [expr {$r == 0 ? $right : $columns * $tile_w}] [expr {$y + 1.2}]
}
rect metal5 -1.8 [expr {$cap_y - 1.2}] 0.2 [expr {($rows - 1) * $tile_h + $cap_y + 1.2}]

# ports; VDD feeds nothing in this block
set middle [expr {$rows * $tile_h / 2}]
label_port DRAIN metal5 -1.8 [expr {$middle - 1}] 0.2 [expr {$middle + 1}] 1
foreach net {B0 B1 B2 B3 VD} k {0 1 2 3 4} index {2 3 4 5 6} {
    set spine_x1 [expr {-2.0 - ($k + 1) * 1.5}]
    label_port $net metal3 $spine_x1 [expr {$top_line - 1}] [expr {$spine_x1 + $spine_w}] $top_line $index
}
rect metal3 [expr {$left - 3.0}] [expr {$top_line - 1}] [expr {$left - 2.0}] $top_line
label_port VDD metal3 [expr {$left - 3.0}] [expr {$top_line - 1}] [expr {$left - 2.0}] $top_line 7
set spine_x1 [expr {-2.0 - 6 * 1.5}]
label_port VSS metal3 $spine_x1 [expr {$top_line - 1}] [expr {$spine_x1 + $spine_w}] $top_line 8

finish pa_bank
write_extracted pa_bank {} "layout/pa_bank.tcl"
quit -noprompt
