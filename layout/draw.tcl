# helpers shared by the block scripts, sourced after the kit's magicrc

set root [pwd]
file mkdir build/layout
cd build/layout

# sizes from the schematic

proc spice_lines {path} {
    global root
    set handle [open [file join $root $path]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    return [split $text "\n"]
}

# key=value pairs of the lines that match a pattern
proc spice_values {path pattern} {
    set values [dict create]
    foreach line [spice_lines $path] {
        if {![regexp -nocase $pattern $line]} continue
        foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values $key $value
        }
    }
    if {[dict size $values] == 0} {
        error "$path has no line like $pattern"
    }
    return $values
}

proc spice_count {path pattern} {
    set count 0
    foreach line [spice_lines $path] {
        if {[regexp -nocase $pattern $line]} {incr count}
    }
    return $count
}

# drawing in microns

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# metal low to high over a rectangle, with via arrays inset by a margin for their enclosures
proc stack {x1 y1 x2 y2 low high {margin 0.2}} {
    for {set k $low} {$k <= $high} {incr k} {
        rect metal$k $x1 $y1 $x2 $y2
    }
    for {set k $low} {$k < $high} {incr k} {
        set via [expr {$k == 0 ? "mcon" : "via$k"}]
        rect $via [expr {$x1 + $margin}] [expr {$y1 + $margin}] [expr {$x2 - $margin}] [expr {$y2 - $margin}]
    }
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um $orient
    identify $name
}

proc device {model args} {
    return [magic::gencell_makecell sky130::$model {*}$args]
}

# finger pitch of the kit's MOS generator with shared diffusion contacts
proc finger_pitch {l} {
    expr {$l < 0.185 ? 0.48 : $l + 0.29}
}

# finger strips of one generated row centred at x, y: metal 1 widened for a via column, and metal 2
# run from the far end of the strip to the bus edge at reach, up (1) or down (-1)
# odd strips go toward odd_side, even ones (both ends included) toward even_side
proc strips {x y nf w pitch reach odd_side even_side} {
    set inner [expr {$w / 2.0 - 0.05}]
    set via_end [expr {$w / 2.0 - 0.15}]
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x + ($j - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xj - 0.13}] [expr {$y - $inner}] [expr {$xj + 0.13}] [expr {$y + $inner}]
        rect via1 [expr {$xj - 0.13}] [expr {$y - $via_end}] [expr {$xj + 0.13}] [expr {$y + $via_end}]
        set toward [expr {$j % 2 ? $odd_side : $even_side}]
        set near [expr {$y - $toward * $inner}]
        set far [expr {$y + $toward * $reach}]
        rect metal2 [expr {$xj - 0.15}] [expr {min($near, $far)}] [expr {$xj + 0.15}] [expr {max($near, $far)}]
    }
}

# metal 1 bar over a row's poly contacts on one side, from x1 to x2
proc bar {x1 x2 y pad width side} {
    set y1 [expr {$y + $side * $pad}]
    set y2 [expr {$y + $side * ($pad + $width)}]
    rect metal1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# via from a row's right-hand guard metal into the bus on one side
proc guard_tie {x y nf w pitch side} {
    set gx [expr {$x + $nf * $pitch / 2.0 + 0.44}]
    set y1 [expr {$y + $side * ($w / 2.0 + 0.3)}]
    set y2 [expr {$y + $side * ($w / 2.0 + 0.7)}]
    rect metal1 $gx [expr {min($y1, $y2) - 0.1}] [expr {$gx + 0.26}] [expr {max($y1, $y2) + 0.1}]
    rect via1 $gx [expr {min($y1, $y2)}] [expr {$gx + 0.26}] [expr {max($y1, $y2)}]
}

# sheet (ohm/sq) and cut (ohm) resistances from the extraction section of the kit's Magic tech file,
# nominal variant, which comes first
proc kit_resistance {} {
    global env
    set handle [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $handle]
    close $handle
    set text [string range $text [string first "\nextract" $text] end]
    set ohms [dict create]
    foreach {all layer milliohms} [regexp -all -inline -line {^\s*resist \(allm(\d)\)/metal\d\s+(\d+)} $text] {
        if {![dict exists $ohms m$layer]} {dict set ohms m$layer [expr {$milliohms / 1000.0}]}
    }
    foreach {all layer milliohms} [regexp -all -inline -line {^\s*contact (mcon|m2c|m3c|via3|via4)\s+(\d+)} $text] {
        if {![dict exists $ohms $layer]} {dict set ohms $layer [expr {$milliohms / 1000.0}]}
    }
    foreach key {m1 m2 m3 m4 m5 mcon m2c m3c via3 via4} {
        if {![dict exists $ohms $key]} {error "no resistance for $key in the kit's tech file"}
    }
    return $ohms
}

# border, size and spacing (um) of each cut array in the kit's GDS output
proc kit_cuts {} {
    global env
    set handle [open $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech]
    set text [read $handle]
    close $handle
    set rules [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^\s*layer (MCON|VIA[1-4])\s} $line all name]} {
            set layer [string tolower $name]
        } elseif {$layer ne "" && [regexp {squares-grid (\d+) (\d+) (\d+)} $line all border size space]} {
            if {![dict exists $rules $layer]} {
                dict set rules $layer [list [expr {$border / 1000.0}] [expr {$size / 1000.0}] [expr {$space / 1000.0}]]
            }
            set layer ""
        }
    }
    return $rules
}

# cuts of one array over a rectangle
proc cuts {rules layer width height} {
    lassign [dict get $rules $layer] border size space
    set across [expr {max(1, int(floor(($width - 2 * $border + $space) / ($size + $space))))}]
    set along [expr {max(1, int(floor(($height - 2 * $border + $space) / ($size + $space))))}]
    expr {$across * $along}
}

proc finish {cell} {
    load $cell
    select top cell
    writeall force
    gds write $cell.gds
    drc catchup
    drc check
    puts "$cell: [drc list count total] Magic DRC errors"
}

# a SPICE number with its scale suffix, as ext2spice writes large areas (4.515k)
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "not a SPICE number: $text"
    }
    if {$suffix eq ""} {return $mantissa}
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# flat capacitance-only extraction, with each port's estimated strap resistance, if any, put
# between the port and the device terminals on its net
proc write_extracted {cell estimates script} {
    global root
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o ${cell}_flat.spice

    set ports [lrange [lsearch -inline -regexp [spice_lines spice/$cell.spice] "(?i)^\\.subckt $cell "] 2 end]
    set lines [list "* $cell, extracted by Magic (capacitance only) from build/layout/$cell.gds" \
                   "* written by $script, with parallel fingers summed" \
                   ".subckt $cell $ports"]
    if {[llength $estimates]} {lappend lines "* the strap resistors Rstrap_* are estimates of $script"}
    set moved [dict create]
    foreach {port ohms} $estimates {dict set moved $port ${port}_fingers}

    # fingers between the same nets are summed into devices of at most 1000 um, as the schematic
    # writes them, because ngspice takes several times longer on one instance a finger
    set groups [dict create]
    set handle [open ${cell}_flat.spice]
    foreach line [split [read $handle] "\n"] {
        regsub { \$.*} $line {} line
        switch -regexp -- $line {
            {^X} {
                set words [split $line]
                for {set k 1} {$k <= 3} {incr k} {
                    set node [lindex $words $k]
                    if {[dict exists $moved $node]} {lset words $k [dict get $moved $node]}
                }
                if {![string match *fet* [lindex $words 5]]} {
                    lappend lines [join $words]
                    continue
                }
                set values [dict create]
                foreach word [lrange $words 6 end] {
                    lassign [split $word =] name value
                    dict set values $name [spice_number $value]
                }
                lassign [lsort [list [lindex $words 1] [lindex $words 3]]] first second
                set key [list [lindex $words 5] $first [lindex $words 2] $second [lindex $words 4] \
                             [dict get $values l] [dict get $values w]]
                if {$first eq [lindex $words 1]} {
                    set areas [list [dict get $values ad] [dict get $values pd] [dict get $values as] [dict get $values ps]]
                } else {
                    set areas [list [dict get $values as] [dict get $values ps] [dict get $values ad] [dict get $values pd]]
                }
                if {![dict exists $groups $key]} {dict set groups $key [list 0 0 0 0 0]}
                set sums [dict get $groups $key]
                set sums [list [expr {[lindex $sums 0] + 1}] {*}[lmap total [lrange $sums 1 end] area $areas {expr {$total + $area}}]]
                dict set groups $key $sums
            }
            {^C} {lappend lines $line}
        }
    }
    close $handle
    set index 0
    dict for {key sums} $groups {
        lassign $key model drain gate source bulk l w
        set fingers [lindex $sums 0]
        set devices [expr {int(ceil($fingers * $w / 1000.0))}]
        if {$fingers % $devices} {error "$fingers fingers of $model do not split evenly into $devices devices"}
        set share [expr {$fingers / $devices}]
        for {set k 0} {$k < $devices} {incr k} {
            lassign [lmap area [lrange $sums 1 end] {expr {$area / $devices}}] ad pd as ps
            lappend lines [format "X%d %s %s %s %s %s l=%s w=%g nf=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g" \
                               [incr index] $drain $gate $source $bulk $model $l [expr {$share * $w}] $share $ad $pd $as $ps]
        }
    }
    lappend lines "* estimated strap and via resistance, not extracted"
    foreach {port ohms} $estimates {
        lappend lines [format "Rstrap_%s %s %s %.6g" [string tolower $port] $port [dict get $moved $port] $ohms]
    }
    lappend lines ".ends $cell"
    set handle [open $cell.extracted.spice w]
    puts $handle [join $lines "\n"]
    close $handle
}
