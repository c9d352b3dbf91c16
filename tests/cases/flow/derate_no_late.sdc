# only the early derate: the late one is missing
set_timing_derate -early 0.9500
