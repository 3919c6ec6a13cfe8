# Fillers ahead of detailed routing

# Filled before detailed routing, the rows route clean around the fillers.
filler_placement $::env(FILL_CELLS)
check_placement
