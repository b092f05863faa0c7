# Fill before detailed routing

# Place the fillers here rather than after routing, so the router's violation count covers them.
filler_placement $::env(FILL_CELLS)
check_placement
