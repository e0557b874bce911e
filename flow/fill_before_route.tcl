# Fill cells ahead of detailed routing

# Place the fillers now, so that the router sees them and its report covers them
filler_placement $::env(FILL_CELLS)
check_placement
