# class-E switch: two rows of interdigitated nfet_01v8 fingers, drain bus between the rows,
# source buses outside, gate bars joined at the left edge, where pa_drv_out is placed
source [file join [file dirname [info script]] draw.tcl]

# sizes
set schematic spice/pa_sw.spice
set fingers [dict get [spice_values $schematic {^\.param }] fingers]
set finger_w [dict get [spice_values $schematic {^\.param }] finger_w]
set l [dict get [spice_values $schematic {^xm1 }] l]
set rows [spice_count $schematic {^xm\d+ }]
set per_row [expr {$fingers / $rows}]
set pitch [finger_pitch $l]
set half [expr {$per_row * $pitch / 2.0}]

# wiring
set strip 0.30
set via_strip 0.26
set reach [expr {$finger_w / 2.0 + 0.25}]
set drain_bus 8.0
set source_bus 6.0
set bar 2.0
set gate_strap 2.0
set tie 3.0

# rows
cellname create pa_sw
load pa_sw
set finger [device sky130_fd_pr__nfet_01v8 w $finger_w l $l nf $per_row guard 1 full_metal 1 viagr 100]
set row_y [list 0 [expr {2 * $reach + $drain_bus}]]
foreach y $row_y n {1 2} {
    place $finger xm$n 0 $y
}
set bottom_y [lindex $row_y 0]
set top_y [lindex $row_y 1]

# finger strips: drains on odd strips, sources on even strips and both ends
# the bottom row sends its drains up and the top row down, to the shared drain bus
# each strip ends 0.3 um short of the other net's bus, the spacing of a wide metal 2
foreach y $row_y up {1 -1} {
    strips 0 $y $per_row $finger_w $pitch $reach $up [expr {-$up}]
}
set via_end [expr {$finger_w / 2.0 - 0.15}]

# drain bus, metal 2 to 5
set drain_x1 [expr {-$half + $pitch - $strip / 2}]
set drain_x2 [expr {$half - $pitch + $strip / 2}]
set drain_y1 [expr {$bottom_y + $reach}]
set drain_y2 [expr {$top_y - $reach}]
stack $drain_x1 $drain_y1 $drain_x2 $drain_y2 2 5

# source buses and the tie that joins them at the right edge
set source_x1 [expr {-$half - $strip / 2}]
set tie_x1 [expr {$half + 2.0}]
set tie_x2 [expr {$tie_x1 + $tie}]
set low_y1 [expr {$bottom_y - $reach - $source_bus}]
set high_y2 [expr {$top_y + $reach + $source_bus}]
stack $source_x1 $low_y1 $tie_x2 [expr {$bottom_y - $reach}] 2 5
stack $source_x1 [expr {$top_y + $reach}] $tie_x2 $high_y2 2 5
stack $tie_x1 $low_y1 $tie_x2 $high_y2 2 5

# guard rings to the tie, from their right-hand metal 1
foreach y $row_y {
    rect metal1 [expr {$half + 0.45}] [expr {$y - 1.0}] $tie_x2 [expr {$y + 1.0}]
    stack $tie_x1 [expr {$y - 1.0}] $tie_x2 [expr {$y + 1.0}] 1 2
}

# gate bars over the alternating poly contacts, under the buses, joined by a strap at the left edge
set pad [expr {$finger_w / 2.0 + 0.16}]
set bar_x2 [expr {$half - $pitch / 2 + 0.145}]
set strap_x1 [expr {-$half - 1.0 - $gate_strap}]
set strap_x2 [expr {-$half - 1.0}]
foreach y $row_y {
    bar $strap_x1 $bar_x2 $y $pad $bar 1
    bar $strap_x1 $bar_x2 $y $pad $bar -1
}
set strap_y1 [expr {$bottom_y - $pad - $bar}]
set strap_y2 [expr {$top_y + $pad + $bar}]
stack $strap_x1 $strap_y1 $strap_x2 $strap_y2 1 4

# ports
set middle_y [expr {($drain_y1 + $drain_y2) / 2}]
label_port DRAIN metal5 -1 [expr {$middle_y - 1}] 1 [expr {$middle_y + 1}] 1
label_port GATE metal4 $strap_x1 [expr {$middle_y - 1}] $strap_x2 [expr {$middle_y + 1}] 2
label_port VSS metal5 $tie_x1 [expr {$middle_y - 1}] $tie_x2 [expr {$middle_y + 1}] 3

finish pa_sw

# strap and via resistance from the fingers' diffusion contacts to the ports
# diffusion contacts and poly are left to the device model; the drain and source buses are taken
# at their centres and the gate at its label, with the current spread evenly along each bus
set ohms [kit_resistance]
set rules [kit_cuts]
proc sheet {ohms layers} {
    set siemens 0
    foreach layer $layers {set siemens [expr {$siemens + 1.0 / [dict get $ohms $layer]}]}
    expr {1.0 / $siemens}
}
set stack_sheet [sheet $ohms {m2 m3 m4 m5}]

proc bus_stack {ohms rules width height} {
    set inner_w [expr {$width - 0.4}]
    set inner_h [expr {$height - 0.4}]
    expr {[dict get $ohms m3c] / [cuts $rules via2 $inner_w $inner_h] + [dict get $ohms via3] / [cuts $rules via3 $inner_w $inner_h]
          + [dict get $ohms via4] / [cuts $rules via4 $inner_w $inner_h]}
}

# one strip: its contact column, via column and the metal 1 and 2 along it to the bus
set strip_mcon [expr {[dict get $ohms mcon] / [cuts $rules mcon 0.17 [expr {$finger_w - 0.12}]]}]
set strip_via [expr {[dict get $ohms m2c] / [cuts $rules via1 $via_strip [expr {2 * $via_end}]]}]
set along [expr {2 * $via_end / ($via_strip / [dict get $ohms m1] + $strip / [dict get $ohms m2]) / 3}]
set one_strip [expr {$strip_mcon + $strip_via + $along}]
set drain_strips [expr {$rows * $per_row / 2}]
set source_strips [expr {$rows * ($per_row / 2 + 1)}]

set drain_length [expr {$drain_x2 - $drain_x1}]
set drain_ohms [expr {$one_strip / $drain_strips + $stack_sheet * $drain_length / (12 * $drain_bus)
                      + [bus_stack $ohms $rules $drain_length $drain_bus]}]
set source_length [expr {$tie_x2 - $source_x1}]
set source_ohms [expr {$one_strip / $source_strips
                       + ($stack_sheet * $source_length / (12 * $source_bus) + [bus_stack $ohms $rules $source_length $source_bus]) / 2}]

# gate: one contact a finger, bars fed from the strap, strap from its ends to the label
set bar_length [expr {$bar_x2 - $strap_x2}]
set gate_ohms [expr {[dict get $ohms mcon] / $fingers + [dict get $ohms m1] * $bar_length / $bar / 3 / (2 * $rows)
                     + [sheet $ohms {m1 m2 m3 m4}] * ($strap_y2 - $strap_y1) / 2 / $gate_strap / 2}]

set report [open pa_sw.straps w]
puts $report [format "drain %.5f ohm (strip %.3f ohm: contacts %.3f, vias %.3f, metal %.3f; %d strips)" \
    $drain_ohms $one_strip $strip_mcon $strip_via $along $drain_strips]
puts $report [format "source %.5f ohm (%d strips, two buses)" $source_ohms $source_strips]
puts $report [format "gate %.5f ohm (%d bars of %.1f by %.1f um)" $gate_ohms [expr {2 * $rows}] $bar_length $bar]
close $report
puts [exec cat pa_sw.straps]

write_extracted pa_sw [list DRAIN $drain_ohms VSS $source_ohms GATE $gate_ohms] "layout/pa_sw.tcl"
quit -noprompt
