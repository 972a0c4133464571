# global_connect skips instances marked dont_touch, so the two buffers are
# released while the grid connects their supply pins
unset_dont_touch [get_cells {fire_buffer count_buffer}]
