# The pixels abut at their pitch, row 0 at the bottom and column 0 on the left. The pixel carries
# its own substrate and well taps, so the array's edges need none.
proc draw_tile {name rows columns pixel} {
    set saved_units [units]
    units microns
    set pitch_x [dict get $pixel width]
    set pitch_y [dict get $pixel height]

    # PORTS OF THE PIXEL
    load pixel
    foreach port {vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
                  rs pd vdd vss} {
        set place($port) [tile_label_place $port]
    }

    load $name

    # ARRAY
    # One array use, because Magic's GDS output spent 16 s on the overlaps of 256 separate uses
    # against under a second for the array.
    box values 0um 0um ${pitch_x}um ${pitch_y}um
    getcell pixel child 0 0 parent 0 0
    identify pixels
    array $columns $rows
    select clear

    # COLUMN PORTS
    # Every line of a column ends at the bottom edge as a port of that column, vc, vref and range
    # included, and the periphery below joins what the tile shares.
    foreach port {vc vref vbn st_int range g0 g1 g2 g3 g4 g5 g6 g7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7} {
        lassign $place($port) x y layer
        for {set column 0} {$column < $columns} {incr column} {
            tile_port ${port}_c$column $layer [expr {$x + $column * $pitch_x}] $y
        }
    }

    # ROW AND PIXEL PORTS
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $pitch_y}]
        lassign $place(rs) x y layer
        tile_port rs_r$row $layer $x [expr {$y + $y0}]
        lassign $place(pd) x y layer
        for {set column 0} {$column < $columns} {incr column} {
            tile_port pd_r${row}_c$column $layer [expr {$x + $column * $pitch_x}] [expr {$y + $y0}]
        }
    }
    lassign $place(vss) x y layer
    tile_port vss $layer $x $y

    # VDD STRAP
    # The rows' vdd bands meet nothing else in the array, so Metal5 stubs carry them out to a
    # Metal4 strap beyond the left edge, which passes under the rs and vss bands. vss needs no
    # strap, because the pixel's edge lines and shield tie every row's band to every column.
    lassign $place(vdd) x y layer
    set strap_left -1.4
    set strap_right -0.6
    for {set row 0} {$row < $rows} {incr row} {
        set band_y [expr {$y + $row * $pitch_y}]
        front::rect m5 $strap_left [expr {$band_y - 0.3}] 0 [expr {$band_y + 0.3}]
        front::rect via4 [expr {$strap_left + 0.1}] [expr {$band_y - 0.2}] \
            [expr {$strap_right - 0.1}] [expr {$band_y + 0.2}]
    }
    set top_band [expr {$y + ($rows - 1) * $pitch_y}]
    front::rect m4 $strap_left [expr {$y - 0.3}] $strap_right [expr {$top_band + 0.3}]
    tile_port vdd metal4 [expr {($strap_left + $strap_right) / 2.0}] $y

    units {*}$saved_units
    return [dict create width [expr {$columns * $pitch_x}] height [expr {$rows * $pitch_y}]]
}

# Place of a port label in the cell being edited, as {x y layer}
proc tile_label_place {port} {
    box values -1000um -1000um -1000um -1000um
    findlabel $port
    lassign [box values] x y
    if {$x < -999} {
        error "the pixel has no label $port"
    }
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    return [list $x $y $layer]
}

# Port label on the pixel's metal, with no paint of its own in the tile. Magic spends about 0.1 s
# of GDS output on each shape drawn over the array, so the labels are made sticky instead, which
# keeps their layer without paint under them.
proc tile_port {name layer x y} {
    set xs [front::snap $x]
    set ys [front::snap $y]
    box values ${xs}um ${ys}um ${xs}um ${ys}um
    label $name c $layer
    select area label
    setlabel sticky true
    setlabel layer $layer
    port make
    select clear
}
