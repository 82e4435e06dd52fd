set_timing_derate -early 0.9500
set_timing_derate -late -cell_delay [get_cells {u1}] 1.0500
