* iso_pw_diode_rs_check.sp
* Review probe beside the four cases; not a bench of the sign-off.
* Shows why the other decks here set rs = 0 on iso_pw's two pw2dn diode models. The kit's
* diode card gives rs = 9e-10 (Ohm, per unit area), and ngspice 45 divides it by the instance
* area in um^2, so the series resistance is about 1e-11 Ohm: a conductance of about 1e11 S
* in the matrix, against resistors of 100 kOhm. The solution then breaks Kirchhoff's current
* law at the iso_pw's terminals by microamperes.
* Circuit: one iso_pw (w 2.65 um, l 67.73 um, about 99 kOhm, deep n-well at VDD) from VDD to a
* node held at 0.9 V through a 1 kOhm sense resistor; tt, 27 degC, 1.8 V. Prints the current
* from the supply, the current in the sense resistor, and the body current that the
* resistor's own expression gives at the solved voltages: with the kit card as it is, then
* with rs = 0 on both diode models (altermod), then with KLU in place of Sparse, card as is.
* A second copy is the plan's DR10 probe: w 2.65 um, l 20 um, from a 1 kOhm sense resistor at
* VDD to ground, deep n-well at VDD; it prints the same three currents (suffix 20).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
X1 vdd m vdd sky130_fd_pr__res_iso_pw w=2.65 l=67.73
Rs m s 1k
Vs s 0 0.9
Vdd vdd 0 1.8
Vd2 vd2 0 1.8
Rs2 vd2 m2 1k
X2 m2 0 vd2 sky130_fd_pr__res_iso_pw w=2.65 l=20

.control
option temp=27
op
let isup = -1e6*vdd#branch
let isense = 1e6*(v(m) - v(s))/1k
let ibody = 1e6*@b.x1.brsky130_fd_pr__res_iso_pw[i]
let isup2 = -1e6*vd2#branch
let isense2 = 1e6*(v(vd2) - v(m2))/1k
let ibody2 = 1e6*@b.x2.brsky130_fd_pr__res_iso_pw[i]
echo "RESULT isopw card_as_is I_supply_uA=$&isup I_sense_uA=$&isense I_body_uA=$&ibody"
echo "RESULT isopw card_as_is I_supply20_uA=$&isup2 I_sense20_uA=$&isense2 I_body20_uA=$&ibody2"
altermod x1.xdnw1:diodeint rs=0
altermod x1.xdnw2:diodeint rs=0
altermod x2.xdnw1:diodeint rs=0
altermod x2.xdnw2:diodeint rs=0
op
let isup = -1e6*vdd#branch
let isense = 1e6*(v(m) - v(s))/1k
let ibody = 1e6*@b.x1.brsky130_fd_pr__res_iso_pw[i]
let isup2 = -1e6*vd2#branch
let isense2 = 1e6*(v(vd2) - v(m2))/1k
let ibody2 = 1e6*@b.x2.brsky130_fd_pr__res_iso_pw[i]
echo "RESULT isopw diode_rs_0 I_supply_uA=$&isup I_sense_uA=$&isense I_body_uA=$&ibody"
echo "RESULT isopw diode_rs_0 I_supply20_uA=$&isup2 I_sense20_uA=$&isense2 I_body20_uA=$&ibody2"
reset
option temp=27
option klu
op
let isup = -1e6*vdd#branch
let isense = 1e6*(v(m) - v(s))/1k
let ibody = 1e6*@b.x1.brsky130_fd_pr__res_iso_pw[i]
let isup2 = -1e6*vd2#branch
let isense2 = 1e6*(v(vd2) - v(m2))/1k
let ibody2 = 1e6*@b.x2.brsky130_fd_pr__res_iso_pw[i]
echo "RESULT isopw card_as_is_klu I_supply_uA=$&isup I_sense_uA=$&isense I_body_uA=$&ibody"
echo "RESULT isopw card_as_is_klu I_supply20_uA=$&isup2 I_sense20_uA=$&isense2 I_body20_uA=$&ibody2"
.endc
.end
