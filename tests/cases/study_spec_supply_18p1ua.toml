# supply_current max 18.1 µA: 0.1 µA is left for the bridge above the margin, just enough.
[[spec]]
name = "supply_current"
max = 18.1
unit = "µA"
