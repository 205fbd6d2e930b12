# Repair rule case: a library cell whose schematic netlist does not exist.
kind = "analog"
kit = "sky130"
[library]
cells = ["bridge", "nosuchcell"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/rule_{cell}.spice"
