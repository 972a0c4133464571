# keep the two decision buffers and the wire to the fire port as drawn,
# so neither resizing nor port buffering adds a cell between the flop and fire
set_dont_touch [get_cells {fire_buffer count_buffer}]
set_dont_touch [get_nets fire]
