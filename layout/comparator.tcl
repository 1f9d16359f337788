source [file join [file dirname [info script]] front.tcl]

# The pair is a cross-coupled quad: each device is two units of equal width, one in each row
# (row 1 M1 | M2, row 2 M2 | M1, sharing the tail contact), with dummies at the row ends. The
# load is one row of ten fingers, M3 M3 M4 M4 M4 M4 M3 M3 between two dummies tied to vdd.
# vref_x is where the pixel's vref line lands on inm.
proc draw_comparator {{vref_x 15.2}} {
    set pair_width 1.5             ;# XM1, XM2, two units each
    set pair_length 4.8
    set load_width 16              ;# XM3, XM4, four fingers each
    set load_length 1
    set tail_width 2               ;# XM5
    set tail_length 2
    set switch_width 2             ;# XMsw
    set stage_width 1              ;# XM6
    set stage_length 1
    set sink_width 0.15            ;# XM7
    set sink_length 9.6
    set dummy_length 1             ;# pair dummies; full-length ones would add 10 um to each row

    set cell comparator
    set saved_units [units]
    units microns
    load $cell
    set unit_width [expr {$pair_width / 2.0}]
    set load_finger [expr {$load_width / 4.0}]

    # columns of the vertical Metal3 wires
    set x_d1 0.45
    set x_en 1.05
    set x_out 16.35
    set x_tail 16.95
    set x_o2 17.55
    set x_rail 18.15
    set right 18.45

    # rows
    set y_vss0 0.3
    set y_bias 2.4
    set y_sw 0.9
    set y_tail_low 1.5
    set y_vbn 3.7
    set y_en 4.25
    set y_vss1 4.85
    set y_l2 5.35
    set y_l1 5.95
    set y_r1 6.7
    set y_inp 7.4
    set y_inm 7.9
    set y_r2 9.0
    set y_u1 9.8
    set y_u2 10.35
    set y_u3 10.9
    set y_vss2 11.45
    set y_small_n 12.35
    set y_small_mid 13.02
    set y_small_p 13.69
    set y_vdd1 14.8
    set y_load 17.6
    set y_vdd2 20.7

    # SUBSTRATE RAILS
    foreach y [list $y_vss0 $y_vss1 $y_vss2] {
        front::tap ptap 0.3 $x_rail $y
        front::via $x_rail $y 1 3
    }
    front::wire m3 0.3 $x_rail $y_vss0 $x_rail $y_vss2
    front::pin vss m3 $x_rail [expr {$y_vss0 + 1}]

    # INPUT PAIR
    set centre 8.7
    # Short gate contacts keep the Metal1 on inp small, because Magic gives the dummy switch on
    # the node the node's whole Metal1 area as its source junction area.
    set pair_params [list w $unit_width l $pair_length nf 2 polycov 15]
    front::device $cell XM1a lv_nmos [dict merge $pair_params {topc 1 botc 0}] $centre $y_r1
    front::device $cell XM1b lv_nmos [dict merge $pair_params {topc 0 botc 1}] $centre $y_r2
    set reach [expr {[front::x $cell XM1a S1] - [front::x $cell XM1a D0]}]
    set pitch_half [expr {$reach / 2.0}]
    set diffusion_end [expr {$reach + 0.15}]
    set dummy_params [list w $unit_width l $dummy_length]
    set dummy_offset [expr {[lindex [front::offset $cell XMdummy_a lv_nmos [dict merge $dummy_params {topc 1 botc 0}] S] 0] + 0.15}]
    set dummies {}
    foreach side {-1 1} tag {left right} {
        set x [expr {$centre + $side * ($diffusion_end + 0.3 + $dummy_offset)}]
        front::device $cell XMdummy_a$tag lv_nmos [dict merge $dummy_params {topc 1 botc 0}] $x $y_r1
        front::device $cell XMdummy_b$tag lv_nmos [dict merge $dummy_params {topc 0 botc 1}] $x $y_r2
        lappend dummies $tag $x
    }

    # row contacts: row 1 d1 | tail | out, row 2 out | tail | d1
    set c0 [expr {$centre - $reach}]
    set c2 [expr {$centre + $reach}]
    set row1_y [front::y $cell XM1a S1]
    set row2_y [front::y $cell XM1b S1]
    foreach {x y net} [list $c0 $y_l1 d1 $centre $y_l2 tail $c2 $y_l1 out] {
        front::rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $row1_y
        front::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        front::rect m2 [expr {$x - 0.26}] [expr {$y - 0.14}] [expr {$x + 0.26}] [expr {$y + 0.14}]
    }
    foreach {x y net} [list $c0 $y_u1 out $centre $y_u2 tail $c2 $y_u3 d1] {
        front::rect m1 [expr {$x - 0.13}] $row2_y [expr {$x + 0.13}] [expr {$y + 0.15}]
        front::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        front::rect m2 [expr {$x - 0.26}] [expr {$y - 0.14}] [expr {$x + 0.26}] [expr {$y + 0.14}]
    }
    front::wire m2 0.24 $x_d1 $y_l1 $c0 $y_l1
    front::wire m2 0.24 $c2 $y_l1 $x_out $y_l1
    front::wire m2 0.24 $centre $y_l2 $x_tail $y_l2
    front::wire m2 0.24 $c0 $y_u1 $x_out $y_u1
    front::wire m2 0.24 $centre $y_u2 $x_tail $y_u2
    front::wire m2 0.24 $x_d1 $y_u3 $c2 $y_u3
    foreach {x y} [list $x_d1 $y_l1 $x_out $y_l1 $x_tail $y_l2 $x_out $y_u1 $x_tail $y_u2 $x_d1 $y_u3] {
        front::via $x $y 2 3
    }

    # gates: inp on Metal2 from row 1 left to row 2 right, inm on Metal1 the other way
    set head1 [front::y $cell XM1a G0]
    set head2 [front::y $cell XM1b G0]
    set inp_reach 0.2
    set inm_reach -0.2
    set g0 [front::x $cell XM1a G0]
    set g1 [front::x $cell XM1a G1]
    set inp_low [expr {$g0 - $inp_reach}]
    set inp_high [expr {$g1 - $inp_reach}]
    front::via $inp_low $head1 1 2
    front::via $inp_high $head2 1 2
    front::wire m2 0.24 $inp_low $head1 $inp_low $y_inp
    front::wire m2 0.24 0 $y_inp $inp_high $y_inp $inp_high $head2
    front::pin inp m2 0.2 $y_inp
    set inm_low [expr {$g1 - $inm_reach}]
    set inm_high [expr {$g0 - $inm_reach}]
    front::rect m1 [expr {$inm_low - 0.1}] $head1 [expr {$inm_low + 0.1}] $y_inm
    front::rect m1 [expr {$inm_high - 0.1}] $y_inm [expr {$inm_high + 0.1}] $head2
    front::wire m1 0.2 $inm_high $y_inm $vref_x $y_inm
    front::via $vref_x $y_inm 1 4
    front::pin inm m1 $vref_x $y_inm

    # dummies: every terminal at vss
    foreach {tag x} $dummies {
        set outer [expr {$tag eq "left" ? "D" : "S"}]
        set inner [expr {$tag eq "left" ? "S" : "D"}]
        foreach {row rail} [list a $y_vss1 b $y_vss2] {
            set name XMdummy_$row$tag
            foreach label [list $outer $inner] {
                lassign [front::at $cell $name $label] bx by
                front::rect m1 [expr {$bx - 0.13}] $by [expr {$bx + 0.13}] $rail
            }
            lassign [front::at $cell $name $outer] bx by
            set gy [front::y $cell $name G]
            set gx [front::x $cell $name G]
            front::rect m1 [expr {min($bx, $gx) - 0.13}] [expr {min($by, $gy) - 0.08}] \
                [expr {max($bx, $gx - 0.3) + 0.13}] [expr {max($by, $gy) + 0.08}]
        }
    }

    # SHIELD
    # vss Metal3 over the inp wire and the two inp gates, so the column lines on Metal4 see vss
    # instead of the sense node there. A shield over both whole rows gave the node 0.18 fF more.
    # The shield stops short of the vref landing, which lies past the end of the inp wire.
    set shield_half [expr {$pair_length / 2.0 + 0.3}]
    front::rect m3 1.5 [expr {$y_inp - 0.5}] 15.9 [expr {$y_inm - 0.4}]
    front::rect m3 1.5 [expr {$y_inm - 0.4}] [expr {$vref_x - 0.4}] [expr {$y_inm + 0.4}]
    front::rect m3 [expr {$g0 - $shield_half}] [expr {$y_r1 - 0.9}] [expr {$g0 + $shield_half}] $y_inp
    front::rect m3 [expr {$g1 - $shield_half}] $y_inm [expr {$g1 + $shield_half}] [expr {$y_r2 + 0.9}]
    set tie_y [expr {$y_inm + 0.1}]
    front::via 1.7 $tie_y 1 3
    front::rect m1 1.55 $tie_y 1.85 [expr {$head2 + 0.05}]

    # TAIL AND SINK ROW
    # XM5 and XMsw share the sw contact; XM7 sits on its own diffusion beside them.
    set tail_params [list w $tail_width l $tail_length topc 1 botc 0]
    set switch_params [list w $switch_width l 0.13 topc 1 botc 0]
    set sink_params [list w $sink_width l $sink_length topc 1 botc 0]
    set tail_x 2.2
    front::device $cell XM5 lv_nmos $tail_params $tail_x $y_bias
    set shared [front::x $cell XM5 S]
    set switch_dx [lindex [front::offset $cell XMsw lv_nmos $switch_params D] 0]
    set switch_dy [lindex [front::offset $cell XMsw lv_nmos $switch_params D] 1]
    set contact_y [front::y $cell XM5 S]
    front::device $cell XMsw lv_nmos $switch_params [expr {$shared - $switch_dx}] [expr {$contact_y - $switch_dy}]
    lassign [front::offset $cell XM7 lv_nmos $sink_params D] sink_dx sink_dy
    set sink_x [expr {[front::x $cell XMsw S] + 0.6 - $sink_dx}]
    front::device $cell XM7 lv_nmos $sink_params $sink_x [expr {$contact_y - $sink_dy}]

    front::wire m1 0.26 {*}[front::at $cell XMsw S] [front::x $cell XMsw S] $y_vss0
    foreach {name label y} {XM5 S sw XM7 D sw XM7 S o2 XM5 D tail} {
        set target [dict get [list sw $y_sw o2 $y_sw tail $y_tail_low] $y]
        front::down $cell $name $label [expr {[front::y $cell $name $label] - $target}]
    }
    front::wire m2 0.28 [front::x $cell XM5 S] $y_sw [front::x $cell XM7 D] $y_sw
    front::wire m2 0.28 [front::x $cell XM7 S] $y_sw $x_o2 $y_sw
    front::wire m2 0.28 [front::x $cell XM5 D] $y_tail_low $x_tail $y_tail_low
    front::via $x_o2 $y_sw 2 3
    front::via $x_tail $y_tail_low 2 3
    front::wire m3 0.3 $x_tail $y_tail_low $x_tail $y_u2
    front::wire m3 0.3 $x_out $y_l1 $x_out $y_u1

    foreach name {XM5 XM7} {
        front::up $cell $name G [expr {$y_vbn - [front::y $cell $name G]}]
    }
    front::wire m2 0.28 0 $y_vbn [front::x $cell XM7 G] $y_vbn
    front::pin vbn m2 0.2 $y_vbn
    front::up $cell XMsw G [expr {$y_en - [front::y $cell XMsw G]}]
    front::wire m2 0.28 0 $y_en [front::x $cell XMsw G] $y_en
    front::pin en m2 0.2 $y_en
    front::via $x_en $y_en 2 3

    # INVERTERS, PARK AND IDLE SWITCHES
    # Drains sit on the right of each device, so a stage's output runs right on Metal2 to the
    # next gate without crossing its own drain.
    set small_n {w 0.15 l 0.13 topc 1 botc 0}
    set small_p {w 0.3 l 0.13 topc 0 botc 1}
    set stage_p [list w $stage_width l $stage_length topc 0 botc 1]
    set columns {
        A 2.6 XMenn XMenp
        B 4.3 XMpark {}
        C 6.0 XMbn XMbp
        D 7.7 XMtn XMtp
        E 10.0 {} XM6
        F 12.0 {} XMidle
    }
    front::tap ptap 0.3 $x_rail $y_vss2
    front::tap ntap 0.3 $x_rail $y_vdd1
    front::via $x_rail $y_vdd1 1 3
    foreach {column x nmos pmos} $columns {
        if {$nmos ne ""} {
            set dy [lindex [front::offset $cell $nmos lv_nmos $small_n D] 1]
            front::device $cell $nmos lv_nmos $small_n $x [expr {$y_small_n - $dy}]
            lassign [front::at $cell $nmos D] sx sy
            front::rect m1 [expr {$sx - 0.13}] $y_vss2 [expr {$sx + 0.13}] $sy
            front::down $cell $nmos S
        }
        if {$pmos ne ""} {
            set params [expr {$pmos eq "XM6" ? $stage_p : $small_p}]
            set dy [lindex [front::offset $cell $pmos lv_pmos $params D] 1]
            front::device $cell $pmos lv_pmos $params $x [expr {$y_small_p - $dy}]
            # XM6 has its drain on the left, clear of the out wire that reaches its gate
            set source_label [expr {$pmos eq "XM6" ? "S" : "D"}]
            set drain_label [expr {$pmos eq "XM6" ? "D" : "S"}]
            lassign [front::at $cell $pmos $source_label] sx sy
            front::rect m1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $y_vdd1
            lassign [front::at $cell $pmos $drain_label] dx dy
            front::rect m1 [expr {$dx - 0.13}] $dy [expr {$dx + 0.13}] [expr {$dy + 0.4}]
            front::rect via1 [expr {$dx - 0.1}] [expr {$dy + 0.15}] [expr {$dx + 0.1}] [expr {$dy + 0.35}]
            front::rect m2 [expr {$dx - 0.26}] [expr {$dy + 0.11}] [expr {$dx + 0.26}] [expr {$dy + 0.39}]
            set drain_top($column) [expr {$dy + 0.25}]
        }
        if {$nmos ne "" && $pmos ne ""} {
            front::rect m1 [expr {$x - 0.13}] [front::y $cell $nmos G] [expr {$x + 0.13}] [front::y $cell $pmos G]
        }
        set gate_x($column) $x
    }
    front::rect nwell 0 [expr {$y_small_p - 0.69}] $right [expr {$y_vdd2 + 0.5}]

    # drains: a Metal2 column right of each device
    foreach {column nmos pmos} {A XMenn XMenp C XMbn XMbp D XMtn XMtp} {
        set bottom [expr {[front::y $cell $nmos S] - 0.25}]
        set drain_x($column) [expr {$gate_x($column) + 0.6}]
        front::wire m2 0.24 [front::x $cell $nmos S] $bottom $drain_x($column) $bottom \
            $drain_x($column) $drain_top($column) [front::x $cell $pmos S] $drain_top($column)
    }
    set drain_x(B) [expr {$gate_x(B) + 0.6}]
    set bottom [expr {[front::y $cell XMpark S] - 0.25}]
    front::wire m2 0.24 [front::x $cell XMpark S] $bottom $drain_x(B) $bottom $drain_x(B) $y_small_mid

    # gate inputs on Metal2 at mid height
    foreach column {A B C D} {
        front::rect m1 [expr {$gate_x($column) - 0.15}] [expr {$y_small_mid - 0.15}] \
            [expr {$gate_x($column) + 0.15}] [expr {$y_small_mid + 0.15}]
        front::via $gate_x($column) $y_small_mid 1 2
    }
    front::rect m1 [expr {$gate_x(B) - 0.13}] [front::y $cell XMpark G] [expr {$gate_x(B) + 0.13}] $y_small_mid
    front::wire m2 0.24 $x_en $y_small_mid $gate_x(A) $y_small_mid
    front::via $x_en $y_small_mid 2 3
    front::wire m3 0.3 $x_en $y_en $x_en $y_small_mid
    foreach {from to} {A B B C C D} {
        front::wire m2 0.24 $drain_x($from) $y_small_mid $gate_x($to) $y_small_mid
    }
    set trip_x [expr {$drain_x(D) + 0.5}]
    front::wire m2 0.24 $drain_x(D) $y_small_mid $trip_x $y_small_mid
    front::pin trip m2 $trip_x $y_small_mid

    # o2 to the sink, the stage-two drain and the park switch, on Metal3
    set o2_y 12.55
    front::via $drain_x(B) $y_small_mid 2 3
    set hop [expr {$x_out - 0.6}]
    front::wire m3 0.38 $drain_x(B) $y_small_mid $drain_x(B) $o2_y $hop $o2_y
    front::via $hop $o2_y 2 3
    front::wire m2 0.28 $hop $o2_y $x_o2 $o2_y
    front::via $x_o2 $o2_y 2 3
    front::wire m3 0.3 $x_o2 $y_sw $x_o2 $o2_y
    set stage_drain [front::at $cell XM6 D]
    front::via [lindex $stage_drain 0] $drain_top(E) 2 3
    front::wire m3 0.3 [lindex $stage_drain 0] $drain_top(E) [lindex $stage_drain 0] $o2_y

    # en to the idle switch, out to the stage-two gate and the idle drain
    set en_y 11.95
    set out_y 13.15
    foreach {column net y} [list F en $en_y E out $out_y] {
        set name [expr {$column eq "F" ? "XMidle" : "XM6"}]
        set gy [front::y $cell $name G]
        front::rect m1 [expr {$gate_x($column) - 0.15}] [expr {$y - 0.15}] [expr {$gate_x($column) + 0.15}] $gy
        front::via $gate_x($column) $y 1 3
    }
    front::wire m3 0.3 $x_en $y_small_mid $x_en $en_y $gate_x(F) $en_y
    set idle_drain [front::at $cell XMidle S]
    front::via [lindex $idle_drain 0] $drain_top(F) 2 3
    front::wire m3 0.3 $gate_x(E) $out_y [lindex $idle_drain 0] $out_y [lindex $idle_drain 0] $drain_top(F)
    front::wire m3 0.3 [lindex $idle_drain 0] $out_y $x_out $out_y $x_out $y_u1
    front::wire m3 0.3 $x_out $out_y $x_out [expr {$y_load + 0.5}]

    # MIRROR LOAD
    # Fingers 1 to 8 are the mirror, 0 and 9 are dummies with every terminal at vdd.
    set load_params [list w $load_finger l $load_length nf 10 topc 1 botc 0]
    front::device $cell XM3 lv_pmos $load_params $centre $y_load
    set g0 [front::x $cell XM3 G0]
    set pitch [expr {[front::x $cell XM3 G1] - $g0}]
    set head [front::y $cell XM3 G0]
    set bar_y [front::y $cell XM3 D0]
    set nets {vdd vdd d1 vdd out vdd out vdd d1 vdd vdd}
    set straps [list vdd [expr {$y_load - 1.5}] d1 [expr {$y_load - 0.5}] out [expr {$y_load + 0.5}]]
    for {set k 0} {$k <= 10} {incr k} {
        set x [expr {$g0 + ($k - 0.5) * $pitch}]
        set y [dict get $straps [lindex $nets $k]]
        front::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend bars([lindex $nets $k]) $x
    }
    front::wire m2 0.28 [expr {[lindex $bars(vdd) 0] - 0.05}] [dict get $straps vdd] $x_rail [dict get $straps vdd]
    front::wire m2 0.28 $x_d1 [dict get $straps d1] [expr {[lindex $bars(d1) end] + 0.05}] [dict get $straps d1]
    front::wire m2 0.28 [expr {[lindex $bars(out) 0] - 0.05}] [dict get $straps out] $x_out [dict get $straps out]
    front::via $x_rail [dict get $straps vdd] 2 3
    front::via $x_d1 [dict get $straps d1] 2 3
    front::via $x_out [dict get $straps out] 2 3

    # mirror gates to d1 above the heads
    set first [expr {$g0 + $pitch}]
    set last [expr {$g0 + 8 * $pitch}]
    front::rect m1 [expr {$first - 0.5}] [expr {$head - 0.08}] [expr {$last + 0.5}] [expr {$head + 0.08}]
    set gate_y [expr {$head + 0.25}]
    front::rect m1 [expr {$first - 0.15}] [expr {$head - 0.08}] [expr {$first + 0.15}] [expr {$gate_y + 0.15}]
    front::via $first $gate_y 1 2
    front::wire m2 0.28 $x_d1 $gate_y $first $gate_y
    front::via $x_d1 $gate_y 2 3
    front::wire m3 0.3 $x_d1 $y_l1 $x_d1 $gate_y

    # dummy gates to their outer bars
    foreach k {0 9} side {-1 1} {
        set gx [expr {$g0 + $k * $pitch}]
        set bx [expr {$gx + $side * 0.5 * $pitch}]
        front::rect m1 [expr {min($bx, $gx) - 0.13}] [expr {$head - 0.5}] [expr {max($bx, $gx) + 0.13}] [expr {$head + 0.08}]
    }

    # vdd rails and pin
    front::tap ntap 0.3 $x_rail $y_vdd2
    front::via $x_rail $y_vdd2 1 3
    front::wire m3 0.3 $x_rail $y_vdd1 $x_rail $y_vdd2
    front::pin vdd m3 $x_rail [expr {$y_vdd1 + 1}]

    # en and trip carried to the top edge for the pixel. The en wire still runs to the right
    # edge, because it stands between the vbn and inp wires: without it inp sees 0.09 fF of vbn
    # instead of 0.016 fF.
    set top [expr {$y_vdd2 + 0.5}]
    front::wire m2 0.28 [front::x $cell XMsw G] $y_en $right $y_en
    front::wire m3 0.3 $x_en $y_small_mid $x_en $top
    set trip_rise [expr {$trip_x - 0.2}]
    set trip_via [expr {$y_small_mid + 0.33}]
    front::rect m2 [expr {$trip_rise - 0.19}] [expr {$y_small_mid - 0.12}] [expr {$trip_x + 0.19}] [expr {$trip_via + 0.19}]
    front::via $trip_rise $trip_via 2 3
    front::wire m3 0.3 $trip_rise $trip_via $trip_rise $top

    units {*}$saved_units
    return [dict create width $right height $top inp [list 0 $y_inp] en [list $x_en $top] \
        trip [list $trip_rise $top] vdd [list $x_rail $y_vdd2] vss [list $x_rail $y_vss0] \
        inm [list $vref_x $y_inm] vbn [list 0 $y_vbn]]
}
