# DEVICE CELLS
# One cell per device size and gate contact, drawn by the kit's generator. The generator always
# draws at the origin, so every device is a subcell placed by its gate centre.
# contact: top, bottom or none (poly contact above or below the channel, or neither)
proc logic_device {type w l contact} {
    global logic_gate
    set name [string map {. p} "logic_${type}_w${w}_l${l}_$contact"]
    if {[info exists logic_gate($name)]} {
        return $name
    }
    set top [expr {$contact eq "top"}]
    set bottom [expr {$contact eq "bottom"}]
    set params [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [dict create w $w l $l doports 0 viasrc 0 viadrn 0 viagate 0 topc $top botc $bottom]]
    cellname create $name
    pushstack $name
    sg13g2::sg13_lv_${type}_draw $params
    select top cell
    set bounds [box values]
    select clear
    box values {*}$bounds
    select area $type
    lassign [select bbox] x1 y1 x2 y2
    select clear
    popstack
    set logic_gate($name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    return $name
}

# Place a device cell with the centre of its gate at (x, y).
proc logic_place {cell x y} {
    global logic_gate
    lassign $logic_gate($cell) gx gy
    box values 0 0 0 0
    getcell $cell child $gx $gy parent $x $y
}

# SHAPES
proc logic_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A rectangle of the given size centred on (x, y).
proc logic_box {layer x y w h} {
    logic_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Horizontal and vertical wires, given by their centre lines.
proc logic_hwire {layer x1 x2 y w} {
    logic_rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc logic_vwire {layer x y1 y2 w} {
    logic_rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# VIAS
# A single cut of via1, via2 or via3 at (x, y). below and above give the direction (h or v)
# of the end caps on the metal under and over the cut.
proc logic_via {level x y {below h} {above h}} {
    set metals {m1 m2 m3 m4}
    set lower [lindex $metals [expr {$level - 1}]]
    set upper [lindex $metals $level]
    # Metal1 also needs 5 nm on the sides of a via1.
    set side [expr {$level == 1 ? 0.21 : 0.2}]
    if {$below eq "h"} {
        logic_box $lower $x $y [expr {$side + 0.09}] $side
    } else {
        logic_box $lower $x $y $side [expr {$side + 0.09}]
    }
    if {$above eq "h"} {
        logic_box $upper $x $y 0.29 0.2
    } else {
        logic_box $upper $x $y 0.2 0.29
    }
    logic_box via$level $x $y 0.2 0.2
}

# Stack of cuts from Metal1 (or the lowest level given) up to the top level, with a pad of
# minimum area on every metal between the two ends.
proc logic_stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        logic_via $level $x $y v h
        if {$level > $from} {
            logic_box m$level $x $y 0.38 0.38
        }
    }
}

# Via1 and via2 on a device pad, with a narrow Metal2 pad (shifted by dy) so that stacks can sit
# on neighbouring contacts 0.51 um apart.
proc logic_pad_stack {x y {dy 0}} {
    logic_via 1 $x $y h h
    logic_box m2 $x [expr {$y + $dy}] 0.24 0.6
    logic_via 2 $x $y h v
}

# TAPS
# Substrate (psd) or well (nsd) tie under a rail, with one contact strip.
proc logic_tap {type x1 x2 y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    logic_hwire $type $x1 $x2 $y 0.3
    # Contacts stop 0.2 um short of the ends, so that the cuts of abutting cells stay apart.
    logic_hwire $contact [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.16
}

# PINS
# A coordinate rounded to the 5 nm grid, for the pin tables handed to the level above.
proc logic_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc logic_pin {name layer x1 y1 x2 y2} {
    logic_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
