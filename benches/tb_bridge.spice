* tb_bridge: bridge currents at the virtual ground
* load the model repairs, the sign-off's header and the extracted cells
* hold both summing nodes at VDD/2
* read the supply current and each summing node's current
* sum the four sources' currents for the KCL residual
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
