# A failed draw must stop make, so errors leave Magic with a non-zero status.
if {[catch {
    source [file join [file dirname [info script]] pixel.tcl]
    draw_pixel
    file mkdir build/layout
    foreach cell {memory_bit sr_latch pixel_logic sense_node comparator pixel} {
        load $cell
        gds write build/layout/$cell.gds
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
