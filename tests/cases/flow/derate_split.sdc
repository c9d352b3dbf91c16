# write_sdc with derates set apart on cells and nets; the net's late one is 3 %
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9400
set_timing_derate -net_delay -late 1.0300
