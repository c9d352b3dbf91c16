# Voltage margin scan of the data samplers (transistors, on recorded lane runs)

`make margin-scan` (pilark/margin_scan.py, benches/margin_scan.toml): each of the lane's twelve
data samplers has its threshold code stepped up and down from the code the lane ran until its
first wrong decision on the lane's symbols, the twenty samplers of the lane run on the summer
outputs a lane bench run recorded (replayed through 50 ohm, stated as such in the module's
docstring), and the distance in mV from a DC sweep of the sampler at the stepped combined codes.

Results: none recorded yet on the landed sampler. The figures will be added here with the runs
that made them; a run that fails is recorded here too.
