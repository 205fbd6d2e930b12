* tb_bridge: the bridge with both summing nodes held at VDD/2 (the integrator's virtual ground,
* durloom design note, section 2). Supply current, the current each summing node takes, and the
* residual of Kirchhoff's current law over the four sources.
*
* A command bench (durloom design note, section 7): `python -m durloom.bench.repaired` runs this
* deck in the sign-off's run folder. Its first include is every model repair (the diode rs repair
* and the resistor body repair) that durloom.models writes there from the kit's own files, before
* the sign-off's model header, because ngspice keeps the first definition of a subcircuit; the
* runner leaves the header's kit resistor models out, which the repair file replaces whole
* (durloom design note, section 4). With the kit's cards as is the repair file holds comments only
* and the deck is otherwise the same.
*
* Signs: supply_ua is the current vdd delivers. isump_ua and isumn_ua are the currents that the
* bridge pushes into the source at each summing node (the integrator must sink them). The
* residual is the sum of the currents into ground through the four sources, which KCL sets to 0.
.include model_repairs.spice
.include header.spice
.include cells.spice

xdut vdd vss sump sumn bridge
vsup vdd 0 {vdd}
vgnd vss 0 0
vp sump 0 {vdd/2}
vn sumn 0 {vdd/2}

.control
op
let supply_ua = -i(vsup) * 1e6
let isump_ua = i(vp) * 1e6
let isumn_ua = i(vn) * 1e6
let kcl_residual_na = (i(vsup) + i(vgnd) + i(vp) + i(vn)) * 1e9
print supply_ua isump_ua isumn_ua kcl_residual_na > figures.txt
.endc
.end
