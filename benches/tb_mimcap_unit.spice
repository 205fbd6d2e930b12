* tb_mimcap_unit: plate-to-plate capacitance of the extracted prim_mimcap_unit_10x10
* drive top with 1 V AC on VDD/2 DC
* hold bot at AC ground by a 0 V source
* run AC at 1 MHz
* take the capacitance as the held source's current over 2*pi*f

x1 top bot prim_mimcap_unit_10x10
vtop top 0 dc {vdd/2} ac 1
vbot bot 0 0

.control
ac lin 1 1e6 1e6
let unit_ff = mag(i(vbot)) / (2 * pi * 1e6) * 1e15
echo "unit_ff = $&unit_ff"
.endc
.end
