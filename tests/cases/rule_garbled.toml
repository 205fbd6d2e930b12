# Repair rule case: a configuration cut off in a table header.
kind = "analog"
[library
cells = ["bridge"]
