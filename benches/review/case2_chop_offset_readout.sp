* case2_chop_offset_readout.sp
* Review probe for case 2 of the second review of the plan; not a bench of the sign-off.
* Shows what the chop bench's readings make of a DC current that charge injection puts into the
* summing nodes: +1 nA into sump, -1 nA into sumn. Bridge and DAC from kit resistors
* (bridge_rdac_probe.spice, 100:86:125 kOhm, code 5), tt, 27 degC, 1.8 V. The OTA is a
* behavioural stand-in per side (differential half circuits with an ideal CMFB): a VCCS of
* gm = 0.34 mS with an output resistance that gives 70 dB; Cint = 6.7 pF and the chop bench's
* DC path, a feedback resistor Rfb = 300 kOhm, from each output to its summing node. The chopper
* itself is not modelled: the injected charge stands as its DC current, over whole periods.
* A reference run without injection plays the part of the static chopper states (here the
* bridge's residual current at code 5 is all that it removes).
* Prints, for the injection alone (difference to the reference run):
*   v(sump) - v(sumn), what the plan's chop bench reads as offset_uv;
*   the differential feedback current times Rs = Rp || Rn || RDAC (the rule as filed);
*   the summing-node voltage minus feedback current times Rs, per side (the KCL of the node:
*   Iinj = v/Rs - Ifb), which is the injection referred to the bridge's output;
*   2 x 1 nA x Rs by hand, with Rs from a held copy of the bridge (1 mV step at each node).
* The same at gm = 0.9 mS (the gm that case 1 finds for 8 MHz with 18 pF).
* iso_pw's pw2dn diodes get rs = 0 by altermod (see iso_pw_diode_rs_check.sp).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bridge_rdac_probe.spice

.param vdd=1.8 gm=0.34m ro={10**(70/20)/0.34m} rfb=300k cint=6.7p
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vhi hi 0 {vdd}

* code 5: sump units 1-5 at VDD, sumn units 6-8 at VDD
XB vdd 0 sp sn hi hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi bridge_rdac_probe
Gp op vcm sp vcm {gm}
Rop op vcm {ro}
Cp op sp {cint}
Vfbp op fbp 0
Rfbp fbp sp {rfb}
Gn on vcm sn vcm {gm}
Ron on vcm {ro}
Cn on sn {cint}
Vfbn on fbn 0
Rfbn fbn sn {rfb}
* charge injection as DC current: into sump, out of sumn
Iip 0 sp 0
Iin sn 0 0

* held copy of the same bridge for Rs: each summing node held by a source, stepped by 1 mV
XH vdd 0 hp hn hi hi hi hi hi 0 0 0 0 0 0 0 0 hi hi hi bridge_rdac_probe
Vhp hp 0 0.9
Vhn hn 0 0.9

.control
* Each op makes a new plot, so figures carried to a later op go through variables.
foreach m xb.xrpa.xdnw1 xb.xrpa.xdnw2 xb.xrpb.xdnw1 xb.xrpb.xdnw2 xh.xrpa.xdnw1 xh.xrpa.xdnw2 xh.xrpb.xdnw1 xh.xrpb.xdnw2
  altermod $m:diodeint rs=0
end
option temp=27
* Rs per side from the held copy
op
let t1 = vhp#branch
let t2 = vhn#branch
set ih0p = "$&t1"
set ih0n = "$&t2"
alter vhp dc=0.901
alter vhn dc=0.901
op
let rsp = 1e-3/($ih0p - vhp#branch)
let rsn = 1e-3/($ih0n - vhn#branch)
set rsp = "$&rsp"
set rsn = "$&rsn"
let rspk = 1e-3*rsp
let rsnk = 1e-3*rsn
let rshandk = 1e-3/(1/100e3 + 1/86e3 + 1/125e3)
echo "RESULT case2 Rs_kOhm sump=$&rspk sumn=$&rsnk (100k||86k||125k by hand: $&rshandk)"
alter vhp dc=0.9
alter vhn dc=0.9
foreach g 0.34e-3 0.9e-3
  alter gp gain=$g
  alter gn gain=$g
  alter iip dc=0
  alter iin dc=0
  op
  let t1 = v(sp) - v(vcm)
  let t2 = v(sn) - v(vcm)
  let t3 = vfbp#branch
  let t4 = vfbn#branch
  let t5 = v(op)
  let t6 = v(on)
  set x0p = "$&t1"
  set x0n = "$&t2"
  set f0p = "$&t3"
  set f0n = "$&t4"
  set o0p = "$&t5"
  set o0n = "$&t6"
  alter iip dc=1e-9
  alter iin dc=1e-9
  op
  let dxp = v(sp) - v(vcm) - $x0p
  let dxn = v(sn) - v(vcm) - $x0n
  let dfp = vfbp#branch - $f0p
  let dfn = vfbn#branch - $f0n
  * bench readout, rule as filed, node KCL, hand value; all in uV, differential
  let readuv = 1e6*(dxp - dxn)
  let fileduv = -1e6*(dfp*$rsp - dfn*$rsn)
  let kcluv = 1e6*((dxp - dfp*$rsp) - (dxn - dfn*$rsn))
  let handuv = 1e6*(1e-9*$rsp + 1e-9*$rsn)
  let hidden = handuv/readuv
  let short = fileduv/handuv
  let gms = 1e3*$g
  echo "RESULT case2 gm_mS=$&gms outputs_V_without_injection outp=$o0p outn=$o0n"
  echo "RESULT case2 gm_mS=$&gms read_vsump_minus_vsumn_uV=$&readuv filed_rule_Ifb_x_Rs_uV=$&fileduv node_kcl_v_minus_Ifb_Rs_uV=$&kcluv hand_2nA_x_Rs_uV=$&handuv"
  echo "RESULT case2 gm_mS=$&gms hand_over_read=$&hidden filed_rule_over_hand=$&short"
end
.endc
.end
