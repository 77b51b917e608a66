# Fillers are placed ahead of detailed routing, so the router checks its wires against them.
filler_placement $::env(FILL_CELLS)
