source [file join [file dirname [info script]] front.tcl]
source [file join [file dirname [info script]] sense_node.tcl]
source [file join [file dirname [info script]] comparator.tcl]
source [file join [file dirname [info script]] pixel_logic.tcl]

# The pixel has two columns. On the left the sense node sits at the bottom and the comparator
# above it, both upside down, so that pd rises from the node to inp on a lane at the left edge
# and the sense node's drops and the comparator's en and trip all leave towards the middle. On
# the right the logic sits at the top, with the range inverter and the routing under it. Every
# vertical line is Metal4 over the full height, every horizontal line Metal5 above the end of
# the pd lane.
proc draw_pixel {} {
    set saved_units [units]
    units microns

    set sense_x 0.6
    set comparator_x [expr {$sense_x + 1.0}]
    set comparator_y 15.9
    set edge 0.2                  ;# vss Metal4 line at each side

    # Lines over the left column, in the sense node's x. vbn keeps its distance from the pd lane,
    # because the comparator alone gives pd 0.016 fF to vbn. st_int runs in the logic's lane
    # instead (st_int_lane), away from the sense node: over it, it coupled 0.59 fF to vbn beside
    # it and 0.26 fF to the bright range's added node, and its fall at the release moved the
    # released node by several millivolts.
    set over {shield 2.9 range 5.3 vc 6.5 vbn 10.4 vref 16.2}
    set st_int_lane 1.93

    set lines [draw_pixel_logic]
    set sense [draw_sense_node {9.5 11.0 12.5}]
    set comparator [draw_comparator [expr {$sense_x + [dict get $over vref] - $comparator_x}]]
    load pixel

    set sense_height [dict get $sense height]
    set comparator_height [dict get $comparator height]
    set core_height [expr {$comparator_y + $comparator_height}]
    set logic_x [expr {$comparator_x + [dict get $comparator width] - 0.25}]
    set logic_y [front::snap [expr {$core_height - [dict get $lines height]}]]
    # The edge lines of two pixels touch and make one line 0.4 um wide, which needs 0.24 um to bl7.
    set width [front::snap [expr {$logic_x + [lindex [dict get $lines bl7] 3] + 0.265 + $edge}]]

    # The pitch is square, so the array samples the image alike in both directions. The band
    # above the logic holds only the vertical lines.
    set height [expr {max($width, $core_height)}]
    foreach {net x} $over {
        set line($net) [expr {$sense_x + $x}]
    }

    # PLACEMENT
    box values ${sense_x}um 0um ${sense_x}um 0um
    getcell sense_node v child 0 $sense_height parent $sense_x 0
    box values ${comparator_x}um ${comparator_y}um ${comparator_x}um ${comparator_y}um
    getcell comparator v child 0 $comparator_height parent $comparator_x $comparator_y
    box values ${logic_x}um ${logic_y}um ${logic_x}um ${logic_y}um
    getcell pixel_logic child 0 0 parent $logic_x $logic_y
    select clear

    # The wells of the comparator and the latch stand 0.45 um apart, so they are joined.
    front::rect nwell [expr {$comparator_x + [dict get $comparator width] - 0.1}] \
        [expr {$logic_y + 7.94}] [expr {$logic_x + 0.8}] [expr {$comparator_y + 8.32}]

    # COLUMN LINES
    foreach bit {0 1 2 3 4 5 6 7} {
        foreach kind {g bl} {
            lassign [dict get $lines $kind$bit] layer x1 y1 x2 y2
            front::rect m4 [expr {$logic_x + $x1}] 0 [expr {$logic_x + $x2}] $height
            front::pin $kind$bit m4 [expr {$logic_x + ($x1 + $x2) / 2.0}] 1.0
        }
    }

    # SHARED LINES OVER THE SENSE NODE AND THE COMPARATOR
    foreach {net x} $over {
        front::rect m4 [expr {$line($net) - 0.15}] 0 [expr {$line($net) + 0.15}] $height
        if {$net ne "shield"} {
            front::pin $net m4 $line($net) 1.0
        }
    }
    front::rect m4 0 0 $edge $height
    front::rect m4 [expr {$width - $edge}] 0 $width $height

    # The shield line is tied to the vss strip over the sense node's contacts.
    set tie_y [expr {$sense_height - 4.5}]
    front::via $line(shield) $tie_y 3 4

    # SENSE NODE TO THE COMPARATOR
    # pd leaves the node's stack on the sense node's lane and rises beside the comparator into
    # its inp wire. The edge line keeps the neighbouring pixel's lines off the lane. Above the
    # sense node the lane is carried on Metal5, where it sees the edge line only across a
    # level: on Metal4 alongside it the lane gave pd 0.8 fF more.
    set pd_x [expr {$sense_x + [dict get $sense node]}]
    set inp_y [expr {$comparator_y + $comparator_height - [lindex [dict get $comparator inp] 1]}]
    set lift_y [expr {$sense_height + 0.25}]
    front::wire m4 0.24 $pd_x [expr {$sense_height - 0.2}] $pd_x $lift_y
    front::via $pd_x $lift_y 4 5
    front::wire m5 0.2 $pd_x $lift_y $pd_x $inp_y

    # A vss Metal5 strip between the lane and the left edge, tied to the edge line. Without it the
    # left neighbour's bl7 gave pd 0.036 fF across the edge.
    set strip_left [expr {$edge / 2.0 - 0.1}]
    set strip_right [expr {$pd_x - 0.1 - 0.9}]
    front::rect m5 $strip_left [expr {$lift_y - 0.5}] $strip_right [expr {$inp_y + 0.5}]
    pixel_cut via4 [expr {$edge / 2.0}] [expr {($lift_y + $inp_y) / 2.0}]
    front::via $pd_x $inp_y 2 5
    front::wire m2 0.24 $pd_x $inp_y [expr {$comparator_x + 0.3}] $inp_y
    front::pin pd m5 $pd_x 22.0

    # vbn lands on the comparator's bias wire
    set vbn_y [expr {$comparator_y + $comparator_height - [lindex [dict get $comparator vbn] 1]}]
    front::via $line(vbn) $vbn_y 2 4

    # CHANNEL UNDER THE COMPARATOR
    # en and trip come down from the comparator and run on Metal2 into the bottom of the latch,
    # where no Metal2 runs.
    set track(en) 15.85
    set track(trip) 15.4
    foreach net {en trip} {
        set riser($net) [expr {$comparator_x + [lindex [dict get $comparator $net] 0]}]
        set landing [expr {$logic_x + [lindex [dict get $lines $net] 1] + 0.1}]
        front::wire m3 0.3 $riser($net) $comparator_y $riser($net) $track($net)
        front::wire m2 0.24 $riser($net) $track($net) $landing $track($net)
        front::rect m3 [expr {$landing - 0.15}] [expr {$track($net) - 0.15}] \
            [expr {$landing + 0.15}] [expr {$track($net) + 0.15}]
        pixel_cut via2 $landing $track($net)
    }
    pixel_cut via2 $riser(en) $track(en)
    pixel_cut via2 $riser(trip) $track(trip)

    # TRACKS OVER THE TOP OF THE SENSE NODE
    # The sense node's drops end at its top edge. Metal2 tracks between the gate capacitor's vdd
    # bar and the substrate tap row take them to the lines on the left and to the logic on the
    # right.
    lassign [dict get $sense bar] bar_end bar_local
    set bar_y [expr {$sense_height - $bar_local}]
    set row 0
    foreach net {range vc rst_b range_b} {
        set track($net) [expr {$bar_y + 0.52 + 0.45 * $row}]
        incr row
    }
    set track(vss) $track(vc)
    set track(vdd) $bar_y
    foreach net {vdd range range_b rst_b vc vss} {
        set drop($net) [expr {$sense_x + [dict get $sense drops $net]}]
    }
    foreach net {range range_b rst_b vc vss} {
        pixel_cut via2 $drop($net) $track($net)
    }

    # range lands on a Metal4 stub beside its line and reaches the line through Metal5 above the
    # sense node, so the line joins the range gates only once Metal5 is made. Landed on the line,
    # the gates failed the kit's antenna rule Ant.b (ratio 316 against 200, now 180).
    set jump(x) [expr {$line(range) + 0.6}]
    set jump(y) [expr {$sense_height + 0.6}]
    set stack(vc) $line(vc)
    set stack(range) $jump(x)
    foreach net {range vc} {
        set x $stack($net)
        pixel_cut via2 $x $track($net)
        front::rect m3 [expr {$x - 0.19}] [expr {$track($net) - 0.19}] \
            [expr {$x + 0.19}] [expr {$track($net) + 0.19}]
        pixel_cut via3 $x $track($net)
    }
    front::wire m4 0.3 $jump(x) $track(range) $jump(x) $jump(y)
    front::via $jump(x) $jump(y) 4 5
    front::wire m5 0.38 $jump(x) $jump(y) $line(range) $jump(y)
    pixel_cut via4 $line(range) $jump(y)
    front::wire m2 0.24 $line(vc) $track(vc) $drop(vc) $track(vc)

    # logic pins, carried down in Metal3 to their tracks
    foreach net {rst_b vss vdd} {
        set pin($net) [expr {$logic_x + [lindex [dict get $lines $net] 1] + 0.1}]
        front::wire m3 0.3 $pin($net) $track($net) $pin($net) [expr {$logic_y + 0.3}]
        pixel_cut via2 $pin($net) $track($net)
    }

    # ST_INT
    # Its line runs in the logic's lane, between the rs and vdd pads and g0, and meets the latch's
    # pin through a Metal2 jog under the range inverter, where no Metal2 or Metal3 runs.
    set line(st_int) [expr {$logic_x + $st_int_lane}]
    set pin(st_int) [expr {$logic_x + [lindex [dict get $lines st_int] 1] + 0.1}]
    set jog_y 6.0
    front::rect m4 [expr {$line(st_int) - 0.15}] 0 [expr {$line(st_int) + 0.15}] $height
    front::pin st_int m4 $line(st_int) 1.0
    front::via $line(st_int) $jog_y 2 4
    front::wire m2 0.24 $line(st_int) $jog_y $pin(st_int) $jog_y
    front::via $pin(st_int) $jog_y 2 3
    front::wire m3 0.3 $pin(st_int) $jog_y $pin(st_int) [expr {$logic_y + 0.3}]
    front::wire m2 0.24 $drop(rst_b) $track(rst_b) $pin(rst_b) $track(rst_b)
    front::wire m2 0.24 $drop(vss) $track(vss) $pin(vss) $track(vss)
    front::wire m2 0.3 [expr {$sense_x + $bar_end}] $track(vdd) $pin(vdd) $track(vdd)

    # The comparator's vdd rail comes down to the vdd bar.
    set rail_x [expr {$comparator_x + [lindex [dict get $comparator vdd] 0]}]
    set rail_y [expr {$comparator_y + $comparator_height - [lindex [dict get $comparator vdd] 1]}]
    front::wire m3 0.3 $rail_x $rail_y $rail_x $track(vdd)
    pixel_cut via2 $rail_x $track(vdd)

    # RANGE INVERTER
    # Under the tracks, pmos above nmos, drains on the left. The drains rise to range_b, the gate
    # to range and the nmos source to vss; the pmos source meets the vdd bar directly.
    set x_inverter [expr {$logic_x + 1.6}]
    set inverter_p {w 0.3 l 0.13 topc 0 botc 1}
    set inverter_n {w 0.15 l 0.13 topc 1 botc 0}
    set p_dy [lindex [front::offset pixel XMrng_p lv_pmos $inverter_p D] 1]
    set n_dy [lindex [front::offset pixel XMrng_n lv_nmos $inverter_n D] 1]
    set p_y [expr {$track(vdd) - 0.95}]
    set n_y [expr {$p_y - 1.45}]
    front::device pixel XMrng_p lv_pmos $inverter_p $x_inverter [expr {$p_y - $p_dy}]
    front::device pixel XMrng_n lv_nmos $inverter_n $x_inverter [expr {$n_y - $n_dy}]
    front::rect m1 [expr {$x_inverter - 0.13}] [front::y pixel XMrng_n G] \
        [expr {$x_inverter + 0.13}] [front::y pixel XMrng_p G]

    # pmos source and well tap to vdd
    lassign [front::at pixel XMrng_p S] sx sy
    set tap_x [expr {$sx + 0.75}]
    front::rect nwell [expr {$x_inverter - 0.85}] [expr {$p_y - 0.65}] \
        [expr {$tap_x + 0.45}] [expr {$p_y + 0.75}]
    front::rect nsd [expr {$tap_x - 0.2}] [expr {$p_y - 0.2}] [expr {$tap_x + 0.2}] [expr {$p_y + 0.2}]
    front::rect nsc [expr {$tap_x - 0.08}] [expr {$p_y - 0.08}] [expr {$tap_x + 0.08}] [expr {$p_y + 0.08}]
    front::rect m1 [expr {$sx - 0.13}] [expr {$p_y - 0.08}] [expr {$tap_x + 0.13}] [expr {$p_y + 0.08}]
    front::rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] [expr {$track(vdd) + 0.15}]
    pixel_cut via1 $sx $track(vdd)

    # nmos source to vss, beside the well
    lassign [front::at pixel XMrng_n S] sx sy
    set source_x [expr {$x_inverter + 0.8}]
    set source_y [expr {$sy - 0.55}]
    front::rect m1 [expr {$sx - 0.13}] [expr {$source_y - 0.13}] [expr {$sx + 0.13}] $sy
    front::wire m1 0.26 $sx $source_y $source_x $source_y
    front::via $source_x $source_y 1 3
    front::wire m3 0.3 $source_x $source_y $source_x $track(vss)
    pixel_cut via2 $source_x $track(vss)

    # drains to range_b, each leaving away from the gate contacts
    lassign [front::at pixel XMrng_p D] px py
    lassign [front::at pixel XMrng_n D] nx ny
    set drain_x [expr {$x_inverter - 0.6}]
    set p_via [expr {$py + 0.25}]
    set n_via [expr {$ny - 0.25}]
    front::rect m1 [expr {$px - 0.13}] $py [expr {$px + 0.13}] [expr {$p_via + 0.15}]
    front::rect m1 [expr {$nx - 0.13}] [expr {$n_via - 0.15}] [expr {$nx + 0.13}] $ny
    pixel_cut via1 $px $p_via
    pixel_cut via1 $nx $n_via
    front::wire m2 0.3 $px $p_via $drain_x $p_via $drain_x $n_via $nx $n_via
    front::via $drain_x $p_via 2 3
    front::wire m3 0.3 $drain_x $p_via $drain_x $track(range_b)
    pixel_cut via2 $drain_x $track(range_b)
    front::wire m2 0.24 $drop(range_b) $track(range_b) $drain_x $track(range_b)

    # gate to range
    set gate_x [expr {$x_inverter + 1.5}]
    set gate_y [expr {([front::y pixel XMrng_p G] + [front::y pixel XMrng_n G]) / 2.0}]
    front::wire m1 0.26 $x_inverter $gate_y $gate_x $gate_y
    front::via $gate_x $gate_y 1 3
    front::wire m3 0.3 $gate_x $gate_y $gate_x $track(range)
    pixel_cut via2 $gate_x $track(range)
    front::wire m2 0.24 $jump(x) $track(range) $gate_x $track(range)

    # HORIZONTAL LINES
    # Metal5 above the end of the pd lane, over the comparator's tail and the memory bits
    set band(vdd) {30.8 31.8}
    set band(vss) {32.3 33.3}
    set band(rs) {33.8 34.2}
    foreach net {vdd vss rs} {
        lassign $band($net) y1 y2
        front::rect m5 0 $y1 $width $y2
        set middle($net) [expr {($y1 + $y2) / 2.0}]
        front::pin $net m5 10.0 $middle($net)
    }
    # The cuts on the two edge lines sit at different heights, because the lines of neighbouring
    # pixels touch.
    lassign $band(vss) y1 y2
    foreach x [list [expr {$edge / 2.0}] $line(shield) [expr {$width - $edge / 2.0}]] \
            y [list [expr {$y1 + 0.25}] $middle(vss) [expr {$y2 - 0.25}]] {
        pixel_cut via4 $x $y
    }
    front::via $rail_x [expr {$y1 + 0.2}] 3 5

    # The logic's rs and vdd lanes rise to their lines through narrow Metal4 pads.
    foreach {net lane} {rs 0.45 vdd 1.35} {
        set x [expr {$logic_x + $lane}]
        front::rect m4 [expr {$x - 0.1}] [expr {$middle($net) - 0.36}] \
            [expr {$x + 0.1}] [expr {$middle($net) + 0.36}]
        pixel_cut via3 $x $middle($net)
        pixel_cut via4 $x $middle($net)
    }

    # q carries a label, because the benches set and save it
    set x [expr {$logic_x + [lindex [dict get $lines q] 1] + 0.1}]
    front::pin q m3 $x [expr {$logic_y + 0.2}]

    units {*}$saved_units
    return [dict create width $width height $height]
}

# A single cut of the given via layer at (x, y), on metal that is already there. Metal2 runs
# horizontally here, so a cut on it gets end caps along x.
proc pixel_cut {layer x y} {
    if {$layer in {via1 via2}} {
        front::rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    front::rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
