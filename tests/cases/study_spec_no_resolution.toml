# The resistor study's rows without the resolution row: the study must stop before any run.
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "supply_current"
max = 45
unit = "µA"

[[spec]]
name = "supply_sensitivity"
min = -20
max = 20
unit = "mK/V"
