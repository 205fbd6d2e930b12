# A made-up specification for the resistor study's tests: supply_current max 40 µA (the project's
# is 45) and resolution max 0.7 mK (the project's is 0.5), two corners. The budget is then
# 40 - 16.8 = 23.2 µA and the sizing's target 22.0 µA.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
res = "high"
cap = "high"
vdd = 1.8
temp = 125

[[spec]]
name = "supply_current"
figure = "idd.supply_ua"
max = 40
unit = "µA"

[[spec]]
name = "resolution"
figure = "noise.resolution_mk"
max = 0.7
unit = "mK"

[[spec]]
name = "supply_sensitivity"
figure = "supply.error_mk_per_v"
min = -20
max = 20
unit = "mK/V"
