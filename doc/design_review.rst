======================================================
Design review of the plan, second round: four cases
======================================================

Four cases were filed from a reading of the plan ("durloom — architecture", sections 2 and 3) and of the
locked specification (``signoff/frontend.limits.toml``); none was simulated then. Each case
below got the shortest simulation that shows it. The decks are review probes, not benches of
the sign-off: the OTA, Cint, the chop bench and the loop bench are not built yet, so the decks
use behavioural stand-ins for them (a VCCS for the OTA's gm, an E-source integrator). Bridge
and DAC resistors are kit resistors wherever their values matter.

Runs
====

All figures below come from one command::

    bash benches/review/run.sh

run on 2026-12-20 at 16:41 UTC (``build/review/run_date.txt``), ngspice-45, kit
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, commit a18d5c8 with
``benches/review/`` an uncommitted work tree. The script runs the four case decks and
``iso_pw_diode_rs_check.sp`` with ``ngspice -b``, each in its own folder under
``build/review/`` (copy of the deck, ``.spiceinit`` with ``num_threads=1`` and
``ngbehavior=hsa``, ``log.txt``, ``results.txt``), three runs at a time. It fails on a missing
tool or library, a non-zero exit, an error or a NaN in a log, or a wrong count of ``RESULT``
lines. Sections other than tt run from copies of a deck whose one ``.lib`` line names the
section (ll, hh).

Common circuit (``benches/review/bridge_rdac_probe.spice``): the bridge and the 3-bit RDAC at
the preliminary sizing, Rp = iso_pw (w 2.65 µm), Rn = xhigh_po 86 kΩ, RDAC = 125 kΩ per side
as 8 xhigh_po units of 1 MΩ (w 0.69 µm, l 317.0 µm), each unit switched to VDD or VSS by an
ideal source; Rp sized for a mean of 100 kΩ over the two arms at tt, 27 °C, 1.8 V. The
½-LSB unit is left out. The plan's 100 : 80 : 120 kΩ (960 kΩ units) is a second copy where
case 4 needs it.

Met on the way: iso_pw breaks Kirchhoff's current law in ngspice 45
====================================================================

The kit's iso_pw holds two pw2dn diodes. Their card gives ``rs = 9e-10``, which ngspice 45
divides by the instance area in µm²: about 1e-11 Ω, a conductance of about 1e11 S beside
resistors of 100 kΩ. The solution then loses microamperes at the iso_pw's terminals.
Deck ``iso_pw_diode_rs_check.sp`` (tt, 27 °C, 1.8 V), an iso_pw of about 99 kΩ from VDD to a
node held at 0.9 V through 1 kΩ:

.. list-table::
   :header-rows: 1

   * - model
     - supply current
     - sense-resistor current
     - body current from the resistor's own expression
   * - kit card as it is (Sparse)
     - 21.55 µA
     - −1.95 µA
     - 9.14 µA
   * - kit card as it is (KLU)
     - 13.38 µA
     - −5.42 µA
     - 9.17 µA
   * - diodes' rs set to 0 (``altermod``)
     - 9.03 µA
     - 9.03 µA
     - 9.03 µA

The second copy in the same deck is the probe of DR10 (w 2.65 µm, l 20 µm behind 1 kΩ from
VDD): supply and sense resistor agree, 57.49 µA each, because they are one branch; the body
carries 57.87 µA, and with rs = 0 all three read 57.85 µA. A probe of that shape cannot see
the fault. Every deck here therefore sets rs = 0 on iso_pw's diode models before each
analysis; a series resistance of 1e-11 Ω has no physical effect. The resistor study now includes
a repair generated from the kit's own card (``durloom.models``: the pw2dn and pd2nw diode
subcircuits with rs = 0, included before the kit library, where ngspice keeps the first
definition); every bench of the project that simulates iso_pw must include the same file.

Case 1: a Cint sized for 8 MHz swings past the OTA's range in one clock
=======================================================================

**Case.** One DAC unit moving from VSS to VDD changes the current into each summing node by
VDD/Ru. At fs = 500 kHz the integrator holds that error for T = 2 µs, so the output moves
VDD/Ru · T / Cint per clock. With Cint = 6.7 pF that is more than half a volt per side, and
the over-ranging of the next release (codes n − 1 and n + 1) needs up to 1.5 steps. A
current-reuse stage centred at 0.8–0.9 V cannot follow. No bench of the plan toggles the DAC
at fs.

**Deck.** ``case1_integrator_swing.sp``: the kit bridge and DAC, an ideal integrator per side
(E-source of gain 1e4 holding the summing node at VDD/2, Cint = 6.7 pF, reset switch open
after 1 µs), the code alternating every 2 µs between 4 and 5 (pair A) and between 4 and 6
(pair B); output change over each period. 27 °C; tt and ll; 1.8 V and 1.6 V.

**Figures** (per side, per clock, Cint = 6.7 pF):

.. list-table::
   :header-rows: 1

   * - condition
     - one step (µA / mV)
     - 1.5 steps (mV)
     - Cint for ±0.3 V, 1 step / 1.5 steps
     - gm for 8 MHz, 1 step / 1.5 steps
   * - tt, 27 °C, 1.8 V
     - 1.800 / 537
     - 806
     - 12.0 / 18.0 pF
     - 0.60 / 0.90 mS
   * - tt, 27 °C, 1.6 V
     - 1.600 / 478
     - 716
     - 10.7 / 16.0 pF
     - 0.54 / 0.80 mS
   * - ll, 27 °C, 1.8 V
     - 2.116 / 632
     - 948
     - 14.1 / 21.2 pF
     - 0.71 / 1.06 mS
   * - ll, 27 °C, 1.6 V
     - 1.881 / 561
     - 842
     - 12.5 / 18.8 pF
     - 0.63 / 0.95 mS

At tt, 27 °C, 1.8 V the bridge balances 0.75 units above code 4 at sump and 0.88 at sumn
(mean 0.81, the X of case 4 by ``.op``). The measured changes per clock: pair A +402 / −136 mV
(sump) and −473 / +64 mV (sumn); pair B +402 / −673 mV (sump) and −473 / +601 mV (sumn). The
summing nodes stay within 93 µV of VDD/2 (tt). ngspice keeps xhigh_po flat; by its card the
units fall to 0.80 of their 27 °C value at 125 °C (ll), so one step is 2.65 µA, 791 mV per
clock, and 1.5 steps within ±0.3 V need 26.5 pF and 1.33 mS; the kit's low MIM corner
(about −11 % per area) adds about 12 % to both (hand calculation from the run's figures).

**Holds.** 6.7 pF swings 537 mV per step and clock at tt and 632 mV at ll; over-ranging asks
806 to 948 mV.

**Rule.** Cint is sized from the step per clock, not from the UGF row: Cint ≥ k · (VDD/Ru) ·
T / ΔVout per side, with k = 1.5 for the over-ranged fine conversion, Ru at its lowest (low
resistors, hot end by the card) and Cint at its lowest (low MIM). The ugf row then sets gm ≥
2π · 8 MHz · (Cint + strays): 0.9 to 1.5 mS at ±0.3 V, against the 0.34 mS that the 16.8 µA
left for the OTA gives at gm/ID ≈ 20. The sizing report states which of swing, supply budget
or unit resistance moves before the OTA is drawn. A bench toggles the DAC at fs between n − 1
and n + 1 around balance and fails when an output leaves its swing.

Case 2: the chop bench's reading hides charge-injection offset about twelvefold
===============================================================================

**Case.** Charge injection puts a DC current into the summing nodes, e.g. +1 nA into sump and
−1 nA into sumn. Referred to the bridge, that is 2 × 1 nA × Rs with Rs = Rp‖Rn‖RDAC, over
the 50 µV limit. In the chop bench a feedback resistor closes the DC path; the OTA then takes
up most of the current and holds the summing nodes together, so v(sump) − v(sumn), which the
plan's chop bench reads, is only 2 × 1 nA / (gm + 1/Rs).

**Deck.** ``case2_chop_offset_readout.sp``: the kit bridge and DAC at code 5, tt, 27 °C,
1.8 V; per side a VCCS of gm with 70 dB from its output resistance, Cint = 6.7 pF and a bench
resistor of 300 kΩ from output to summing node; ±1 nA DC into the summing nodes; a run
without injection as reference; Rs from a held copy of the bridge (1 mV step). No chopper:
the injected charge stands as its DC current.

**Figures** (differential, injection minus reference; Rs = 33.76 kΩ, by hand 33.75 kΩ):

.. list-table::
   :header-rows: 1

   * - gm
     - v(sump) − v(sumn)
     - feedback current × Rs (rule as filed)
     - summing-node voltage − feedback current × Rs
     - 2 × 1 nA × Rs by hand
   * - 0.34 mS
     - 5.57 µV (1/12.1)
     - 61.9 µV (0.918)
     - 67.51 µV
     - 67.51 µV
   * - 0.9 mS
     - 2.22 µV (1/30.4)
     - 65.3 µV (0.967)
     - 67.50 µV
     - 67.51 µV

Outputs without injection: 0.776 V and 0.958 V (the bridge's residual at code 5 through
300 kΩ).

**Holds.** The reading hides the offset 12.1 times at 0.34 mS and 30 times at the 0.9 mS of
case 1: a design 35 % over the limit reads 11 % of it.

**Rule.** The KCL of a summing node averaged over whole periods in periodic steady state
(Cint's mean current zero) gives the injected current exactly as v/Rs − Ifb. So offset_uv =
Δ(v(sump) − v(sumn)) − Rs · Δ(Ifb,p − Ifb,n), with Ifb the bench resistor's current into each
node, Δ the chopped average over whole periods minus the mean of the two static chopper states
at the same sample and code, and Rs = Rp‖Rn‖RDAC of the run's netlist at its corner (from a
held-node step, as in the deck). The rule as filed, feedback current × Rs alone, reads
gm Rs / (1 + gm Rs) of the offset: 8 % short at 0.34 mS, a share that moves with gm across
corners.

Case 3: Rcom in the loop bench's load passes UGF and phase margin with too large a Cint
=======================================================================================

**Case.** The plan's loop bench loads each OTA output with the ``cint`` cell, Rcom in series
with Cint. The gain is then gm (Rcom + 1/(s Cint)), which flattens near gm Rcom ≈ 1 and
crosses 0 dB only through stray capacitance. A Cint too large for 8 MHz passes.

**Deck.** ``case3_loop_rcom.sp``: behavioural only, a VCCS of 0.34 mS behind one pole at
60 MHz, DC gain 70 dB; load a: Cint plus 1 pF stray; load b: Rcom in series with Cint and
the 1 pF stray at the output; ``.ac`` 1 Hz–1 GHz, 100 points a decade.

**Figures:**

.. list-table::
   :header-rows: 1

   * - Cint
     - Rcom
     - load a, Cint alone: UGF, PM
     - load b, Rcom + Cint: UGF, PM
   * - 10 pF
     - 2.9 kΩ
     - 4.90 MHz, 85.3°
     - 9.82 MHz, 132.3°
   * - 10 pF
     - 3.5 kΩ
     - 4.90 MHz, 85.3°
     - 18.37 MHz, 128.9°
   * - 6.7 pF
     - 2.9 kΩ
     - 6.98 MHz, 83.4°
     - 12.01 MHz, 123.6°
   * - 6.7 pF
     - 3.5 kΩ
     - 6.98 MHz, 83.4°
     - 18.11 MHz, 123.6°

At 3 MHz the gain of load b is still 5.4 to 8.1 dB. Each curve crosses 0 dB once.

**Holds.** With Rcom the bench reads 9.8 MHz for a load whose Cint alone gives 4.9 MHz; the
reading follows Rcom and the strays (9.8 to 18.4 MHz for 2.9 to 3.5 kΩ), not Cint. The case
filed about 11 MHz and 140°; the 60 MHz pole here gives 9.8 MHz and 132°.

**Rule.** The ``cint`` cell brings out the node between Rcom and Cint, and the loop bench
connects the OTA's output to Cint directly, bypassing Rcom. The strays of the drawn cell and
the OTA's output stay in the load: the plan's 6.7 pF at 0.34 mS reads 6.98 MHz with 1 pF of
stray, under 8 MHz without any Rcom.

Case 4: real resistor TCs and independent sheets can take X out of −4…4
=======================================================================

**Case.** Balance needs X = 4 (RDAC/Rn − RDAC/Rp). The plan's range check uses xhigh_po as
ngspice runs it, flat in temperature. Filed: at −55 °C with iso_pw at its −27 % limit and poly
nominal, Rp ≈ 52 kΩ; flat, X = −3.3; with the card's TC (RDAC ≈ 144 kΩ, Rn ≈ 96 kΩ) X = −5.1.

**Deck.** ``case4_dac_range_tc.sp``: ``.op`` of four kit bridges (plan 100 : 80 : 120 kΩ and
preliminary 100 : 86 : 125 kΩ, each flat and by the card: xhigh_po body lengths scaled by
(1 + TC1 dT + TC2 dT²), TC1 = −1.47e-3 − 5e-7 rs, TC2 = 2.7e-6, tnom 25 °C, normalised to
27 °C), summing nodes held at VDD/2, X from the currents with all units at VDD and at VSS.
Sheets by length scaling under tt: p-well 2800, 3816, 4850 Ω/sq, poly 1700, 2000, 2300 Ω/sq
(the kit's low, nominal, high). Copies run under the ll and hh sections; they agree with the
scaled tt figures within 0.002 in X. 1.8 V; −55, 27, 125 °C.

**Figures** (X, mean of the two sides; A = 100 : 80 : 120, B = 100 : 86 : 125):

.. list-table::
   :header-rows: 1

   * - sheets (p-well, poly), temperature
     - Rp arm p / arm n
     - RDAC flat / card (A)
     - A flat / card
     - B flat / card
   * - the case: low, nominal; −55 °C
     - 55.0 / 56.5 kΩ
     - 119.9 / 146.4 kΩ
     - −2.60 / −4.50
     - −3.15 / −5.13
   * - ll section: low, low; −55 °C
     - 55.0 / 56.5 kΩ
     - 102.0 / 123.2 kΩ
     - −1.31 / −2.84
     - −1.80 / −3.39
   * - tt: nominal, nominal; −55 °C
     - 75.0 / 77.0 kΩ
     - 119.9 / 146.4 kΩ
     - −0.31 / −1.70
     - −0.76 / −2.21
   * - tt: nominal, nominal; 27 °C
     - 98.7 / 101.3 kΩ
     - 119.9 / 119.9 kΩ
     - 1.20 / 1.20
     - 0.81 / 0.81
   * - tt: nominal, nominal; 125 °C
     - 139.7 / 143.4 kΩ
     - 119.9 / 94.0 kΩ
     - 2.61 / 3.34
     - 2.28 / 3.05
   * - hh section: high, high; 125 °C
     - 177.6 / 182.3 kΩ
     - 137.9 / 106.1 kΩ
     - 2.93 / 3.64
     - 2.62 / 3.36
   * - low, high; −55 °C
     - 55.0 / 56.5 kΩ
     - 137.9 / 170.1 kΩ
     - −3.89 / −6.20
     - −4.49 / −6.89
   * - high, low; 125 °C
     - 177.6 / 182.3 kΩ
     - 102.0 / 81.4 kΩ
     - 3.73 / 4.19
     - 3.45 / 3.93

**Holds, with other figures.** For the case's own mix X leaves the range by the card: −4.50
(plan) and −5.13 (preliminary sizing), while the flat model reads −2.60 and −3.15. The filed
Rp of 52 kΩ leaves out iso_pw's TC2 (7.24e-6/K²); the kit gives 55.0 kΩ (arm p) and 56.5 kΩ
(arm n). At the corners of the specification, where the kit moves all resistors together
(tt, ll with ff, hh with ss), both sizings stay in range even by the card: from −3.39 (B, ll,
−55 °C) to +3.64 (A, hh, 125 °C). Every exit in the table needs p-well and poly spread
independently; with low p-well and high poly X leaves the range at −55 °C even flat (B,
−4.49).

**Rule.** The range bench runs each corner twice, flat and with the card's TC on Rn and RDAC,
and also with p-well and poly at opposite kit limits. The filed rule asks for range "at every
corner of the specification"; both sizings already pass that, so it would not catch the case.
The pass set must name the independent mixes it holds, at least the case's own (p-well at
either limit with poly nominal, at −55 and 125 °C, by the card). Over all independent limits
by the card X spans 10.4 (A) and 10.8 (B), more than the DAC's 8: no choice of Rn centres it;
holding all of them needs RDAC near 0.74 of 125 kΩ, with more DAC current and noise.

Other findings from these runs
==============================

- **Supply sensitivity from iso_pw's voltage coefficients.** X moves 0.0755 per volt from
  1.6 to 2.0 V (B, tt, 27 °C), against 0.0176 per kelvin: 4.28 K/V; the same 4.28 K/V at ll
  and hh and for A (deck case 4). The stretch row supply_sensitivity allows ±20 mK/V. The
  source is the card's voltage terms of iso_pw (0.0133/V on the voltage across the body,
  0.0302/V on the deep n-well above the lower terminal, deep n-well at VDD). The resistor
  study does not screen voltage coefficients yet.
- **The two arms differ.** The same voltage terms put the arm-n Rp, which sits lower under a
  VDD well, 2.6 % above the arm-p Rp (101.3 against 98.7 kΩ, tt, 27 °C, 1.8 V). sump balances
  at 0.75 and sumn at 0.88 units above code 4; at balance about 0.07 of a step (0.12 µA)
  flows as common-mode current into the summing nodes.
- **build/review/ was removed once** by another process while these runs were made; the
  script rebuilds every run folder from the decks.

Weaknesses of these probes
==========================

- Every deck sets rs = 0 on iso_pw's diode models; without it their iso_pw figures are wrong.
- Case 1: ideal integrator, code toggled by a clock rather than a closed loop; the change per
  clock is measured from the start of each period, and where the loop centres the output is
  not modelled. The code pairs suit the tt balance (X ≈ 0.8); under ll the balance lies near
  X = 0, so only the step figures of the ll run carry over. Card TC and MIM corner by hand.
- Case 2: no chopper, no switch; the injection is an assumed 1 nA DC. The bench resistor
  (300 kΩ) is this deck's choice; the summing-node and feedback figures do not depend on it
  while the OTA's output resistance is much larger.
- Case 3: behavioural only; v(out)/v(in) stands for the probed loop gain of an ideal probe.
- Case 4: sheets by length scaling (xhigh_po heads not scaled; the ll and hh section runs
  differ by under 0.002 in X); one body per resistor, no mismatch, no layout parasitics; the
  ½-LSB unit left out; 1.8 V except the supply steps at 27 °C.

Verdicts by case
================

1. Held: 6.7 pF moves 537 mV (tt) to 632 mV (ll) per step and clock, 806 to 948 mV over-ranged;
   ±0.3 V needs 18 to 21 pF in ngspice (26.5 pF by the card at 125 °C) and then 0.9 to 1.3 mS
   for 8 MHz, beyond the plan's OTA budget.
2. Held: the bench reads 5.57 µV for 67.5 µV (12.1 times less at 0.34 mS); the filed rule is
   8 % short and needs the summing-node voltage added, as in the rule above.
3. Held: 10 pF reads 9.8 MHz and 132° through Rcom against 4.9 MHz and 85° alone; the loop
   bench bypasses Rcom and keeps the strays.
4. Held for the case's mix (card −4.50 and −5.13, figures milder than filed: Rp 55.0 kΩ, not
   52 kΩ). Its rule as filed falls short: at the specification's corners both sizings already
   stay in range even by the card (−3.39 to +3.64), so "range at every corner of the
   specification" would not catch the case; only independent p-well and poly spreads leave
   the range, and the rule must name those mixes.
