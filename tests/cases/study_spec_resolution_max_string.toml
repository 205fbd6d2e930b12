# The resolution row's max written as a string: garbled, an error.
[[spec]]
name = "resolution"
max = "0.5"
unit = "mK"

[[spec]]
name = "supply_current"
max = 45
unit = "µA"
