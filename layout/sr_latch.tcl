source [file join [file dirname [info script]] logic_parts.tcl]

# The latch is 19.3 um by 11.1 um. Every pin is a Metal3 line that ends at the top edge.
proc draw_sr_latch {} {
    # Drawn once per session, since the pixel and pixel_logic both ask for it.
    global logic_drawn
    if {[info exists logic_drawn(sr_latch)]} {
        return
    }
    set logic_drawn(sr_latch) 1
    set saved_units [units]
    units microns
    set n15 [logic_device nmos 0.15 0.13 bottom]
    set n30 [logic_device nmos 0.3 0.13 bottom]
    set n60 [logic_device nmos 0.6 0.13 bottom]
    set p15 [logic_device pmos 0.15 0.13 top]
    set p30 [logic_device pmos 0.3 0.13 top]
    set p60 [logic_device pmos 0.6 0.13 top]
    set n15_bare [logic_device nmos 0.15 0.13 none]
    set p30_bare [logic_device pmos 0.3 0.13 none]
    set capacitor [logic_device nmos 1.7 1 top]
    set start_capacitor [logic_device nmos 1.7 1.5 top]
    set limiter [logic_device nmos 0.15 8 bottom]
    load sr_latch

    set width 19.3
    set height 11.1

    # Rows, bottom up: limiter gate rail (vdd), limiters, tier rail (vss), gate capacitors,
    # nmos gate tracks, nmos, vss rail, lane, vdd rail, pmos, pmos gate tracks
    set y_limiter_gate 0.25
    set y_limiter 0.72
    set y_tier 1.35
    set y_capacitor 2.7
    set y_n 6.4
    set y_vss 7.05
    set y_lane 7.55
    set y_vdd 8.05
    set y_p 8.65
    set track(b4) 4.2
    set track(b3) 4.62
    set track(b2) 5.04
    set track(b1) 5.46
    set track(t1) 9.45
    set track(t2) 9.87
    set track(t3) 10.29
    set track(t4) 10.71

    # Groups from left to right: start detector, write drivers, NOR latch with enable and reset,
    # trip detector. The trip detector is the start detector mirrored, so x_trip is its right end.
    set x_start 0.5
    set x_write 5.15
    set x_nor 8.21
    set x_trip 18.71

    # DEVICES
    # start detector: limiter switch, inverters, NAND
    logic_place $n15 [expr {$x_start + 0.285}] $y_n
    logic_place $n15_bare [expr {$x_start + 1.365}] $y_n
    logic_place $n15 [expr {$x_start + 1.935}] $y_n
    foreach offset {3.375 3.885} {logic_place $n30 [expr {$x_start + $offset}] $y_n}
    logic_place $p15 [expr {$x_start + 0.285}] $y_p
    logic_place $p30_bare [expr {$x_start + 1.335}] $y_p
    foreach offset {1.845 2.865 3.375} {logic_place $p30 [expr {$x_start + $offset}] $y_p}

    # write drivers
    logic_place $n30 [expr {$x_write + 0.255}] $y_n
    foreach offset {1.785 2.295} {logic_place $n60 [expr {$x_write + $offset}] $y_n}
    foreach offset {0.765 1.275 1.785} {logic_place $p60 [expr {$x_write + $offset}] $y_p}

    # NOR latch, enable and reset
    foreach offset {0.285 0.855 2.325 2.895 3.465 4.995 5.565} {
        logic_place $n15 [expr {$x_nor + $offset}] $y_n
    }
    foreach offset {0.825 1.335 1.845 2.355 4.005 4.515 5.025} {
        logic_place $p30 [expr {$x_nor + $offset}] $y_p
    }

    # trip detector
    foreach offset {0.285 1.935} {logic_place $n15 [expr {$x_trip - $offset}] $y_n}
    logic_place $n15_bare [expr {$x_trip - 1.365}] $y_n
    foreach offset {3.375 3.885} {logic_place $n30 [expr {$x_trip - $offset}] $y_n}
    logic_place $p15 [expr {$x_trip - 0.285}] $y_p
    logic_place $p30_bare [expr {$x_trip - 1.335}] $y_p
    foreach offset {1.845 2.865 3.375} {logic_place $p30 [expr {$x_trip - $offset}] $y_p}

    # gate capacitors and limiters
    logic_place $start_capacitor 1.32 $y_capacitor
    logic_place $capacitor 18.14 $y_capacitor
    logic_place $limiter [expr {$x_start + 4.22}] $y_limiter
    logic_place $limiter [expr {$x_trip - 4.22}] $y_limiter

    # WELL, TIES AND RAILS
    logic_rect nwell 0 [expr {$y_p - 0.61}] $width $height
    foreach x {4.9 7.98 14.28} {
        logic_box nsd $x $y_p 0.4 0.4
        logic_box nsc $x $y_p 0.16 0.16
        logic_box m1 $x $y_p 0.26 0.16
    }
    logic_tap psd 0 $width $y_tier
    logic_hwire m1 0 $width $y_tier 0.3
    logic_hwire m1 0 $width $y_limiter_gate 0.3
    logic_hwire m2 0 $width $y_vss 0.3
    logic_hwire m2 0 $width $y_vdd 0.3

    # SUPPLY STUBS
    # Stubs beside the slow-node contacts in the lane end in flat vias to leave room for them.
    set flat {2.09 2.15 17.06 17.12}
    foreach x {2.15 4.64 5.15 7.70 8.21 9.35 10.25 11.39 12.92 14.06 14.57 17.06} {
        logic_vwire m1 $x $y_n $y_vss 0.16
        logic_via 1 $x $y_vss [expr {$x in $flat ? "h" : "v"}] h
    }
    foreach x {1.07 2.09 3.11 4.13 4.9 6.17 7.19 7.98 9.80 12.47 14.28 15.08 16.10 17.12 18.14} {
        logic_vwire m1 $x $y_p $y_vdd 0.16
        logic_via 1 $x $y_vdd [expr {$x in $flat ? "h" : "v"}] h
    }
    foreach x {8.94 10.27} {
        logic_vwire m1 $x $y_limiter $y_tier 0.16
    }
    foreach x {0.38 2.26 17.45 18.83} {
        logic_vwire m1 $x [expr {$y_capacitor - 0.7}] $y_tier 0.26
    }

    # INNER NODES
    # st_nand, q_nand, q_mid, qb_mid and rst_mid have no wire: pads widened to the Metal1 area.
    foreach x {4.13 15.08} {
        logic_rect m1 [expr {$x - 0.13}] [expr {$y_n - 0.08}] [expr {$x + 0.13}] [expr {$y_n + 0.27}]
    }
    foreach x {9.29 10.31 12.98} {
        logic_rect m1 [expr {$x - 0.13}] [expr {$y_p - 0.27}] [expr {$x + 0.13}] [expr {$y_p + 0.08}]
    }
    # The limiter ends (st_lim, q_lim) are widened the same way under their stacks.
    foreach {x y} [list 1.07 $y_n 18.14 $y_n 0.5 $y_limiter 18.71 $y_limiter] {
        logic_rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.27}]
    }

    # OUTPUT LINKS
    foreach x {0.5 1.58 3.62 5.66 6.68 8.78 10.82 11.96 13.49 15.59 17.63 18.71} {
        logic_vwire m1 $x $y_n $y_p 0.16
    }
    # st_late_b and q_late_b step by 0.12 um between the rows.
    logic_rect m1 2.52 $y_n 2.80 $y_p
    logic_rect m1 16.41 $y_n 16.69 $y_p

    # GATES ON THE TRACKS
    # Each gate contact drops to its net's track; each track runs over all of its contacts and lines.
    set top_gates {
        0.785 st_int 2.345 st_mid 3.365 st_int 3.875 st_late_b
        5.915 wr 6.425 st_pulse_b 6.935 q_pulse_b
        9.035 qb 9.545 st_int 10.055 trip 10.565 q 12.215 q_mid2 12.725 st_int 13.235 q_mid2
        15.335 q_late_b 15.845 q 16.865 q_mid2 18.425 q
    }
    set bottom_gates {
        0.785 st_int 2.435 st_mid 3.875 st_int 4.385 st_late_b
        5.405 wr 6.935 st_pulse_b 7.445 q_pulse_b
        8.495 st_int 9.065 qb 10.535 trip 11.105 q 11.675 q_mid2 13.205 q_mid2 13.775 st_int
        14.825 q_late_b 15.335 q 16.775 q_mid2 18.425 q
    }
    set top_track {
        st_late_b t1 wr t1 qb t1 q_late_b t1
        st_mid t2 st_pulse_b t2 q_pulse_b t2 trip t2 q_mid2 t2 st_int t3 q t4
    }
    set bottom_track {
        st_late_b b1 wr b1 q_pulse_b b1 qb b1 q_late_b b1
        st_mid b2 st_pulse_b b2 trip b2 q_mid2 b2 st_int b3 q b4
    }
    # Contacts of the 0.6 um write drivers sit 0.52 um from the gate centre, the others 0.37 um.
    set wide_gates {5.915 6.425 6.935 7.445}
    foreach {channel gates tracks sign} [list top $top_gates $top_track 1 bottom $bottom_gates $bottom_track -1] {
        foreach {x net} $gates {
            set reach [expr {[lsearch $wide_gates $x] >= 0 ? 0.52 : 0.37}]
            set y_gate [expr {($sign > 0 ? $y_p : $y_n) + $sign * $reach}]
            set y [set track([dict get $tracks $net])]
            logic_vwire m1 $x $y_gate $y 0.26
            logic_via 1 $x $y
            lappend span($channel,$net) $x
        }
    }

    # LINES
    # Metal3 line of each net: x, the tracks it joins, and the pads it is stacked on.
    set lines {
        st_slow 0.5 {capacitor} {n}
        st_lim 1.07 {limiter} {n}
        st_mid 2.09 {b2 t2} {}
        st_late_b 2.60 {b1 t1} {p}
        st_pulse_b 3.62 {b2 t2} {p}
        st_int 4.64 {b3 t3} {top}
        wr_b 5.66 {} {p top}
        wr 6.68 {b1 t1} {p top}
        q_pulse_b 7.19 {b1 lane t2} {}
        q 8.78 {b4 t4} {p top}
        trip 9.80 {b2 t2} {top}
        qb 10.82 {b1 t1} {p}
        en 11.96 {} {p top}
        vdd 12.72 {vdd} {gate top}
        rst_b 13.49 {} {p top}
        vss 14.54 {vss} {tier top}
        q_pulse_b 15.59 {lane} {p}
        q_late_b 16.61 {b1 t1} {p}
        q_mid2 17.12 {b2 t2} {}
        q_lim 18.14 {limiter} {n}
        q_slow 18.71 {capacitor} {n}
    }
    set track(lane) $y_lane
    set track(capacitor) [expr {$y_capacitor + 1.07}]
    set track(limiter) [expr {$y_limiter + 0.12}]
    set track(vdd) $y_vdd
    set track(vss) $y_vss
    set pad(p) [list $y_p 0.1]
    set pad(n) [list $y_n -0.1]
    set pad(gate) [list $y_limiter_gate 0.2]
    set pad(tier) [list $y_tier 0]
    foreach {net x joins stacks} $lines {
        set ys {}
        foreach name $joins {
            logic_via 2 $x $track($name) h v
            lappend ys $track($name)
            if {[string index $name 0] in {t b}} {
                lappend span([expr {[string index $name 0] eq "t" ? "top" : "bottom"}],$net) $x
            }
        }
        foreach name $stacks {
            if {$name eq "top"} {
                lappend ys $height
            } else {
                lassign $pad($name) y dy
                logic_pad_stack $x $y $dy
                lappend ys $y
            }
        }
        logic_vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.2
        if {"top" in $stacks} {
            logic_pin $net m3 [expr {$x - 0.1}] [expr {$height - 0.4}] [expr {$x + 0.1}] $height
        }
    }

    # The slow nodes st_slow and q_slow keep to the outer columns, with vdd and the limiter ends
    # between them and the inverter outputs; capacitors and limiters are reached on Metal2.
    foreach {x_device x_line} {1.0 0.5 18.21 18.71} {
        logic_via 1 $x_device $track(capacitor) h h
        logic_hwire m2 $x_device $x_line $track(capacitor) 0.2
    }
    foreach {x_device x_line} {0.5 1.07 18.71 18.14} {
        logic_via 1 $x_device $track(limiter) h h
        logic_hwire m2 $x_device $x_line $track(limiter) 0.2
    }

    # The first inverter of each detector has one poly gate across both rows, contacted in the lane
    # and wired to the slow node there, so that the slow node stays off the gate tracks.
    foreach {x_gate x_contact x_node} {1.85 1.95 0.5 17.36 17.26 18.71} {
        logic_rect poly [expr {$x_gate - 0.08}] [expr {$y_n + 0.25}] [expr {$x_gate + 0.08}] [expr {$y_p - 0.325}]
        logic_box poly $x_contact $y_lane 0.3 0.3
        logic_box pc $x_contact $y_lane 0.16 0.16
        logic_box m1 $x_contact $y_lane 0.22 0.43
        logic_via 1 $x_contact $y_lane v h
        logic_via 1 $x_node $y_lane v h
        logic_hwire m2 $x_node $x_contact $y_lane 0.2
    }

    # st_mid and q_mid2 step one column aside on Metal2 before they rise, to keep their lines
    # 1 um from the slow nodes st_slow and q_slow, which they would slow down by coupling.
    foreach {x_pad x_line} {1.58 2.09 17.63 17.12} {
        logic_via 1 $x_pad $y_p h h
        logic_hwire m2 $x_pad $x_line $y_p 0.2
        logic_via 2 $x_line $y_p h v
    }

    # TRACKS
    foreach {channel tracks} [list top $top_track bottom $bottom_track] {
        foreach {net name} $tracks {
            set x1 [tcl::mathfunc::min {*}$span($channel,$net)]
            set x2 [tcl::mathfunc::max {*}$span($channel,$net)]
            # Short pieces are lengthened to the Metal2 minimum area.
            set x2 [expr {max($x2, $x1 + 0.6)}]
            logic_hwire m2 $x1 $x2 $track($name) 0.2
        }
    }
    logic_hwire m2 7.19 15.59 $y_lane 0.2
    units {*}$saved_units
}
