# ==============================================================================
# fill.tcl  Filler cells ahead of detailed routing
# ==============================================================================

# Fillers placed after routing can touch routed Metal1, so they go in first
# and the router works around them.
filler_placement $::env(FILL_CELLS)
check_placement
