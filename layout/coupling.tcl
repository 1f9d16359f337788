# Run in build/coupling. The pixel is placed 3 x 3 at its pitch from the built GDS, and the block
# is extracted flat, so the centre pixel's pd sees its neighbours' lines across both edges.
if {[catch {
    gds readonly true
    gds read ../layout/pixel.gds
    load pixel
    units microns
    select top cell

    # The pitch is the cell's height: the pixel is square, and only taps reach past its right edge.
    set pitch [lindex [box values] 3]
    load block

    # BLOCK
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell pixel child 0 0 parent $x $y
            identify p${row}_${column}
        }
    }

    # EXTRACTION
    select top cell
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice -f ngspice -o block.spice
} message]} {
    puts stderr "coupling: $message"
    exit 1
}
quit -noprompt
