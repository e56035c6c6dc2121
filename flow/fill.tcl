# ---------------------------------------------------------------------------
# fill.tcl  filler cells ahead of detailed routing
# ---------------------------------------------------------------------------

# Filler cells are placed before detailed routing so that the router sees
# them. The stock fill step after routing then finds no gaps.
filler_placement $::env(FILL_CELLS)
check_placement
