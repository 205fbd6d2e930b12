# supply_current max 18 µA: less 16.8 µA for OTA, CMFB and bias and 1.2 µA of margin, nothing is
# left for the bridge, an error.
[[spec]]
name = "supply_current"
max = 18
unit = "µA"
