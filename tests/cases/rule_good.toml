# Repair rule case: the bridge through the runner, the divider as a plain deck (both allowed).
kind = "analog"
kit = "sky130"
[library]
cells = ["bridge", "plainres"]
layout = "build/gds/{cell}.gds"
schematic = "tests/cases/rule_{cell}.spice"
[[bench]]
name = "bridge"
cell = "bridge"
command = ".venv/bin/python -m durloom.bench.repaired benches/tb_bridge.spice"
[[bench]]
name = "divider"
deck = "tests/cases/rule_tb_plainres.spice"
