# ============================================================================
# keep_enable_buffer.tcl  hold the EN buffer through placement
# ============================================================================

# Timing-driven placement removes buffers, and buffer_ports does not buffer a
# net that runs from an input port straight to an output port, so en_buf
# would be left a bare feedthrough of en. The buffer that synthesis placed on
# it is marked dont_touch before that happens.
set enable_drivers {}
foreach pin [get_pins -of_objects [get_nets en_buf]] {
    if { [get_property $pin direction] == "output" } {
        lappend enable_drivers [get_cells -of_objects $pin]
    }
}
if { [llength $enable_drivers] != 1 } {
    error "keep_enable_buffer: expected one cell driving en_buf, found [llength $enable_drivers]"
}
set_dont_touch [lindex $enable_drivers 0]
