# keep each channel's two decision buffers and the wire to its fire port as drawn,
# so neither resizing nor port buffering adds a cell between the flop and fire
# (the flow flattens, so a channel's cells carry its instance name as a prefix)
set decision_buffers [get_cells -quiet {fire_buffer count_buffer *.fire_buffer *.count_buffer}]
if {[llength $decision_buffers] == 0} {
    error "the netlist holds no fire_buffer or count_buffer"
}
set fire_buffers [get_cells -quiet {fire_buffer *.fire_buffer}]
set fire_nets [get_nets -of_objects [get_pins -of_objects $fire_buffers -filter "direction == output"]]

set_dont_touch $decision_buffers
set_dont_touch $fire_nets
