source [file join [file dirname [info script]] front.tcl]
source [file join [file dirname [info script]] sense_node.tcl]
source [file join [file dirname [info script]] comparator.tcl]
source [file join [file dirname [info script]] pixel_logic.tcl]

# The pixel is a column: comparator at the bottom, range inverter, sense node, pixel logic on
# top. The logic sits 1 um in from the left edge, so the sense node's via stack and the pd wire
# keep a vss Metal4 line between them and the first column line.
proc draw_pixel {} {
    set saved_units [units]
    units microns
    set width 21.0
    set logic_x 1.0
    set comparator_x 1.0
    set sense_y 23.6

    set lines [draw_pixel_logic]
    set first_line [expr {$logic_x + [lindex [dict get $lines g0] 1] + 0.15}]
    set line_pitch [expr {[lindex [dict get $lines bl0] 1] - [lindex [dict get $lines g0] 1]}]

    # The sense node's vss stacks land on Metal4 between column lines
    set stacks {}
    foreach gap {1 5 8} {
        lappend stacks [front::snap [expr {$first_line + ($gap + 0.5) * $line_pitch}]]
    }
    set sense [draw_sense_node $stacks]
    set comparator [draw_comparator]
    load pixel

    # Metal2 tracks between the sense node and the logic, then the logic
    set channel_b {}
    for {set k 0} {$k < 5} {incr k} {
        lappend channel_b [front::snap [expr {$sense_y + [dict get $sense height] + 0.4 + 0.55 * $k}]]
    }
    set logic_y [front::snap [expr {[lindex $channel_b end] + 0.5}]]

    # PLACEMENT
    foreach {cell x y} [list comparator $comparator_x 0 sense_node 0 $sense_y pixel_logic $logic_x $logic_y] {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cell child 0 0 parent $x $y
    }
    set height [expr {$logic_y + [dict get $lines height]}]

    # RANGE INVERTER
    # Between the comparator's top well tap (vdd) and the sense node's bottom substrate tap
    # (vss). Drains on the left, so range comes in from the right.
    set x_inverter 6.0
    set inverter_p {w 0.3 l 0.13 topc 1 botc 0}
    set inverter_n {w 0.15 l 0.13 topc 0 botc 1}
    set p_dy [lindex [front::offset pixel XMrng_p lv_pmos $inverter_p D] 1]
    set n_dy [lindex [front::offset pixel XMrng_n lv_nmos $inverter_n D] 1]
    front::device pixel XMrng_p lv_pmos $inverter_p $x_inverter [expr {21.45 - $p_dy}]
    front::device pixel XMrng_n lv_nmos $inverter_n $x_inverter [expr {22.79 - $n_dy}]
    front::rect nwell [expr {$x_inverter - 0.8}] 21.0 [expr {$x_inverter + 0.9}] 22.05
    lassign [front::at pixel XMrng_p S] sx sy
    front::rect m1 [expr {$sx - 0.13}] 20.7 [expr {$sx + 0.13}] $sy
    lassign [front::at pixel XMrng_n S] sx sy
    front::rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$sense_y + 0.3}]
    front::rect m1 [expr {$x_inverter - 0.13}] [front::y pixel XMrng_p G] [expr {$x_inverter + 0.13}] [front::y pixel XMrng_n G]
    set drain_x [expr {$x_inverter - 0.6}]
    lassign [front::at pixel XMrng_p D] px py
    lassign [front::at pixel XMrng_n D] nx ny
    front::rect m1 [expr {$px - 0.13}] [expr {$py - 0.4}] [expr {$px + 0.13}] $py
    front::rect via1 [expr {$px - 0.1}] [expr {$py - 0.35}] [expr {$px + 0.1}] [expr {$py - 0.15}]
    front::rect m1 [expr {$nx - 0.13}] $ny [expr {$nx + 0.13}] [expr {$ny + 0.4}]
    front::rect via1 [expr {$nx - 0.1}] [expr {$ny + 0.15}] [expr {$nx + 0.1}] [expr {$ny + 0.35}]
    set p_via [expr {$py - 0.25}]
    set n_via [expr {$ny + 0.25}]
    front::rect m2 [expr {$px - 0.15}] [expr {$p_via - 0.15}] [expr {$px + 0.15}] [expr {$p_via + 0.15}]
    front::rect m2 [expr {$nx - 0.15}] [expr {$n_via - 0.15}] [expr {$nx + 0.15}] [expr {$n_via + 0.15}]
    front::wire m2 0.3 $px $p_via $drain_x $p_via $drain_x $n_via $nx $n_via
    set gate_y [expr {([front::y pixel XMrng_p G] + [front::y pixel XMrng_n G]) / 2.0}]
    set range_x [expr {$x_inverter + 0.85}]

    # CHANNEL UNDER THE SENSE NODE
    # Metal2 tracks: range and vss, range_b and rst_b, trip, vdd
    set track(range) 21.6
    set track(vss) 21.6
    set track(range_b) 22.15
    set track(rst_b) 22.15
    set track(trip) 22.7
    set track(vdd) 23.25
    set riser(rst_b) 16.9
    set riser(trip) 17.5
    set riser(vdd) [expr {$comparator_x + [lindex [dict get $comparator vdd] 0]}]
    set riser(en) 19.85
    set riser(vss) 20.45
    set drops [dict get $sense drops]

    front::wire m1 0.3 $x_inverter $gate_y $range_x $gate_y $range_x $track(range)
    front::via $range_x $track(range) 1 2
    front::wire m2 0.24 $range_x $track(range) [dict get $drops range] $track(range)
    front::wire m2 0.24 $drain_x $track(range_b) [dict get $drops range_b] $track(range_b)
    foreach net {range range_b rst_b vdd vss} {
        set x [dict get $drops $net]
        front::wire m3 0.28 $x [expr {$sense_y + 0.3}] $x $track($net)
        front::via $x $track($net) 2 3
    }
    front::wire m2 0.24 [dict get $drops rst_b] $track(rst_b) $riser(rst_b) $track(rst_b)
    front::wire m2 0.24 [dict get $drops vdd] $track(vdd) $riser(vdd) $track(vdd)
    front::wire m2 0.24 [dict get $drops vss] $track(vss) $riser(vss) $track(vss)
    set trip_x [expr {$comparator_x + [lindex [dict get $comparator trip] 0]}]
    set comparator_top [dict get $comparator height]
    front::wire m3 0.3 $trip_x $comparator_top $trip_x $track(trip)
    front::via $trip_x $track(trip) 2 3
    front::wire m2 0.24 $trip_x $track(trip) $riser(trip) $track(trip)
    foreach net {rst_b trip vdd vss} {
        front::via $riser($net) $track($net) 2 3
    }

    # RISERS TO THE LOGIC
    set en_y [lindex [dict get $comparator en] 1]
    set en_edge [expr {$comparator_x + [lindex [dict get $comparator en] 0]}]
    front::wire m2 0.28 $en_edge $en_y $riser(en) $en_y
    front::via $riser(en) $en_y 2 3
    set vss_y 7.0
    set vss_x [expr {$comparator_x + [lindex [dict get $comparator vss] 0]}]
    front::via $vss_x $vss_y 2 3
    front::wire m2 0.28 $vss_x $vss_y $riser(vss) $vss_y
    front::via $riser(vss) $vss_y 2 3
    set comparator_vdd [expr {[lindex [dict get $comparator vdd] 1] - 1}]
    set riser_bottom [list rst_b $track(rst_b) trip $track(trip) vdd $comparator_vdd en $en_y vss $vss_y]
    foreach net {en trip rst_b vdd vss} y $channel_b {
        set x_logic [expr {$logic_x + [lindex [dict get $lines $net] 1] + 0.1}]
        front::wire m3 0.3 $riser($net) [dict get $riser_bottom $net] $riser($net) $y
        front::via $riser($net) $y 2 3
        front::wire m2 0.24 $x_logic $y $riser($net) $y
        front::via $x_logic $y 2 3
        front::wire m3 0.2 $x_logic $y $x_logic [expr {$logic_y + 0.3}]
    }

    # SENSE NODE TO THE COMPARATOR
    # pd runs down the left edge on Metal4, away from the column lines, into the comparator's
    # inp wire. A vss Metal4 line stands between the node and the first column line.
    set pd_x [dict get $sense node]
    set inp_y [lindex [dict get $comparator inp] 1]
    front::wire m4 0.24 $pd_x $sense_y $pd_x $inp_y
    front::via $pd_x $inp_y 2 4
    front::wire m2 0.24 $pd_x $inp_y [expr {$comparator_x + 0.3}] $inp_y

    set shield_x [expr {$first_line - 0.66}]
    front::rect m4 [expr {$shield_x - 0.15}] 0 [expr {$shield_x + 0.15}] $logic_y
    set shield_y [expr {$sense_y + 3.0}]
    front::rect via3 [expr {$shield_x - 0.1}] [expr {$shield_y - 0.1}] [expr {$shield_x + 0.1}] [expr {$shield_y + 0.1}]
    front::rect m3 [expr {$shield_x - 0.19}] [expr {$shield_y - 0.19}] [expr {$shield_x + 0.19}] [expr {$shield_y + 0.19}]

    # The comparator's bottom substrate tap is carried to the edge, where it meets the top tap
    # of the pixel below instead of standing 0.15 um from it.
    set rail_end [expr {$comparator_x + [lindex [dict get $comparator vss] 0]}]
    front::rect m1 [expr {$comparator_x + 0.3}] 0 [expr {$rail_end + 0.3}] 0.3
    front::rect psd [expr {$comparator_x + 0.3}] 0 $rail_end 0.3

    # COLUMN LINES
    # Carried from the logic down to the bottom edge, so pixels in a column share them by abutment.
    foreach bit {0 1 2 3 4 5 6 7} {
        foreach kind {g bl} {
            lassign [dict get $lines $kind$bit] layer x1 y1 x2 y2
            front::rect m4 [expr {$logic_x + $x1}] 0 [expr {$logic_x + $x2}] [expr {$logic_y + 0.5}]
            front::pin $kind$bit m4 [expr {$logic_x + ($x1 + $x2) / 2.0}] 1.0
        }
    }

    # PORTS
    front::pin pd m4 $pd_x 15.0
    front::pin vbn m2 [expr {$comparator_x + 0.2}] [lindex [dict get $comparator vbn] 1]
    front::pin vref m1 [expr {$comparator_x + [lindex [dict get $comparator inm] 0] - 0.2}] [lindex [dict get $comparator inm] 1]
    front::pin vc m3 [dict get $drops vc] [expr {$sense_y + 0.3}]
    front::pin range m2 $range_x $track(range)
    front::pin vdd m3 $riser(vdd) 30.0
    front::pin vss m3 $riser(vss) 30.0
    foreach net {st_int rs q} {
        set x [expr {$logic_x + [lindex [dict get $lines $net] 1] + 0.1}]
        front::pin $net m3 $x [expr {$logic_y + 0.2}]
    }

    units {*}$saved_units
    return [dict create width $width height $height]
}
