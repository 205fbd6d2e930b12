* tb_mimcap_array: capacitors of the extracted prim_mimcap_array_4x4
* drive one terminal of each copy with 1 V AC on VDD/2 DC
* hold every other terminal at AC ground by its own 0 V source
* run AC at 1 MHz
* take each capacitance as a held source's current over 2*pi*f

* copy 1: a_top driven
x1 at1 ab1 bt1 bb1 s1 prim_mimcap_array_4x4
v1d at1 0 dc {vdd/2} ac 1
v1ab ab1 0 0
v1bt bt1 0 0
v1bb bb1 0 0
v1s s1 0 0
* copy 2: b_top driven
x2 at2 ab2 bt2 bb2 s2 prim_mimcap_array_4x4
v2d bt2 0 dc {vdd/2} ac 1
v2at at2 0 0
v2ab ab2 0 0
v2bb bb2 0 0
v2s s2 0 0
* copy 3: a_bot driven
x3 at3 ab3 bt3 bb3 s3 prim_mimcap_array_4x4
v3d ab3 0 dc {vdd/2} ac 1
v3at at3 0 0
v3bt bt3 0 0
v3bb bb3 0 0
v3s s3 0 0
* copy 4: b_bot driven
x4 at4 ab4 bt4 bb4 s4 prim_mimcap_array_4x4
v4d bb4 0 dc {vdd/2} ac 1
v4at at4 0 0
v4ab ab4 0 0
v4bt bt4 0 0
v4s s4 0 0
* copy 5: both plates of A driven
x5 a5 a5 bt5 bb5 s5 prim_mimcap_array_4x4
v5d a5 0 dc {vdd/2} ac 1
v5bt bt5 0 0
v5bb bb5 0 0
v5s s5 0 0

.control
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let ca_pf = mag(i(v1ab)) / w * 1e12
let ca_top_pf = mag(i(v1s)) / w * 1e12
let cb_pf = mag(i(v2bb)) / w * 1e12
let cb_top_pf = mag(i(v2s)) / w * 1e12
let ca_bot_pf = mag(i(v3s)) / w * 1e12
let cb_bot_pf = mag(i(v4s)) / w * 1e12
let cab_ff = mag(i(v5bt) + i(v5bb)) / w * 1e15
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"
echo "ca_top_pf = $&ca_top_pf"
echo "cb_top_pf = $&cb_top_pf"
echo "ca_bot_pf = $&ca_bot_pf"
echo "cb_bot_pf = $&cb_bot_pf"
echo "cab_ff = $&cab_ff"
.endc
.end
