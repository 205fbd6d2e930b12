* tb_rdac: one RDAC unit and its switches
* load the model repairs, the sign-off's header and the extracted cells
* hold both summing nodes at VDD/2 with side p's units at vss
* move unit 0 to vdd and take the unit from the change of current into sump
* run a copy of the schematic's two switches at the unit's current for their on-resistance
.include model_repairs.spice
.include header.spice
.include cells.spice

xdut vdd vss sump sumn d0p d1p d2p d3p d4p d5p d6p d7p d0n d1n d2n d3n d4n d5n d6n d7n dh bridge_rdac
vsup vdd 0 {vdd}
vgnd vss 0 0
vp sump 0 {vdd/2}
vn sumn 0 {vdd/2}
vd0p d0p 0 {vdd}
vd1p d1p 0 {vdd}
vd2p d2p 0 {vdd}
vd3p d3p 0 {vdd}
vd4p d4p 0 {vdd}
vd5p d5p 0 {vdd}
vd6p d6p 0 {vdd}
vd7p d7p 0 {vdd}
vd0n d0n 0 0
vd1n d1n 0 0
vd2n d2n 0 0
vd3n d3n 0 0
vd4n d4n 0 0
vd5n d5n 0 0
vd6n d6n 0 0
vd7n d7n 0 0
vdh dh 0 {vdd}

* the switch alone: pfet on (gate at 0) from vdd, nfet on (gate at vdd) to vss, each sourcing or
* sinking the unit's nominal current (0.3 uA)
xmpa swp 0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
ipa swp 0 0.3u
xmna swn vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
ina 0 swn 0.3u

.control
op
let i_low = i(vp)
let vhi = v(vdd)
alter vd0p dc = 0
op
let unit_kohm = op1.vhi / (i(vp) - op1.i_low) / 1e3
let ron_p_pct = (v(vdd) - v(swp)) / 0.3e-6 / (unit_kohm * 1e3) * 100
let ron_n_pct = v(swn) / 0.3e-6 / (unit_kohm * 1e3) * 100
print unit_kohm ron_p_pct ron_n_pct > figures.txt
.endc
.end
