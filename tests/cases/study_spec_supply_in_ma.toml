# supply_current in mA: the study reads µA only, an error.
[[spec]]
name = "supply_current"
max = 0.045
unit = "mA"
