set_timing_derate -early 0.95O0
set_timing_derate -late 1.0500
