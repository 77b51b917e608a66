current_design wastro_logic
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500 [get_cells {dem.sync[0]$_DFF_PN0_}]
