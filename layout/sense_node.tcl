source [file join [file dirname [info script]] front.tcl]

# The capacitor array is 4 x 3 units. Its plates are TopMetal1 strips of the kit's minimum
# width, at least 2.15 um apart where unlike. Column 0, row 1 holds no unit: the node's via
# stack goes down there, at the cell's left edge, and the two low-range units sit beside it in
# the middle of the array. The array stands 1 um in from the edge, so the node's wire runs down
# a lane that no Metal5 covers. The Metal5 bottom plates form one vss plane, which shields the
# node's TopMetal1 from the column lines on Metal4.
proc draw_sense_node {{vss_stacks {5.0 9.0 13.0}}} {
    set unit 2.0                  ;# cmim side, low range and added alike
    set slot 2.55                 ;# array cell, sized for a larger unit
    set mcap_width 4.6             ;# XMcap finger, five fingers
    set mcap_length 2.08
    set strip {
        XMrst   {w 0.15 l 0.5}
        XMdummy {w 0.15 l 0.22}
        XMrange {w 0.15 l 2}
        XMpark  {w 0.15 l 0.13}
    }
    set inverter {
        XMinv_p lv_pmos {w 0.3 l 0.13 botc 0} 8.6
        XMinv_n lv_nmos {w 0.15 l 0.13 botc 0} 11.2
    }

    set cell sense_node
    set saved_units [units]
    units microns
    set drops [list vdd 12.0 range 12.6 range_b 13.2 rst_b 13.8 vc 14.4 vss 15.0]
    set top_half [expr {$slot / 2.0 - 0.2}]
    set plate_half 0.82           ;# TopMetal1 strips at the kit's minimum width
    set shift 1.0                 ;# array right of the node's lane
    set lane_x 0.6
    set half_plate [expr {$slot / 2.0 + 0.6}]
    set pitch [expr {2 * $top_half + 1.64}]
    set row_pitch [expr {$pitch + 1.0}]    ;# rows further apart: sidewall from the node's plates to the added ones
    load $cell

    # CAPACITOR ARRAY
    set rows {
        {add add add add}
        {hole low low add}
        {add add add add}
    }
    set low_index 0
    set add_index 0
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set x [expr {$half_plate + $shift + $column * $pitch}]
            set y [expr {$half_plate + $row * $row_pitch}]
            switch [lindex $rows $row $column] {
                low {
                    incr low_index
                    front::device $cell XClow$low_index cmim [list w $unit l $unit] $x $y
                }
                add {
                    incr add_index
                    front::device $cell XCadd$add_index cmim [list w $unit l $unit] $x $y
                }
            }
        }
    }
    set width [expr {2 * $half_plate + 3 * $pitch + $shift}]
    set height [expr {2 * $half_plate + 2 * $row_pitch}]
    set node_x $half_plate
    set node_y [expr {$half_plate + $row_pitch}]

    # vss plane on Metal5, open over the node's lane and around its stack
    # The opening reaches nearly to the added plates above and below: the fringe from the stack
    # and the node's plate to a nearer edge of the plane cost 0.3 fF.
    set plane_left [expr {$shift + $half_plate - 1.6}]
    front::rect m5 $plane_left 0 $width [expr {$node_y - 2.6}]
    front::rect m5 $plane_left [expr {$node_y + 2.6}] $width $height
    front::rect m5 [expr {$node_x + 1.02}] 0 $width $height

    # low-range plates and the node's landing
    front::rect m6 [expr {$node_x - $plate_half}] [expr {$node_y - $plate_half}] \
        [expr {$node_x + $shift + 2 * $pitch + $plate_half}] [expr {$node_y + $plate_half}]
    front::via $node_x $node_y 2 6

    # added plates: bottom row, top row, right column, and a landing above the array
    set left [expr {$half_plate + $shift - $plate_half}]
    set right [expr {$half_plate + $shift + 3 * $pitch + $plate_half}]
    front::rect m6 $left [expr {$half_plate - $plate_half}] $right [expr {$half_plate + $plate_half}]
    front::rect m6 $left [expr {$height - $half_plate - $plate_half}] $right [expr {$height - $half_plate + $plate_half}]
    front::rect m6 [expr {$right - 2 * $plate_half}] [expr {$half_plate - $plate_half}] $right [expr {$height - $half_plate + $plate_half}]
    set add_y [expr {$height + 1.02}]
    front::rect m6 $left [expr {$height - $half_plate}] [expr {$left + 2 * $plate_half}] [expr {$add_y + 0.82}]
    front::via $node_x $add_y 2 6

    # PMOS STRIP
    # One diffusion, vc | Mrst | node | Mdummy | node | Mrange | add | Mpark | vc, so the node has
    # two contacts side by side and no other net between them.
    set row_y [expr {$node_y + 0.5}]
    set contact_y [expr {$row_y + 0.25}]
    set contact 2.7
    foreach {name params} $strip {
        set params [dict merge $params {botc 0}]
        lassign [front::offset $cell $name lv_pmos $params D] dx dy
        set centre [expr {$contact - $dx}]
        front::device $cell $name lv_pmos $params $centre [expr {$contact_y - $dy}]
        set contact [expr {$centre - $dx}]
    }
    foreach {name kind params x} $inverter {
        set dy [lindex [front::offset $cell $name $kind $params D] 1]
        front::device $cell $name $kind $params $x [expr {$contact_y - $dy}]
    }

    # node: both contacts of the dummy, the reset switch and the range switch
    front::down $cell XMrst S [expr {[front::y $cell XMrst S] - $row_y}]
    set c2 [front::down $cell XMdummy S [expr {[front::y $cell XMdummy S] - $row_y}]]
    front::wire m2 0.38 $node_x $node_y $node_x $row_y
    front::wire m2 0.3 $node_x $row_y [lindex $c2 0] $row_y

    # vc: outer contacts of the strip, on a row below the node
    set vc_y [expr {$row_y - 0.8}]
    set vc_left [front::down $cell XMrst D [expr {[front::y $cell XMrst D] - $vc_y}]]
    front::down $cell XMpark S [expr {[front::y $cell XMpark S] - $vc_y}]
    front::wire m2 0.28 {*}$vc_left [dict get $drops vc] $vc_y

    # add: between the range and park switches
    set add_contact [front::down $cell XMrange S [expr {[front::y $cell XMrange S] - $row_y}]]

    # rst: inverter drains, up to the dummy's gate track
    set tracks [list rst [expr {$row_y + 1.26}] rst_b [expr {$row_y + 1.81}] \
        range_b [expr {$row_y + 2.36}] range [expr {$row_y + 2.91}]]
    set track_width 0.24
    foreach name {XMinv_p XMinv_n} {
        set drain [front::down $cell $name D [expr {[front::y $cell $name D] - $row_y}]]
        front::via {*}$drain 2 3
        front::wire m3 0.3 {*}$drain [lindex $drain 0] [dict get $tracks rst]
        front::via [lindex $drain 0] [dict get $tracks rst] 2 3
    }

    # inverter sources to their taps
    set ntap_x 9.55
    set ptap_x 12.05
    set tap_y [expr {$row_y + 0.36}]
    front::wire m1 0.16 {*}[front::at $cell XMinv_p S] $ntap_x [front::y $cell XMinv_p S]
    front::wire m1 0.16 {*}[front::at $cell XMinv_n S] $ptap_x [front::y $cell XMinv_n S]
    foreach {diffusion contact_type x} [list nsd nsc $ntap_x psd psc $ptap_x] {
        front::rect $diffusion [expr {$x - 0.2}] [expr {$tap_y - 0.5}] [expr {$x + 0.2}] [expr {$tap_y + 0.5}]
        front::rect $contact_type [expr {$x - 0.08}] [expr {$tap_y - 0.4}] [expr {$x + 0.08}] [expr {$tap_y - 0.24}]
        front::rect $contact_type [expr {$x - 0.08}] [expr {$tap_y + 0.1}] [expr {$x + 0.08}] [expr {$tap_y + 0.26}]
        front::rect m1 [expr {$x - 0.13}] [expr {$tap_y - 0.45}] [expr {$x + 0.13}] [expr {$tap_y + 0.45}]
    }
    front::rect nwell 2.2 [expr {$row_y - 0.39}] 10.0 [expr {$row_y + 1.11}]

    # GATE TRACKS
    set gate_nets {XMrst rst_b XMdummy rst XMrange range_b XMpark range XMinv_p rst_b XMinv_n rst_b}
    set ends {}
    foreach {name net} $gate_nets {
        set track [dict get $tracks $net]
        set gate [front::up $cell $name G [expr {$track - [front::y $cell $name G]}]]
        dict lappend ends $net [lindex $gate 0]
    }
    dict lappend ends rst [front::x $cell XMinv_p D] [front::x $cell XMinv_n D]
    foreach net {rst_b range_b range} {dict lappend ends $net [dict get $drops $net]}
    foreach {net track} $tracks {
        set xs [lsort -real [dict get $ends $net]]
        front::wire m2 $track_width [lindex $xs 0] $track [lindex $xs end] $track
    }

    # BRIGHT-RANGE GATE CAPACITOR
    # Gates joined by a poly strap over their heads, sources and drains at vdd
    set mcap_x 8.7
    set mcap_y 3.2
    front::device $cell XMcap lv_nmos [list w $mcap_width l $mcap_length nf 5 botc 0] $mcap_x $mcap_y
    set heads {}
    for {set i 0} {$i < 5} {incr i} {lappend heads [front::x $cell XMcap G$i]}
    set head_y [front::y $cell XMcap G0]
    front::rect poly [lindex $heads 0] [expr {$head_y - 0.15}] [lindex $heads end] [expr {$head_y + 0.15}]
    set bars {}
    foreach label {D0 S1 D2 S3 D4 S4} {
        set x [front::x $cell XMcap $label]
        lappend bars $x
        front::rect via1 [expr {$x - 0.1}] [expr {$mcap_y - 0.1}] [expr {$x + 0.1}] [expr {$mcap_y + 0.1}]
    }
    front::wire m2 0.3 [expr {[lindex $bars 0] - 0.05}] $mcap_y [expr {[lindex $bars end] + 0.05}] $mcap_y

    # add to the gate strap, across the vc row in Metal3
    set jump_y [expr {$head_y + 0.1}]
    set add_x [lindex $add_contact 0]
    front::rect m1 [expr {$add_x - 0.15}] [expr {$head_y - 0.08}] [expr {$add_x + 0.15}] [expr {$jump_y + 0.15}]
    front::via $add_x $jump_y 1 3
    front::wire m3 0.3 $add_x $jump_y {*}$add_contact
    front::via {*}$add_contact 2 3

    # add up to its landing above the array
    set add_track [expr {$row_y + 3.46}]
    front::wire m3 0.3 {*}$add_contact $add_x $add_track
    front::via $add_x $add_track 2 3
    front::wire m2 0.3 $add_x $add_track $node_x $add_track $node_x $add_y

    # PORTS
    # Every port but the node drops in Metal3 to the bottom edge, at the right.
    set vss_y [expr {$height + 0.72}]
    set drop_tops [list vdd [expr {$row_y + 0.71}] range [dict get $tracks range] range_b [dict get $tracks range_b] \
        rst_b [dict get $tracks rst_b] vc $vc_y vss $vss_y]
    foreach net {rst_b range_b range} {
        front::via [dict get $drops $net] [dict get $tracks $net] 2 3
    }
    front::via [dict get $drops vc] $vc_y 2 3
    foreach {net x} $drops {
        front::wire m3 0.28 $x 0.14 $x [dict get $drop_tops $net]
        front::pin $net m3 $x 0.3
    }

    # vdd: well tap and gate capacitor
    set vdd_x [dict get $drops vdd]
    set vdd_y [expr {$row_y + 0.71}]
    front::via $ntap_x $vdd_y 1 2
    front::wire m2 0.3 $ntap_x $vdd_y $vdd_x $vdd_y
    front::via $vdd_x $vdd_y 2 3
    front::via $vdd_x $mcap_y 2 3

    # vss: substrate taps and the Metal5 plane, which grows above the array for its vias
    set vss_x [dict get $drops vss]
    front::tap ptap 2.6 $vss_x 0.3
    front::via $vss_x 0.3 1 3
    front::wire m1 0.26 $ptap_x $tap_y $vss_x $tap_y
    front::via $vss_x $tap_y 1 3
    front::rect m5 3.6 [expr {$height - 0.1}] $width [expr {$height + 1.12}]
    foreach x $vss_stacks {
        front::via $x $vss_y 3 5
    }
    front::wire m3 0.3 [lindex $vss_stacks 0] $vss_y $vss_x $vss_y

    # NODE SHIELD
    # vss Metal3 over the strip's node contacts, which lie under the first column lines. The
    # node leaves on Metal4 through the hole to a lane at the left edge that no Metal5 covers:
    # under the plane the wire had three times the capacitance to vss. The pixel puts a vss
    # Metal4 line between the lane and the column lines, and the strip at x 2.3 to 2.8 takes it.
    front::wire m4 0.24 $node_x $node_y $lane_x $node_y $lane_x 0
    front::rect m3 2.3 0 2.8 [expr {$node_y - 0.44}]
    front::rect m3 2.45 [expr {$node_y - 0.49}] 4.75 [expr {$row_y + 1.16}]
    front::via 2.65 0.3 1 3
    front::pin node m4 $lane_x 0.3

    units {*}$saved_units
    return [dict create width $width height [expr {$add_y + 0.82}] node $lane_x drops $drops \
        shield [list 2.3 0 2.8 [expr {$node_y - 0.44}]] \
        bar [list [expr {[lindex $bars end] + 0.05}] $mcap_y]]
}
