# supply_sensitivity with min above max: garbled, an error.
[[spec]]
name = "supply_sensitivity"
min = 20
max = -20
unit = "mK/V"
