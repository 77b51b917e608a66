# The port budgets follow the built tree only when the SDC is read again after it.
set ::clock_tree_built 1
source $::env(WASTRO_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
