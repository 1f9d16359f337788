source [file join [file dirname [info script]] logic_parts.tcl]

# The bit is 4.5 um by 5.4 um. Rails, buses and the d and bl strips run across its full width,
# so bits abut in a row.
proc draw_memory_bit {} {
    # Drawn once per session, since the pixel and pixel_logic both ask for it.
    global logic_drawn
    if {[info exists logic_drawn(memory_bit)]} {
        return
    }
    set logic_drawn(memory_bit) 1
    set saved_units [units]
    units microns
    set n15 [logic_device nmos 0.15 0.13 none]
    set n15_down [logic_device nmos 0.15 0.13 bottom]
    set n30 [logic_device nmos 0.3 0.13 none]
    set n30_up [logic_device nmos 0.3 0.13 top]
    set p15 [logic_device pmos 0.15 0.13 none]
    set p15_up [logic_device pmos 0.15 0.13 top]
    load memory_bit

    set width 4.5
    set height 5.4

    # Contact columns of the shared diffusion (d bit fb vdd/vss bit_b), gate columns between them,
    # and the read stack
    for {set k 0} {$k < 5} {incr k} {
        set contact($k) [expr {0.46 + 0.57 * $k}]
    }
    for {set k 1} {$k < 5} {incr k} {
        set gate($k) [expr {$contact([expr {$k - 1}]) + 0.285}]
    }
    set read_vss [expr {$contact(4) + 0.54}]
    set read_mid [expr {$read_vss + 0.51}]
    set read_bl [expr {$read_vss + 1.02}]
    set gate(5) [expr {$read_vss + 0.255}]
    set gate(6) [expr {$read_vss + 0.765}]

    # Rows: vss rail, bottom buses, nmos, bit and bit_b contact rows, pmos, top buses, vdd rail.
    # wr and wr_b switch together in opposite directions, so rs (bottom) or a wide gap (top)
    # keeps them apart.
    set y_vss 0.15
    set y_wr_b_low 0.64
    set y_rs 1.06
    set y_wr_low 1.48
    set y_n 2.17
    set y_bit 2.57
    set y_bit_b 3.02
    set y_p 3.40
    set y_wr_b_high 3.77
    set y_wr_high 4.52
    set y_vdd 4.96

    # DEVICES
    # Write gate, feedback stack and storage inverter share one diffusion in each row.
    logic_place $p15_up $gate(1) $y_p
    logic_place $p15_up $gate(2) $y_p
    logic_place $p15 $gate(3) $y_p
    logic_place $p15 $gate(4) $y_p
    logic_place $n15_down $gate(1) $y_n
    logic_place $n15_down $gate(2) $y_n
    logic_place $n15 $gate(3) $y_n
    logic_place $n15 $gate(4) $y_n
    logic_place $n30_up $gate(5) $y_n
    logic_place $n30 $gate(6) $y_n

    # WELL AND TIES
    logic_rect nwell 0 2.9 $width $height
    logic_tap psd 0 $width $y_vss
    logic_tap nsd 0.24 [expr {$width - 0.24}] $y_vdd
    logic_hwire m1 0 $width $y_vss 0.3
    logic_hwire m1 0 $width $y_vdd 0.3

    # BUSES
    foreach y [list $y_rs $y_wr_b_low $y_wr_low $y_wr_b_high $y_wr_high] {
        logic_hwire m2 0 $width $y 0.2
    }

    # SUPPLY TAPS
    logic_vwire m1 $contact(3) $y_p $y_vdd 0.16
    logic_vwire m1 $contact(3) $y_n $y_vss 0.16
    logic_vwire m1 $read_vss $y_n $y_vss 0.16

    # GATES ON THE BUSES
    logic_rect m1 [expr {$gate(1) - 0.13}] [expr {$y_p + 0.29}] [expr {$gate(1) + 0.13}] [expr {$y_p + 0.64}]
    logic_via 1 $gate(1) $y_wr_b_high
    logic_vwire m1 $gate(2) [expr {$y_p + 0.37}] $y_wr_high 0.26
    logic_via 1 $gate(2) $y_wr_high
    logic_vwire m1 $gate(1) [expr {$y_n - 0.37}] $y_wr_low 0.26
    logic_via 1 $gate(1) $y_wr_low
    logic_vwire m1 $gate(2) [expr {$y_n - 0.37}] $y_wr_b_low 0.26
    logic_via 1 $gate(2) $y_wr_b_low
    # The select gate is contacted lower than the generator would, to leave room for rd_mid.
    set y_select [expr {$y_n - 0.57}]
    logic_vwire poly $gate(6) $y_n $y_select 0.13
    logic_box poly $gate(6) $y_select 0.3 0.3
    logic_box pc $gate(6) $y_select 0.16 0.16
    logic_box m1 $gate(6) $y_select 0.26 0.16
    logic_vwire m1 $gate(6) $y_select $y_rs 0.26
    logic_via 1 $gate(6) $y_rs

    # INNER NODES
    # fb_p, fb_n and rd_mid have no wire, so their pads are widened to the minimum Metal1 area.
    logic_box m1 $contact(2) $y_p 0.51 0.18
    logic_box m1 $contact(2) $y_n 0.51 0.18
    logic_rect m1 [expr {$read_mid - 0.13}] [expr {$y_n - 0.29}] [expr {$read_mid + 0.13}] [expr {$y_n + 0.08}]

    # STORAGE LOOP
    # Both gates of each inverter are one poly line, contacted between the rows.
    foreach k {3 4} {
        logic_vwire poly $gate($k) $y_n $y_p 0.13
    }
    foreach k {0 1} {
        logic_vwire m1 $contact($k) $y_n $y_p 0.26
    }
    logic_vwire m1 $contact(4) $y_n $y_p 0.16
    # bit_b to the feedback gates
    logic_box poly $gate(3) $y_bit_b 0.3 0.3
    logic_box pc $gate(3) $y_bit_b 0.16 0.16
    logic_hwire m1 [expr {$gate(3) - 0.13}] $contact(4) $y_bit_b 0.16
    # bit to the inverter and read gates; the contact sits left of the line to clear bit_b.
    set x_contact [expr {$gate(4) - 0.155}]
    logic_box poly $x_contact $y_bit 0.3 0.3
    logic_box pc $x_contact $y_bit 0.16 0.16
    logic_rect m1 [expr {$x_contact - 0.23}] [expr {$y_bit - 0.115}] [expr {$x_contact + 0.17}] [expr {$y_bit + 0.115}]
    logic_via 1 $x_contact $y_bit
    logic_rect m1 [expr {$gate(5) - 0.2}] [expr {$y_n + 0.29}] [expr {$gate(5) + 0.2}] [expr {$y_n + 0.52}]
    logic_via 1 $gate(5) $y_bit
    logic_via 1 $contact(1) $y_bit v h
    logic_hwire m2 $contact(1) $gate(5) $y_bit 0.2

    # D AND BL STRIPS
    logic_stack $contact(0) $y_bit_b 1 2
    logic_vwire m1 $read_bl $y_n $y_bit 0.26
    logic_stack [expr {$read_bl - 0.05}] $y_bit 1 2
    logic_hwire m3 0.15 [expr {$width - 0.15}] $y_bit_b 0.2
    logic_hwire m3 0.15 [expr {$width - 0.15}] $y_bit 0.2

    # PINS
    logic_pin d m3 0.15 [expr {$y_bit_b - 0.1}] [expr {$width - 0.15}] [expr {$y_bit_b + 0.1}]
    logic_pin bl m3 0.15 [expr {$y_bit - 0.1}] [expr {$width - 0.15}] [expr {$y_bit + 0.1}]
    foreach {name y} [list rs $y_rs wr_b $y_wr_b_low wr $y_wr_low wr_b $y_wr_b_high wr $y_wr_high] {
        logic_pin $name m2 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
    }
    logic_pin vss m1 0 0 $width 0.3
    logic_pin vdd m1 0 [expr {$y_vdd - 0.15}] $width [expr {$y_vdd + 0.15}]
    units {*}$saved_units
}
