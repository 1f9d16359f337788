# A failed draw must stop make, so errors leave Magic with a non-zero status.
if {[catch {
    source [file join [file dirname [info script]] pixel.tcl]
    source [file join [file dirname [info script]] tile.tcl]
    set pixel [draw_pixel]
    draw_tile tile 16 16 $pixel
    file mkdir build/layout
    foreach cell {memory_bit sr_latch pixel_logic sense_node comparator pixel tile} {
        load $cell
        gds write build/layout/$cell.gds
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
