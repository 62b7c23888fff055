# Place the fill ahead of detailed routing, which then routes around it and checks it
filler_placement $::env(FILL_CELLS)
check_placement
