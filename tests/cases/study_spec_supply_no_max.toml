# supply_current with no max: the budget cannot be read, an error.
[[spec]]
name = "supply_current"
min = 0
unit = "µA"
