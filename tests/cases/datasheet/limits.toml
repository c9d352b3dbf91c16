[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 85

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 25
corners = ["ss"]
unit = "mV"
about = "Smallest eye height (transistors, lane run)"

[[spec]]
name = "prbs"
figure = "lane.symbol_errors"
max = 0
unit = "symbols"
about = "Symbol errors (transistors, lane run)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
unit = "cases"
about = "Failed cases (logic in Verilator)"
