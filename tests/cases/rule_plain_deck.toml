# Repair rule case: a plain deck on a cell that holds iso_pw and xhigh_po (must be refused).
kind = "analog"
kit = "sky130"
[library]
cells = ["bridge", "plainres"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/rule_{cell}.spice"
[[bench]]
name = "idd"
deck = "tests/cases/rule_tb_bridge_plain.spice"
[[bench]]
name = "divider"
deck = "tests/cases/rule_tb_plainres.spice"
