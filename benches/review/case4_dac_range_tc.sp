* case4_dac_range_tc.sp
* Review probe for case 4 of the second review of the plan; not a bench of the sign-off.
* Shows where the DAC's balance point X lies against its range -4..4 when Rn and RDAC
* (xhigh_po) follow their model card's TC, which ngspice 45 drops, and when the p-well sheet
* (iso_pw, Rp) and the poly sheet (xhigh_po) spread independently.
* Bridge and DAC from kit resistors (bridge_rdac_probe.spice) in four copies:
*   A flat, A card: the plan's 100:80:120 kOhm (960 kOhm units);
*   B flat, B card: the preliminary sizing, 100:86:125 kOhm (1 MOhm units).
* "flat" is the kit model as ngspice runs it; "card" scales each xhigh_po body length by
* (1 + TC1 dT + TC2 dT^2) / (same at 27 degC), dT from 25 degC, TC1 = -1.47e-3 - 5e-7 rs,
* TC2 = 2.7e-6 (the card's resbody model), rs the poly sheet in Ohm/sq, so both agree at the
* sizing point, 27 degC. Sheets by length scaling under the section on the .lib line: p-well
* 2800, 3816, 4850 Ohm/sq (the kit's low, nominal and high sw_pw_rs), poly 1700, 2000,
* 2300 Ohm/sq (low, nominal and high xhigh_po rs), printed as kpw and kpo, the factors on the
* section's sheets; the heads of xhigh_po stay nominal.
* Each summing node is held at VDD/2 by a source; X from the currents into those sources with
* all 8 units of sump at VDD (sumn's at VSS) and the reverse:
*   X = -4 (I1 + I0) / (I1 - I0) at sump, the same with the sign of the code turned at sumn.
* 1.8 V; -55, 27 and 125 degC. Also, at 27 degC and nominal sheets, X at 1.6, 1.8 and 2.0 V
* and at 26 and 28 degC, for the bridge's supply sensitivity in kelvin per volt.
* run.sh runs this deck as written (tt) and in copies whose .lib line names ll and hh; those
* copies run nominal sheets only (variable only_nominal set in their .spiceinit).
* iso_pw's pw2dn diodes get rs = 0 by altermod (see iso_pw_diode_rs_check.sp).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bridge_rdac_probe.spice

.param vdd=1.8 tdeg=27 kpw=1 kpo=1
.param tc1x={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs*kpo}
.param fcard={(1+tc1x*(tdeg-25)+2.7e-6*(tdeg-25)**2)/(1+tc1x*2+2.7e-6*4)}
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vdp dp 0 {vdd}
Vdn dn 0 0

XAf vdd 0 apf anf dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn bridge_rdac_probe
+ lrp=67.73 lrn=25.361 lun=304.321 kp={kpw} kx={kpo}
XAc vdd 0 apc anc dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn bridge_rdac_probe
+ lrp=67.73 lrn=25.361 lun=304.321 kp={kpw} kx={kpo*fcard}
XBf vdd 0 bpf bnf dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn bridge_rdac_probe
+ lrp=67.73 lrn=27.263 lun=317.0 kp={kpw} kx={kpo}
XBc vdd 0 bpc bnc dp dp dp dp dp dp dp dp dn dn dn dn dn dn dn dn bridge_rdac_probe
+ lrp=67.73 lrn=27.263 lun=317.0 kp={kpw} kx={kpo*fcard}
VHapf apf vcm 0
VHanf anf vcm 0
VHapc apc vcm 0
VHanc anc vcm 0
VHbpf bpf vcm 0
VHbnf bnf vcm 0
VHbpc bpc vcm 0
VHbnc bnc vcm 0

.control
* Each op makes a new plot, so currents carried to the second op go through variables.
if $?only_nominal
  set pwl = ( 1 )
  set pol = ( 1 )
else
  set pwl = ( 0.733753 1 1.270964 )
  set pol = ( 0.85 1 1.15 )
end
set dm = ( xaf.xrpa.xdnw1 xaf.xrpa.xdnw2 xaf.xrpb.xdnw1 xaf.xrpb.xdnw2 xac.xrpa.xdnw1 xac.xrpa.xdnw2 xac.xrpb.xdnw1 xac.xrpb.xdnw2 xbf.xrpa.xdnw1 xbf.xrpa.xdnw2 xbf.xrpb.xdnw1 xbf.xrpb.xdnw2 xbc.xrpa.xdnw1 xbc.xrpa.xdnw2 xbc.xrpb.xdnw1 xbc.xrpb.xdnw2 )
* runs: supply, temperature, and whether every sheet pair runs (1) or the nominal only (0)
set vl = ( 1.8 1.8 1.8 1.6 2.0 1.8 1.8 )
set tl = ( -55 27 125 27 27 26 28 )
set al = ( 1 1 1 0 0 0 0 )
let irun = 1
while irun le 7
  set k = "$&irun"
  set vvs = $vl[$k]
  set tts = $tl[$k]
  set alls = $al[$k]
  foreach kw $pwl
    foreach ko $pol
      let nom = ($kw = 1) and ($ko = 1)
      if $alls or nom
        alterparam vdd = $vvs
        alterparam tdeg = $tts
        alterparam kpw = $kw
        alterparam kpo = $ko
        reset
        foreach m $dm
          altermod $m:diodeint rs=0
        end
        option temp=$tts
        * state 1: sump's units at VDD, sumn's at VSS
        alter vdp dc=$vvs
        alter vdn dc=0
        op
        foreach b apf anf apc anc bpf bnf bpc bnc
          let t = vh{$b}#branch
          set i1_{$b} = "$&t"
        end
        * Rp of arm p, Rp of arm n, Rn of arm p (kOhm), copies A flat and A card
        let hv = $vvs/2
        let rpa = 1e-3*hv/v.xaf.vspa#branch
        let rpb = 1e-3*hv/v.xaf.vspb#branch
        let rnf = 1e-3*hv/v.xaf.vsna#branch
        let rnc = 1e-3*hv/v.xac.vsna#branch
        set rpa = "$&rpa"
        set rpb = "$&rpb"
        set rnf = "$&rnf"
        set rnc = "$&rnc"
        * state 0: the reverse
        alter vdp dc=0
        alter vdn dc=$vvs
        op
        foreach b apf apc bpf bpc
          let t = vh{$b}#branch
          set i0_{$b} = "$&t"
        end
        foreach b anf anc bnf bnc
          let t = vh{$b}#branch
          set i0_{$b} = "$&t"
        end
        * sump: X = -4 (I1 + I0)/(I1 - I0); sumn: code turned, X = 4 (I0 + I1)/(I0 - I1) with
        * I1 taken in state 1 (sumn's units at VSS); RDAC = Ru/8 = (VDD/2) 16/(I1 - I0) / 8
        let xapf = -4*(($i1_apf) + ($i0_apf))/(($i1_apf) - ($i0_apf))
        let xanf = 4*(($i0_anf) + ($i1_anf))/(($i0_anf) - ($i1_anf))
        let xapc = -4*(($i1_apc) + ($i0_apc))/(($i1_apc) - ($i0_apc))
        let xanc = 4*(($i0_anc) + ($i1_anc))/(($i0_anc) - ($i1_anc))
        let xbpf = -4*(($i1_bpf) + ($i0_bpf))/(($i1_bpf) - ($i0_bpf))
        let xbnf = 4*(($i0_bnf) + ($i1_bnf))/(($i0_bnf) - ($i1_bnf))
        let xbpc = -4*(($i1_bpc) + ($i0_bpc))/(($i1_bpc) - ($i0_bpc))
        let xbnc = 4*(($i0_bnc) + ($i1_bnc))/(($i0_bnc) - ($i1_bnc))
        let xaf = (xapf + xanf)/2
        let xac = (xapc + xanc)/2
        let xbf = (xbpf + xbnf)/2
        let xbc = (xbpc + xbnc)/2
        let rdf = 1e-3*$vvs/(($i1_apf) - ($i0_apf))
        let rdc = 1e-3*$vvs/(($i1_apc) - ($i0_apc))
        echo "RESULT case4 vdd=$vvs T=$tts kpw=$kw kpo=$ko A_kOhm Rp_armp=$rpa Rp_armn=$rpb Rn_flat=$rnf Rn_card=$rnc RDAC_flat=$&rdf RDAC_card=$&rdc"
        echo "RESULT case4 vdd=$vvs T=$tts kpw=$kw kpo=$ko X A(100:80:120) flat=$&xaf card=$&xac B(100:86:125) flat=$&xbf card=$&xbc"
        echo "RESULT case4 vdd=$vvs T=$tts kpw=$kw kpo=$ko X_per_side A_flat p=$&xapf n=$&xanf B_flat p=$&xbpf n=$&xbnf"
      end
    end
  end
  let irun = irun + 1
end
.endc
.end
