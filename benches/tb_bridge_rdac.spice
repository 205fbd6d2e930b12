* tb_bridge_rdac: bridge transfer through the RDAC
* load the model repairs, the sign-off's header and the extracted cells
* hold both summing nodes at VDD/2 and drive the bits from sources
* set point A, side p's units at vss and side n's at vdd
* set point B, the reverse of A
* set point C, complementary codes with side n's half unit at vdd
* derive each side's step, X and code from A and B
* derive the supply current, resistances and KCL residual from C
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

.control
op
let ia_p = i(vp)
let ia_n = i(vn)
let vhi = v(vdd)
alter vd0p dc = 0
alter vd1p dc = 0
alter vd2p dc = 0
alter vd3p dc = 0
alter vd4p dc = 0
alter vd5p dc = 0
alter vd6p dc = 0
alter vd7p dc = 0
alter vdh dc = 0
alter vd0n dc = $&vhi
alter vd1n dc = $&vhi
alter vd2n dc = $&vhi
alter vd3n dc = $&vhi
alter vd4n dc = $&vhi
alter vd5n dc = $&vhi
alter vd6n dc = $&vhi
alter vd7n dc = $&vhi
op
let ib_p = i(vp)
let ib_n = i(vn)
let vhi = v(vdd)
alter vd4p dc = $&vhi
alter vd5p dc = $&vhi
alter vd6p dc = $&vhi
alter vd7p dc = $&vhi
alter vdh dc = $&vhi
alter vd4n dc = 0
alter vd5n dc = 0
alter vd6n dc = 0
alter vd7n dc = 0
op
let step_p = (op2.ib_p - op1.ia_p) / 8.5
let step_n = (op1.ia_n - op2.ib_n) / 8.5
let x = -((op1.ia_p + op2.ib_p) / 2) / step_p
let xn = -((op1.ia_n + op2.ib_n) / 2) / step_n
let code = floor(2 * (x + 4)) / 2
let step_ua = step_p * 1e6
let supply_ua = -i(vsup) * 1e6
let g_sum = (-i(vsup) - 2 * step_p - 2.25 * step_n) / (op2.vhi / 2)
let g_diff = ((op1.ia_p + op2.ib_p) / 2) / (op2.vhi / 2)
let rp_kohm = 2 / (g_sum + g_diff) / 1e3
let rn_kohm = 2 / (g_sum - g_diff) / 1e3
let rdac_kohm = op2.vhi / (8 * step_p) / 1e3
let kcl_residual_na = (i(vsup) + i(vgnd) + i(vp) + i(vn) + i(vd0p) + i(vd1p) + i(vd2p) + i(vd3p) + i(vd4p) + i(vd5p) + i(vd6p) + i(vd7p) + i(vd0n) + i(vd1n) + i(vd2n) + i(vd3n) + i(vd4n) + i(vd5n) + i(vd6n) + i(vd7n) + i(vdh)) * 1e9
print x xn code step_ua supply_ua rp_kohm rn_kohm rdac_kohm kcl_residual_na > figures.txt
.endc
.end
