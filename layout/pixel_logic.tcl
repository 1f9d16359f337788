source [file join [file dirname [info script]] memory_bit.tcl]
source [file join [file dirname [info script]] sr_latch.tcl]

# Draws the cell pixel_logic (the latch under two rows of four bits) and returns a dict with
# width and height (um) and, for every pin, {layer x1 y1 x2 y2} in the cell's own um:
#   g0..g7, bl0..bl7   Metal4 column lines, full height
#   trip st_int q en rst_b rs vdd vss   Metal3, 0.2 um wide, ending at the bottom edge
proc draw_pixel_logic {} {
    global logic_drawn
    if {[info exists logic_drawn(pixel_logic)]} {
        return $logic_drawn(pixel_logic)
    }
    draw_memory_bit
    draw_sr_latch
    load pixel_logic
    set saved_units [units]
    units microns

    set width 20.0
    set bit_width 4.5
    set bit_height 5.4
    set x_bits 2.0
    set y_bits 12.1
    set height [expr {$y_bits + 2 * $bit_height}]

    # Lane left of the bits: Metal3 lines for rs, wr, vdd, wr_b and a Metal1 line for vss
    # Nothing comes nearer than 0.3 um to the left edge, so that pixels can abut at 20 um.
    set lane(rs) 0.45
    set lane(wr) 0.9
    set lane(vdd) 1.35
    set lane(wr_b) 1.8
    set lane(vss) 0.45

    # PLACEMENT
    # Bit k is in column k/2; even bits in the lower row, odd bits in the upper row, which is
    # flipped so that the two rows share the well.
    set x_latch 0.7
    set y_latch -0.1
    getcell sr_latch child 0 0 parent $x_latch $y_latch
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$x_bits + $column * $bit_width}]
        getcell memory_bit child 0 0 parent $x $y_bits
        getcell memory_bit v child 0 $bit_height parent $x [expr {$y_bits + $bit_height}]
    }

    # Bit rows in block y: a bit's y maps to y_bits + y (lower) or y_bits + 10.8 - y (upper).
    set lower [list $y_bits 1]
    set upper [list [expr {$y_bits + 2 * $bit_height}] -1]

    # BUSES INTO THE LANE
    foreach row [list $lower $upper] {
        lassign $row base sign
        foreach {net y} {wr_b 0.64 rs 1.06 wr 1.48 wr_b 3.77 wr 4.52} {
            set y_block [expr {$base + $sign * $y}]
            logic_hwire m2 $lane($net) $x_bits $y_block 0.2
            logic_via 2 $lane($net) $y_block h v
        }
        set y_vdd [expr {$base + $sign * 4.96}]
        logic_hwire m1 [expr {$lane(vdd) - 0.15}] $x_bits $y_vdd 0.3
        logic_via 1 $lane(vdd) $y_vdd h h
        logic_box m2 $lane(vdd) $y_vdd 0.6 0.24
        logic_via 2 $lane(vdd) $y_vdd h v
        logic_hwire m1 [expr {$lane(vss) - 0.08}] $x_bits [expr {$base + $sign * 0.15}] 0.3
    }

    # JUNCTION
    # Latch outputs and supplies run left to the lane on Metal2 tracks between latch and bits.
    set latch_line(wr_b) 5.66
    set latch_line(wr) 6.68
    set latch_line(vdd) 12.72
    set latch_line(vss) 14.54
    set latch_top [expr {$y_latch + 11.1}]
    set y_junction [expr {$latch_top + 0.03}]
    foreach net {wr_b vdd wr vss} {
        set x [expr {$x_latch + $latch_line($net)}]
        logic_vwire m3 $x [expr {$latch_top - 0.3}] $y_junction 0.2
        logic_via 2 $x $y_junction h v
        logic_hwire m2 $lane($net) $x $y_junction 0.2
        if {$net ne "vss"} {
            logic_via 2 $lane($net) $y_junction h v
        }
        set y_lane_start($net) $y_junction
        set y_junction [expr {$y_junction + 0.42}]
    }
    logic_via 1 $lane(vss) $y_lane_start(vss) h h
    logic_rect m1 [expr {$lane(vss) - 0.15}] $y_bits [expr {$lane(vss) + 0.15}] [expr {$y_bits + 0.35}]
    logic_vwire m1 $lane(vss) $y_lane_start(vss) $height 0.16
    set y_lane_end(rs) [expr {$height - 1.06}]
    set y_lane_end(wr) [expr {$height - 1.48}]
    set y_lane_end(wr_b) [expr {$height - 0.64}]
    set y_lane_end(vdd) [expr {$height - 4.96}]
    set y_lane_start(rs) 0
    foreach net {rs wr wr_b vdd} {
        logic_vwire m3 $lane($net) $y_lane_start($net) $y_lane_end($net) 0.2
    }

    # COLUMN LINES
    # Order g0 bl0 g1 bl1 ... at one pitch; each bit drops a via3 onto its d and bl strips.
    set pitch [expr {$bit_width / 4}]
    set pins [dict create width $width height $height]
    for {set bit 0} {$bit < 8} {incr bit} {
        set column [expr {$bit / 2}]
        set row [expr {$bit % 2 ? $upper : $lower}]
        lassign $row base sign
        set x_column [expr {$x_bits + $column * $bit_width + 0.56}]
        foreach {name strip offset} {g 3.02 0 bl 2.57 1} {
            set x [expr {$x_column + (2 * ($bit % 2) + $offset) * $pitch}]
            logic_vwire m4 $x 0 $height 0.3
            logic_via 3 $x [expr {$base + $sign * $strip}] h v
            set rect [list [logic_grid [expr {$x - 0.15}]] 0 [logic_grid [expr {$x + 0.15}]] $height]
            logic_pin $name$bit m4 {*}$rect
            dict set pins $name$bit [list m4 {*}$rect]
        }
    }

    # PINS AT THE BOTTOM EDGE
    # Latch lines are carried down to the edge through the latch, where no other Metal3 runs.
    foreach {net x} {st_int 4.64 q 8.78 trip 9.80 en 11.96 vdd 12.72 rst_b 13.49 vss 14.54} {
        set x [expr {$x_latch + $x}]
        logic_vwire m3 $x 0 [expr {$latch_top - 0.3}] 0.2
        set rect [list [logic_grid [expr {$x - 0.1}]] 0 [logic_grid [expr {$x + 0.1}]] 0.4]
        logic_pin $net m3 {*}$rect
        dict set pins $net [list m3 {*}$rect]
    }
    set rect [list [logic_grid [expr {$lane(rs) - 0.1}]] 0 [logic_grid [expr {$lane(rs) + 0.1}]] 0.4]
    logic_pin rs m3 {*}$rect
    dict set pins rs [list m3 {*}$rect]
    set logic_drawn(pixel_logic) $pins
    units {*}$saved_units
    return $pins
}
