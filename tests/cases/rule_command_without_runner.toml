# Repair rule case: a command bench on the bridge that does not run the repaired runner.
kind = "analog"
kit = "sky130"
[library]
cells = ["bridge", "plainres"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/rule_{cell}.spice"
[[bench]]
name = "bridge"
cell = "bridge"
command = "ngspice -b tests/cases/rule_tb_bridge_plain.spice"
