current_design ricq_logic
set_timing_derate -late 1.0500
