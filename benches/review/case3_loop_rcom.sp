* case3_loop_rcom.sp
* Review probe for case 3 of the second review of the plan; not a bench of the sign-off.
* Shows what the loop bench reads for UGF and phase margin when the `cint` cell's Rcom sits in
* series with Cint as the OTA's load, against Cint alone. No kit devices: the OTA is a
* behavioural stand-in, a VCCS of gm = 0.34 mS behind one non-dominant pole at 60 MHz
* (an E-source into an RC), with an output resistance that makes the DC gain 70 dB. Its
* output drives, in two copies from the same input:
*   (a) Cint + 1 pF of stray capacitance to ground;
*   (b) Rcom in series with Cint, and the 1 pF stray from the output to ground.
* The gain v(out)/v(in) is the loop gain of the plan's loop bench (OTA in unity feedback, probe
* at its output), so its 0 dB crossing is the ugf row and 180 deg + its phase there the
* phase_margin row. Runs Cint = 10 pF (the case's example) and 6.7 pF (the plan's), Rcom =
* 2.9 kOhm (1/gm = 2.94 kOhm) and 3.5 kOhm (gm Rcom > 1).

.param gm=0.34m ro={10**(70/20)/0.34m} cint=10p rcom=2.9k cstray=1p fp2=60e6
Vin in 0 DC 0 AC 1
Ep p1 0 in 0 1
Rp2 p1 p2 1k
Cp2 p2 0 {1/(2*3.141592653589793*1k*fp2)}
* (a) Cint alone
Ga 0 outa p2 0 {gm}
Roa outa 0 {ro}
Cia outa 0 {cint}
Csa outa 0 {cstray}
* (b) Rcom in series with Cint
Gb 0 outb p2 0 {gm}
Rob outb 0 {ro}
Rcb outb mb {rcom}
Cib mb 0 {cint}
Csb outb 0 {cstray}

.control
foreach c 10p 6.7p
  foreach r 2.9k 3.5k
    alterparam cint = $c
    alterparam rcom = $r
    reset
    * 100 points a decade, 1 Hz to 1 GHz
    ac dec 100 1 1G
    meas ac dca find vdb(outa) at=1
    meas ac ugfa when vdb(outa)=0 fall=1
    meas ac pha find vp(outa) when vdb(outa)=0 fall=1
    meas ac ugfb when vdb(outb)=0 fall=1
    meas ac phb find vp(outb) when vdb(outb)=0 fall=1
    meas ac ugfbl when vdb(outb)=0 fall=last
    meas ac phbl find vp(outb) when vdb(outb)=0 fall=last
    meas ac flatb find vdb(outb) at=3e6
    let pma = 180 + 180/pi*pha
    let pmb = 180 + 180/pi*phb
    let pmbl = 180 + 180/pi*phbl
    let ua = 1e-6*ugfa
    let ub = 1e-6*ugfb
    let ubl = 1e-6*ugfbl
    let hand = 1e-6*0.34e-3/(2*pi*($c + 1p))
    echo "RESULT case3 Cint=$c Rcom=$r dc_gain_dB=$&dca gm_over_2pi_Cint_plus_stray_MHz=$&hand"
    echo "RESULT case3 Cint=$c Rcom=$r (a)_Cint_alone ugf_MHz=$&ua pm_deg=$&pma"
    echo "RESULT case3 Cint=$c Rcom=$r (b)_Rcom_plus_Cint first_crossing_MHz=$&ub pm_deg=$&pmb last_crossing_MHz=$&ubl pm_deg=$&pmbl gain_at_3MHz_dB=$&flatb"
  end
end
.endc
.end
