* case1_integrator_swing.sp
* Review probe for case 1 of the second review of the plan; not a bench of the sign-off.
* Shows how far the first integrator's output moves in one 500 kHz clock period when the DAC
* code toggles around the bridge's balance, with Cint = 6.7 pF per side (the plan's Cint for
* 8 MHz at gm = 0.34 mS). Bridge and DAC from kit resistors (bridge_rdac_probe.spice, the
* preliminary sizing 100:86:125 kOhm, 1 MOhm units); the integrator is ideal: an E-source of
* gain 1e4 holds each summing node at VDD/2, Cint per side, a reset switch across Cint until
* t = 1 us.
*   pair A: code 4 and 5 alternating each clock (adjacent codes around balance, X = 0.81)
*   pair B: code 4 and 6 alternating (n - 1 and n + 1 around n = 5, the over-ranging)
* Prints, per side and per period, the change of the output over the period (mV), and from it
* the DAC step per clock, the Cint that keeps one step and 1.5 steps within 0.3 V per side, and
* the gm that 8 MHz then needs. Runs at VDD 1.8 V and 1.6 V, 27 degC, the section on the .lib
* line (run.sh also runs a copy with that line's section set to ll).
* The kit's iso_pw carries two pw2dn diodes whose series resistance comes out near 1e-11 Ohm
* in ngspice 45 (rs = 9e-10 divided by the area in um^2); that stamp of about 1e11 S spoils the
* node currents by microamperes (see iso_pw_diode_rs_check.sp). Each run therefore sets rs = 0
* on the iso_pw diode models (altermod), which changes nothing physical.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bridge_rdac_probe.spice

.param vdd=1.8 cint=6.7p tclk=2u tstart=1u
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vhi hi 0 {vdd}
* tg low: the lower code; high: the upper code. First edge one clock after reset opens.
Vtg tg 0 PULSE(0 {vdd} {tstart+tclk} 1n 1n {tclk-1n} {2*tclk})
Vtgn tgn 0 PULSE({vdd} 0 {tstart+tclk} 1n 1n {tclk-1n} {2*tclk})
Vrst rst 0 PWL(0 1 {tstart-1n} 1 {tstart} 0)
.model swr sw vt=0.5 vh=0.1 ron=100 roff=1e15

* pair A: sump units 1-4 at VDD, unit 5 toggles; sumn complementary
XA vdd 0 sap san hi hi hi hi tg 0 0 0 0 0 0 0 tgn hi hi hi bridge_rdac_probe
EAp oap vcm vcm sap 1e4
CAp oap sap {cint}
SAp oap sap rst 0 swr
EAn oan vcm vcm san 1e4
CAn oan san {cint}
SAn oan san rst 0 swr

* pair B: sump units 1-4 at VDD, units 5 and 6 toggle; sumn complementary
XB vdd 0 sbp sbn hi hi hi hi tg tg 0 0 0 0 0 0 tgn tgn hi hi bridge_rdac_probe
EBp obp vcm vcm sbp 1e4
CBp obp sbp {cint}
SBp obp sbp rst 0 swr
EBn obn vcm vcm sbn 1e4
CBn obn sbn {cint}
SBn obn sbn rst 0 swr

.control
foreach vv 1.8 1.6
  alterparam vdd = $vv
  reset
  foreach m xa.xrpa.xdnw1 xa.xrpa.xdnw2 xa.xrpb.xdnw1 xa.xrpb.xdnw2 xb.xrpa.xdnw1 xb.xrpa.xdnw2 xb.xrpb.xdnw1 xb.xrpb.xdnw2
    altermod $m:diodeint rs=0
  end
  option temp=27
  * 6 clock periods after reset, steps of 5 ns at most
  tran 1n 13u 0 5n
  let tc = 2e-6
  let cint = 6.7e-12
  * output at the end of each period k = 0..6 (t = 1, 3, ..., 13 us)
  meas tran oap0 find v(oap) at=1u
  meas tran oap1 find v(oap) at=3u
  meas tran oap2 find v(oap) at=5u
  meas tran oap3 find v(oap) at=7u
  meas tran oap4 find v(oap) at=9u
  meas tran oap5 find v(oap) at=11u
  meas tran oap6 find v(oap) at=13u
  meas tran oan0 find v(oan) at=1u
  meas tran oan1 find v(oan) at=3u
  meas tran oan2 find v(oan) at=5u
  meas tran oan3 find v(oan) at=7u
  meas tran oan4 find v(oan) at=9u
  meas tran oan5 find v(oan) at=11u
  meas tran oan6 find v(oan) at=13u
  meas tran obp0 find v(obp) at=1u
  meas tran obp1 find v(obp) at=3u
  meas tran obp2 find v(obp) at=5u
  meas tran obp3 find v(obp) at=7u
  meas tran obp4 find v(obp) at=9u
  meas tran obp5 find v(obp) at=11u
  meas tran obp6 find v(obp) at=13u
  meas tran obn0 find v(obn) at=1u
  meas tran obn1 find v(obn) at=3u
  meas tran obn2 find v(obn) at=5u
  meas tran obn3 find v(obn) at=7u
  meas tran obn4 find v(obn) at=9u
  meas tran obn5 find v(obn) at=11u
  meas tran obn6 find v(obn) at=13u
  let sapdev = vecmax(abs(v(sap)-v(vcm)))
  let sbpdev = vecmax(abs(v(sbp)-v(vcm)))
  * periods 1, 3, 5: code 4; periods 2, 4, 6: code 5 (pair A) or 6 (pair B); in mV
  let oaplo1 = 1e3*(oap1 - oap0)
  let oaplo2 = 1e3*(oap3 - oap2)
  let oaplo3 = 1e3*(oap5 - oap4)
  let oaphi1 = 1e3*(oap2 - oap1)
  let oaphi2 = 1e3*(oap4 - oap3)
  let oaphi3 = 1e3*(oap6 - oap5)
  echo "RESULT case1 vdd=$vv out=oap dv_per_period_mV code4: $&oaplo1 $&oaplo2 $&oaplo3 upper: $&oaphi1 $&oaphi2 $&oaphi3"
  let oanlo1 = 1e3*(oan1 - oan0)
  let oanlo2 = 1e3*(oan3 - oan2)
  let oanlo3 = 1e3*(oan5 - oan4)
  let oanhi1 = 1e3*(oan2 - oan1)
  let oanhi2 = 1e3*(oan4 - oan3)
  let oanhi3 = 1e3*(oan6 - oan5)
  echo "RESULT case1 vdd=$vv out=oan dv_per_period_mV code4: $&oanlo1 $&oanlo2 $&oanlo3 upper: $&oanhi1 $&oanhi2 $&oanhi3"
  let obplo1 = 1e3*(obp1 - obp0)
  let obplo2 = 1e3*(obp3 - obp2)
  let obplo3 = 1e3*(obp5 - obp4)
  let obphi1 = 1e3*(obp2 - obp1)
  let obphi2 = 1e3*(obp4 - obp3)
  let obphi3 = 1e3*(obp6 - obp5)
  echo "RESULT case1 vdd=$vv out=obp dv_per_period_mV code4: $&obplo1 $&obplo2 $&obplo3 upper: $&obphi1 $&obphi2 $&obphi3"
  let obnlo1 = 1e3*(obn1 - obn0)
  let obnlo2 = 1e3*(obn3 - obn2)
  let obnlo3 = 1e3*(obn5 - obn4)
  let obnhi1 = 1e3*(obn2 - obn1)
  let obnhi2 = 1e3*(obn4 - obn3)
  let obnhi3 = 1e3*(obn6 - obn5)
  echo "RESULT case1 vdd=$vv out=obn dv_per_period_mV code4: $&obnlo1 $&obnlo2 $&obnlo3 upper: $&obnhi1 $&obnhi2 $&obnhi3"
  * the DAC step per clock (one unit from VSS to VDD), from pair A on sump; pair B moves two units
  let stepmv = abs(oaplo2 - oaphi2)
  let stepbmv = abs(obplo2 - obphi2)/2
  let stepua = 1e6*cint*stepmv*1e-3/tc
  let xfrac = oaplo2/(oaplo2 - oaphi2)
  let step15mv = 1.5*stepmv
  let c1pf = 1e12*cint*stepmv/300
  let c15pf = 1e12*cint*step15mv/300
  let g1ms = 1e3*2*pi*8e6*c1pf*1e-12
  let g15ms = 1e3*2*pi*8e6*c15pf*1e-12
  let sapuv = 1e6*sapdev
  let sbpuv = 1e6*sbpdev
  echo "RESULT case1 vdd=$vv step_mV_per_clock=$&stepmv pairB_half=$&stepbmv step_uA=$&stepua balance_units_above_code4=$&xfrac"
  echo "RESULT case1 vdd=$vv at_Cint_6.7pF one_step_mV=$&stepmv one_and_half_steps_mV=$&step15mv"
  echo "RESULT case1 vdd=$vv Cint_for_0.3V one_step_pF=$&c1pf one_and_half_steps_pF=$&c15pf gm_for_8MHz one_step_mS=$&g1ms one_and_half_steps_mS=$&g15ms"
  echo "RESULT case1 vdd=$vv summing_node_max_dev_uV pairA_p=$&sapuv pairB_p=$&sbpuv"
end
.endc
.end
