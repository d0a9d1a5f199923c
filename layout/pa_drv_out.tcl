# last driver stage: the inverter's rows on top with GATE on the right edge, to face the switch's
# gate strap, and the decoupling rows below; every bus runs left to the VDD and VSS straps
source [file join [file dirname [info script]] draw.tcl]

# sizes
set schematic spice/pa_drv_out.spice
set pmos [spice_values $schematic {^xp }]
set nmos [spice_values $schematic {^xn }]
set decap [spice_values $schematic {^xdec1 }]
set decaps [spice_count $schematic {^xdec\d+ }]
foreach {name values} [list p $pmos n $nmos d $decap] {
    set ${name}_l [dict get $values l]
    set ${name}_w [expr {[dict get $values w] / double([dict get $values nf])}]
    set ${name}_fingers [dict get $values nf]
    set ${name}_pitch [finger_pitch [set ${name}_l]]
}
set d_fingers [expr {$d_fingers * $decaps}]
# two rows of each inverter device
set decap_rows 8
set p_row [expr {$p_fingers / 2}]
set n_row [expr {$n_fingers / 2}]
set d_row [expr {$d_fingers / $decap_rows}]

# wiring
set supply_bus 3.0
set gate_bus 4.0
set bar 1.0
set strap 4.0
set vss_x1 -12.0
set vdd_x1 -7.0
set pre_x1 -2.5
set pre_x2 -0.5
# poly contact metal starts this far beyond the diffusion
set p_pad 0.205
set n_pad 0.16
set d_pad $n_pad
foreach name {p n d} {
    set ${name}_reach [expr {[set ${name}_w] / 2.0 + 0.25}]
    set ${name}_half [expr {[set ${name}_row] * [set ${name}_pitch] / 2.0}]
    set ${name}_x [expr {[set ${name}_half] + 1.0}]
}

cellname create pa_drv_out
load pa_drv_out
set p_cell [device sky130_fd_pr__pfet_01v8 w $p_w l $p_l nf $p_row guard 1 full_metal 1 viagr 100]
set n_cell [device sky130_fd_pr__nfet_01v8 w $n_w l $n_l nf $n_row guard 1 full_metal 1 viagr 100]
set d_cell [device sky130_fd_pr__nfet_01v8 w $d_w l $d_l nf $d_row guard 1 full_metal 1 viagr 100]

# buses from the bottom up, as net and edges
set buses {}
proc bus {net height y1} {
    global buses
    lappend buses [list $net $y1 [expr {$y1 + $height}]]
    expr {$y1 + $height}
}

# decoupling rows: strips on VSS, gates on VDD, alternating which side each bus is on
set y 0.0
set y [bus VDD $supply_bus $y]
for {set k 0} {$k < $decap_rows} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    set y [expr {$y + $d_reach}]
    place $d_cell xdec$k $d_x $y
    strips $d_x $y $d_row $d_w $d_pitch $d_reach $side $side
    guard_tie $d_x $y $d_row $d_w $d_pitch $side
    set bar_x [expr {$d_half - $d_pitch / 2 + $d_l / 2 - 0.2}]
    bar [expr {$d_x - $bar_x}] [expr {$d_x + $bar_x}] $y $d_pad $bar [expr {-$side}]
    set y1 [expr {$y - $side * $d_reach}]
    set y2 [expr {$y - $side * ($d_w / 2.0 + $d_pad + $bar)}]
    stack [expr {$d_x - $bar_x}] [expr {min($y1, $y2)}] [expr {$d_x + $bar_x}] [expr {max($y1, $y2)}] 1 2 0.1
    set y [expr {$y + $d_reach}]
    set y [bus [expr {$side > 0 ? "VSS" : "VDD"}] $supply_bus $y]
}

# inverter rows: VDD, P, GATE, N, VSS, N, GATE, P, VDD
set inverter_y1 $y
set gate_rows {}
foreach {device drain_side} {p 1 n -1 n 1 p -1} next {GATE VSS GATE VDD} {
    set reach [set ${device}_reach]
    set y [expr {$y + $reach}]
    place [set ${device}_cell] x$device[llength $gate_rows] [set ${device}_x] $y
    strips [set ${device}_x] $y [set ${device}_row] [set ${device}_w] [set ${device}_pitch] $reach $drain_side [expr {-$drain_side}]
    guard_tie [set ${device}_x] $y [set ${device}_row] [set ${device}_w] [set ${device}_pitch] [expr {-$drain_side}]
    set bar_x2 [expr {[set ${device}_x] + [set ${device}_half] - [set ${device}_pitch] / 2 + 0.145}]
    bar $pre_x1 $bar_x2 $y [expr {[set ${device}_w] / 2.0 + [set ${device}_pad]}] $bar 1
    bar $pre_x1 $bar_x2 $y [expr {[set ${device}_w] / 2.0 + [set ${device}_pad]}] $bar -1
    lappend gate_rows [expr {$y - [set ${device}_w] / 2.0 - [set ${device}_pad] - $bar}] \
                      [expr {$y + [set ${device}_w] / 2.0 + [set ${device}_pad] + $bar}]
    set y [expr {$y + $reach}]
    set y [bus $next [expr {$next eq "GATE" ? $gate_bus : $supply_bus}] $y]
}
# the first inverter bus is the top decoupling bus, which is VDD
if {[lindex $buses end-4 0] ne "VDD"} {error "the decoupling rows must end on a VDD bus"}

# buses: supplies run left over both straps, GATE runs right to the output strap
set gate_x1 [expr {$p_x - $p_half + $p_pitch - 0.15}]
set out_x1 [expr {$p_x + $p_half + 1.5}]
set out_x2 [expr {$out_x1 + $strap}]
set right [expr {max($d_x + $d_half, $p_x + $p_half) + 0.9}]
set gate_y {}
foreach entry $buses {
    lassign $entry net y1 y2
    if {$net eq "GATE"} {
        stack $gate_x1 $y1 $out_x2 $y2 2 3
        stack $out_x1 $y1 $out_x2 $y2 3 4
        lappend gate_y $y1 $y2
    } else {
        set x2 [expr {$y1 < $inverter_y1 ? $d_x + $d_half + 0.9 : [set [expr {$net eq "VDD" ? "p" : "n"}]_x] + [set [expr {$net eq "VDD" ? "p" : "n"}]_half] + 0.9}]
        stack $vss_x1 $y1 $x2 $y2 2 3
        set x1 [expr {$net eq "VDD" ? $vdd_x1 : $vss_x1}]
        stack $x1 $y1 [expr {$x1 + $strap}] $y2 3 4
    }
}
set bottom [lindex $buses 0 1]
set top [lindex $buses end 2]
rect metal4 $vss_x1 $bottom [expr {$vss_x1 + $strap}] $top
rect metal4 $vdd_x1 $bottom [expr {$vdd_x1 + $strap}] $top
rect metal4 $out_x1 [lindex $gate_y 0] $out_x2 [lindex $gate_y end]
rect metal1 $pre_x1 [lindex $gate_rows 0] $pre_x2 [lindex $gate_rows end]

# ports
set middle [expr {([lindex $gate_y 0] + [lindex $gate_y end]) / 2}]
label_port G_PRE metal1 $pre_x1 [expr {$middle - 1}] $pre_x2 [expr {$middle + 1}] 1
label_port GATE metal4 $out_x1 [expr {$middle - 1}] $out_x2 [expr {$middle + 1}] 2
label_port VDD metal4 $vdd_x1 [expr {$middle - 1}] [expr {$vdd_x1 + $strap}] [expr {$middle + 1}] 3
label_port VSS metal4 $vss_x1 [expr {$middle - 1}] [expr {$vss_x1 + $strap}] [expr {$middle + 1}] 4

finish pa_drv_out
write_extracted pa_drv_out {} "layout/pa_drv_out.tcl"
quit -noprompt
