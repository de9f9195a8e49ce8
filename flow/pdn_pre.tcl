# Let the grid's global connection reach the clock gate's supply pins, which
# it skips on a cell marked dont_touch.
unset_dont_touch [get_cells clock_gate]
