namespace eval front {
    variable terminals
    array set terminals {}
}

# Magic works on a 5 nm grid here, so every coordinate is snapped to it.
proc front::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc front::rect {layer x1 y1 x2 y2} {
    set xa [front::snap [expr {min($x1, $x2)}]]
    set xb [front::snap [expr {max($x1, $x2)}]]
    set ya [front::snap [expr {min($y1, $y2)}]]
    set yb [front::snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Manhattan path through the given points, centred on them
proc front::wire {layer width args} {
    set half [expr {$width / 2.0}]
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        front::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Via stack between two metal levels (1 to 6), with a pad on every level
proc front::via {x y from to} {
    set cuts {1 via1 2 via2 3 via3 4 via4 5 via5}
    for {set level $from} {$level < $to} {incr level} {
        set cut [dict get $cuts $level]
        if {$level < 5} {
            set pad [expr {$level == 1 ? 0.15 : 0.19}]
            front::rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            front::rect m[expr {$level + 1}] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
            front::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        } else {
            front::rect m5 [expr {$x - 0.42}] [expr {$y - 0.42}] [expr {$x + 0.42}] [expr {$y + 0.42}]
            front::rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            front::rect $cut [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

# Port label on metal, in the cell being edited
proc front::pin {name layer x y} {
    set xs [front::snap $x]
    set ys [front::snap $y]
    front::rect $layer [expr {$xs - 0.1}] [expr {$ys - 0.1}] [expr {$xs + 0.1}] [expr {$ys + 0.1}]
    box values ${xs}um ${ys}um ${xs}um ${ys}um
    label $name c $layer
    select area label
    port make
    select clear
}

# SUBSTRATE AND WELL TAPS
# A row of contacts along x from x1 to x2, centred at y
proc front::tap {kind x1 x2 y {height 0.3}} {
    if {$kind eq "ptap"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set count [expr {int(floor(($x2 - $x1 - 0.14 - 0.16) / 0.34)) + 1}]
    if {$count < 1} {set count 1}
    set span [expr {($count - 1) * 0.34 + 0.16}]
    set start [expr {($x1 + $x2 - $span) / 2.0}]
    front::rect $diffusion $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    front::rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$start + $i * 0.34}]
        front::rect $contact $cx [expr {$y - 0.08}] [expr {$cx + 0.16}] [expr {$y + 0.08}]
    }
}

# DEVICES
# Each device is drawn by the kit's generator into a cell of its own and placed by its centre.
# The generator's port labels are read for the terminal positions and then erased, because a
# flattened cell would otherwise join every D, S and G of the block by name. Devices of equal
# parameters share one cell.
proc front::master {parent name kind params} {
    variable masters
    variable offsets
    if {$kind eq "cmim"} {
        set all [dict merge [sg13g2::cap_cmim_defaults] $params]
        set labels {C1 C2}
    } else {
        set all [dict merge [sg13g2::sg13_${kind}_defaults] {viasrc 0 viadrn 0 viagate 0} $params]
        set labels {D S G}
        for {set i 0} {$i <= [dict get $all nf]} {incr i} {lappend labels D$i S$i G$i}
    }
    set key [list $kind $all]
    if {![info exists masters($key)]} {
        set cell ${parent}_$name
        load $cell
        box values 0 0 0 0
        if {$kind eq "cmim"} {
            sg13g2::cap_cmim_draw $all
        } else {
            sg13g2::sg13_${kind}_draw $all
        }
        set found {}
        foreach label $labels {
            box values -1000um -1000um -1000um -1000um
            findlabel $label
            set where [box values]
            if {[lindex $where 0] > -999} {
                lappend found $label [lrange $where 0 1]
            }
        }
        select top cell
        set bbox [box values]
        erase labels
        set masters($key) $cell
        set offsets($cell) [list $bbox $found]
        load $parent
    }
    return $masters($key)
}

# Offset of a terminal from the device's placement point, as {dx dy}
proc front::offset {parent name kind params label} {
    variable offsets
    set cell [front::master $parent $name $kind $params]
    return [dict get [lindex $offsets($cell) 1] $label]
}

proc front::device {parent name kind params x y} {
    variable terminals
    variable offsets
    set cell [front::master $parent $name $kind $params]
    lassign $offsets($cell) bbox found
    foreach {label where} $found {
        set terminals($parent,$name,$label) [list \
            [expr {[lindex $where 0] + $x}] [expr {[lindex $where 1] + $y}]]
    }
    set llx [front::snap [expr {$x + [lindex $bbox 0]}]]
    set lly [front::snap [expr {$y + [lindex $bbox 1]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell $cell
    select clear
    return [list [expr {$x + [lindex $bbox 0]}] [expr {$y + [lindex $bbox 1]}] \
        [expr {$x + [lindex $bbox 2]}] [expr {$y + [lindex $bbox 3]}]]
}

# Terminal position of a placed device, as {x y}
proc front::at {parent name label} {
    variable terminals
    return $terminals($parent,$name,$label)
}

proc front::x {parent name label} {
    return [lindex [front::at $parent $name $label] 0]
}

proc front::y {parent name label} {
    return [lindex [front::at $parent $name $label] 1]
}

# Source or drain taken down to a Metal2 pad at depth below the contact
proc front::down {parent name label {depth 0.25}} {
    lassign [front::at $parent $name $label] x y
    set bottom [expr {$y - $depth}]
    front::rect m1 [expr {$x - 0.13}] [expr {$y + 0.08}] [expr {$x + 0.13}] [expr {$bottom - 0.15}]
    front::rect via1 [expr {$x - 0.1}] [expr {$bottom - 0.1}] [expr {$x + 0.1}] [expr {$bottom + 0.1}]
    front::rect m2 [expr {$x - 0.26}] [expr {$bottom - 0.14}] [expr {$x + 0.26}] [expr {$bottom + 0.14}]
    return [list $x $bottom]
}

# Gate contact taken up in Metal1 to a Metal2 pad at height above the contact
proc front::up {parent name label {height 0.2} {width 0.26}} {
    lassign [front::at $parent $name $label] x y
    set top [expr {$y + $height}]
    set half [expr {$width / 2.0}]
    front::rect m1 [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$top + 0.15}]
    front::rect via1 [expr {$x - 0.1}] [expr {$top - 0.1}] [expr {$x + 0.1}] [expr {$top + 0.1}]
    front::rect m2 [expr {$x - 0.26}] [expr {$top - 0.14}] [expr {$x + 0.26}] [expr {$top + 0.14}]
    return [list $x $top]
}
