# global_connect skips instances marked dont_touch, so the decision buffers are
# released while the grid connects their supply pins
unset_dont_touch [get_cells -quiet {fire_buffer count_buffer *.fire_buffer *.count_buffer}]
