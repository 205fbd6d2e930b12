# Resistor temperature study

Run: `python -m durloom.study.tempco --build build/study --report reports --jobs 3`; commit 0107472; 2026-12-20 21:04; ngspice-45; models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt, hh (high resistors) and ll (low). Machine-readable results: `build/study/study.json`. Figures below are from this run only.

## Summary

- Positive: iso_pw w 2.65 µm, simulated TC1 +3.525e-3 /K about 27 °C (card +3.525e-3). Negative: xhigh_po w 1.41 µm, simulated TC1 -0.002e-3 /K — flat in ngspice — against -2.471e-3 /K by its card.
- Proposed (tt, 27 °C): Rp 104.1 kΩ, Rn 89.25 kΩ, RDAC 111.6 kΩ (DAC unit 892.5 kΩ); bridge and DAC 27.3 µA at 1.8 V; worst resolution 0.391 mK rms at ss_125 with the paper's factors (limit 0.5 mK, the specification's resolution row); X -1.53 … +2.26 with simulated TCs, -2.89 … +2.89 with the card's TC for xhigh_po, -5.90 … +3.38 with the two types spread apart (out of −4…4).
- Noiseless bodies in ngspice: iso_pw, xhigh_po. The noise bench must add 4kT/R of each.
- Screen (d) with the kit's diode card as is: currents misread at a terminal away from 0 V for generic_pd w 0.42 µm up to 1.5%; generic_pd w 1 µm up to 4.6%; iso_pw w 2.65 µm up to 97.3%; iso_pw w 5.3 µm up to 172.4%. With that card no bench may read a current through, or balance a node beside, such a terminal.
- Screen (d) with the repaired diode card (`durloom.models`, rs = 0 on pw2dn and pd2nw): every candidate agrees within 1 % (worst 0.019%). The choice, the fits and the bridge below come from these runs: each of their decks includes the repair, and each run's log shows it taken. In the sign-off only a command bench that includes the repair before the sign-off's model header takes it (Choice, below).
- Supply: iso_pw's voltage terms (av, bv) with the deep n-well at VDD move the proposed bridge's balance by +4.32 K/V (tt, 27 °C, 1.6 to 2.0 V; +2.54 K/V with the card's TC for xhigh_po); the stretch row supply_sensitivity (-20 … 20 mK/V) is plainly out of reach unless the design changes.

## Bench

- One deck per device, width, section and diode card: 72 decks (36 with the repaired card, as many with the kit's card as is), each one ngspice process with one thread in its own folder under `build/study/runs/`.
- Sweep: `.dc temp -55 125 10` (19 temperatures). The resistor sits between a 0.1 V source and a 0 V ammeter; R = 0.1 V / I(ammeter). 0.1 V keeps the voltage terms of xhigh_po's body and of iso_pw's (av) within 0.2 % of zero bias and the dissipation at most 4.5 µW (27 °C), so the fit sees temperature only. iso_pw's well term (bv = 0.0302 /V, the kit's card) adds 3.02 %/V of well-to-terminal voltage: +5.4% here, the same at every temperature.
- Bodies: generic_nd's p-substrate at 0 V; generic_pd's n-well and iso_pw's deep n-well at 1.8 V, the highest voltage (at 0 V the deep-n-well junction conducts, design review DR10); high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.
- Diode card. The kit's pw2dn and pd2nw parasitic diodes (`libs.tech/combined/continuous/models_diodes.spice`, subcircuits `sky130_fd_pr__model__parasitic__diode_pw2dn` and `sky130_fd_pr__model__parasitic__diode_pd2nw`) carry `rs = {900*1e-12}`, which ngspice divides by the instance area given in µm² as a plain number: about 1e-11 Ω, a conductance near 1e11 S. With it the solution breaks KCL by microamperes at any terminal away from 0 V (SPARSE and KLU alike; design review, "Met on the way: iso_pw breaks Kirchhoff's current law"). Every deck of this study includes `diode_rs_repair.spice` before the kit's `.lib` line: the two subcircuits cut out of the kit file at run time by `durloom.models.diode_rs_repair`, with only that rs line set to 0. ngspice keeps the first definition of a subcircuit; each deck is checked to hold the include before its `.lib` line and each run's log to report the kit's two subcircuits as ignored redefinitions, or the run fails. The only decks without the repair are the screen-(d) runs "kit card as is" (the same deck, no noise), kept to show the fault per device; they run in `build/study/runs/*_kitcard/`. The repair also reaches the kit's 16 V drain-extended FETs (nfet_g5v0d16v0, pfet_g5v0d16v0), whose drain diodes use the same subcircuits; this study uses neither.
- Fit: least squares of R(T) = R27 (1 + TC1 (T − 27) + TC2 (T − 27)²) over all 19 points. The model cards state their TCs about 25 °C (xhigh_po), 30 °C (generic_nd, generic_pd, high_po, iso_pw) or no temperature (generic_po); each is re-expanded here about 27 °C, the same quadratic: TC1' = (TC1 + 2 TC2 d)/(1 + TC1 d + TC2 d²), TC2' = TC2/(1 + TC1 d + TC2 d²), d = 27 °C − Tnom.
- Screens: (a) simulated TC1 against the card's TC1 about 27 °C, agreeing within 10% or 5e-05 /K; (b) `.noise` of the return current at 1000 Hz, 27 °C, tt, against √(4kT/R) within 10%; (c) the `.op` at 27 °C converges in every section and equals the sweep's R interpolated at 27 °C within 100 ppm; (d) at the bridge's upper-arm bias (1.8 V through a 1000 Ω sense resistor, 0.9 V below) the supply current, the sense resistor's and the return current against the true current, read in a copy of the same terminal voltages shifted so that the top terminal sits at 0 V (bottom and body copied from the sense circuit by unity VCVSs, so that both copies carry one current), plus the sweep's and the lower arm's (0.9 V to 0 V) supply-side against return-side currents: all within 1%. Screen (d) runs twice: with the repaired diode card (every candidate must pass) and with the kit's card as is (the fault).

## Candidates

R at 27 °C is the sweep interpolated (cubic spline), 0.1 V across. Simulated TCs are about 27 °C; the card's as stated and re-expanded about 27 °C (tt section; xhigh_po's depends on the section).

| device | w × l (µm) | R(27 °C) tt | hh | ll | sim TC1 tt (/K) | sim TC2 tt (/K²) | sim TC1 hh | sim TC1 ll | fit residual (max) | card TC1, TC2 as stated | card TC1 about 27 °C | card TC2 about 27 °C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| generic_nd | 0.42 × 21 | 5.767 kΩ | 6.343 kΩ | 5.19 kΩ | +1.422e-3 | +0.66e-6 | +1.422e-3 | +1.422e-3 | 0.0 ppm | +1.422e-3, +0.66e-6 at 30 °C | +1.424e-3 | +0.66e-6 |
| generic_nd | 1 × 50 | 5.9 kΩ | 6.49 kΩ | 5.31 kΩ | +1.422e-3 | +0.66e-6 | +1.422e-3 | +1.422e-3 | 0.0 ppm | +1.422e-3, +0.66e-6 at 30 °C | +1.424e-3 | +0.66e-6 |
| generic_pd | 0.42 × 21 | 9.757 kΩ | 11.29 kΩ | 8.222 kΩ | +1.259e-3 | +2.20e-6 | +1.259e-3 | +1.259e-3 | 1.1 ppm | +1.259e-3, +2.20e-6 at 30 °C | +1.250e-3 | +2.21e-6 |
| generic_pd | 1 × 50 | 9.811 kΩ | 11.35 kΩ | 8.267 kΩ | +1.259e-3 | +2.20e-6 | +1.259e-3 | +1.259e-3 | 2.8 ppm | +1.259e-3, +2.20e-6 at 30 °C | +1.250e-3 | +2.21e-6 |
| generic_po | 0.33 × 16.5 | 2.903 kΩ | 3.348 kΩ | 2.535 kΩ | +0.892e-3 | +0.84e-6 | +0.892e-3 | +0.892e-3 | 0.0 ppm | +0.892e-3, +0.84e-6, no Tnom | +0.892e-3 | +0.84e-6 |
| generic_po | 1 × 50 | 2.553 kΩ | 2.945 kΩ | 2.23 kΩ | +0.892e-3 | +0.84e-6 | +0.892e-3 | +0.892e-3 | 0.0 ppm | +0.892e-3, +0.84e-6, no Tnom | +0.892e-3 | +0.84e-6 |
| high_po | 0.35 × 17.5 | 18.37 kΩ | 20.91 kΩ | 15.68 kΩ | +0.488e-3 | +1.17e-6 | +0.488e-3 | +0.487e-3 | 0.0 ppm | +0.514e-3, +1.22e-6 at 30 °C | +0.507e-3 | +1.22e-6 |
| high_po | 1.41 × 70.5 | 16.51 kΩ | 18.8 kΩ | 14.08 kΩ | +0.501e-3 | +1.21e-6 | +0.501e-3 | +0.500e-3 | 0.0 ppm | +0.514e-3, +1.22e-6 at 30 °C | +0.507e-3 | +1.22e-6 |
| xhigh_po | 0.35 × 10 | 73.55 kΩ | 84.57 kΩ | 62.52 kΩ | -0.001e-3 | -0.04e-6 | -0.001e-3 | -0.002e-3 | 0.0 ppm | -2.470e-3, +2.70e-6 at 25 °C | -2.471e-3 | +2.71e-6 |
| xhigh_po | 1.41 × 20 | 29.59 kΩ | 34.03 kΩ | 25.16 kΩ | -0.002e-3 | -0.06e-6 | -0.002e-3 | -0.002e-3 | 0.0 ppm | -2.470e-3, +2.70e-6 at 25 °C | -2.471e-3 | +2.71e-6 |
| iso_pw | 2.65 × 26.5 | 40.54 kΩ | 51.52 kΩ | 29.74 kΩ | +3.525e-3 | +7.31e-6 | +3.525e-3 | +3.525e-3 | 11.7 ppm | +3.531e-3, +7.24e-6 at 30 °C | +3.525e-3 | +7.32e-6 |
| iso_pw | 5.3 × 53 | 40.15 kΩ | 51.03 kΩ | 29.46 kΩ | +3.524e-3 | +7.31e-6 | +3.524e-3 | +3.525e-3 | 34.3 ppm | +3.531e-3, +7.24e-6 at 30 °C | +3.525e-3 | +7.32e-6 |

Where each card states its TC (kit file `libs.tech/combined/continuous/models_resistors.spice`):

- generic_nd: .model rndiff: tc1 = {tc1rsn}, tc2 = {tc2rsn}, tref = 30. Ngspice's R model has no tref: it warns 'unrecognized parameter (tref)' and applies the TC about TNOM 27 °C.
- generic_pd: .model rpdiff: tc1 = {tc1rsp}, tc2 = {tc2rsp}, tref = 30. Ngspice's R model has no tref: it warns 'unrecognized parameter (tref)' and applies the TC about TNOM 27 °C.
- generic_po: subckt sky130_fd_pr__res_generic_po .param: tc1 = {tc1rsgpu}, tc2 = {tc2rsgpu}. Instance tc1/tc2 with no reference stated; ngspice applies them about TNOM 27 °C.
- high_po: .model rbody_model in subckt sky130_fd_pr__res_high_po: tc1 = {tc1sky130_fd_pr__res_generic_pobody}, tc2 = {tc2sky130_fd_pr__res_generic_pobody}, tnom = 30. Body only; the head resistor (rhead_model) has no TC, so the device's TC is lower by the head's share.
- xhigh_po: .model resbody in subckt sky130_fd_pr__res_xhigh_po: tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}, tc2 = 2.7e-6, tnom = 25; sheet resistance from parameters_res_nom.spice. Body only (tc1 depends on the section's sheet resistance); ngspice drops it, the body being r = {expression of v()}; the heads (reshead, tc1 -4.3e-4) keep theirs. Per section: tt -2.470e-3, hh -2.620e-3, ll -2.320e-3 /K as stated.
- iso_pw: subckt sky130_fd_pr__res_iso_pw .param: vvt = 3.531e-3, ut = 7.238e-6, tref = 30.0. Written into the body's expression through temper, so ngspice applies it.

## Screens

Screens a to c and the repaired column of d: the repaired diode card. Currents in µA, tt, 27 °C.

| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | (d) currents, repaired diode card | (d) currents, kit's diode card as is |
|---|---|---|---|---|---|---|
| generic_nd | 0.42 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.695 pA/√Hz against √(4kT/R) 1.695 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 133.006, sense 133.006, return 133.006, true 133.006 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 133.006, sense 133.006, return 133.006, true 133.006 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| generic_nd | 1 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.676 pA/√Hz against √(4kT/R) 1.676 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 130.440, sense 130.440, return 130.440, true 130.440 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) | agrees: tt upper arm supply 130.440, sense 130.440, return 130.440, true 130.440 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) |
| generic_pd | 0.42 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.303 pA/√Hz against √(4kT/R) 1.303 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 83.666, sense 83.666, return 83.666, true 83.666 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | MISREADS: tt upper arm supply 83.600, sense 83.600, return 84.361, true 83.673 µA (0.82 %); lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.48 % (tt/hh/ll) |
| generic_pd | 1 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.300 pA/√Hz against √(4kT/R) 1.300 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 83.250, sense 83.250, return 83.250, true 83.250 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | MISREADS: tt upper arm supply 84.058, sense 84.058, return 79.537, true 83.168 µA (4.37 %); lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.55 % (tt/hh/ll) |
| generic_po | 0.33 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.390 pA/√Hz against √(4kT/R) 2.390 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 230.618, sense 230.618, return 230.618, true 230.618 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 230.618, sense 230.618, return 230.618, true 230.618 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| generic_po | 1 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.548 pA/√Hz against √(4kT/R) 2.548 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 253.309, sense 253.309, return 253.309, true 253.309 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 253.309, sense 253.309, return 253.309, true 253.309 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| high_po | 0.35 | agrees: +0.488e-3 against +0.507e-3 /K | thermal: 0.950 pA/√Hz against √(4kT/R) 0.950 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 46.452, sense 46.452, return 46.452, true 46.452 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 46.452, sense 46.452, return 46.452, true 46.452 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| high_po | 1.41 | agrees: +0.501e-3 against +0.507e-3 /K | thermal: 1.002 pA/√Hz against √(4kT/R) 1.002 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 51.386, sense 51.386, return 51.386, true 51.386 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 51.386, sense 51.386, return 51.386, true 51.386 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| xhigh_po | 0.35 | DISAGREES: -0.001e-3 against -2.471e-3 /K | NOISELESS: 0.026 pA/√Hz against √(4kT/R) 0.475 pA/√Hz (0.055) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 12.081, sense 12.081, return 12.081, true 12.081 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 12.081, sense 12.081, return 12.081, true 12.081 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| xhigh_po | 1.41 | DISAGREES: -0.002e-3 against -2.471e-3 /K | NOISELESS: 0.051 pA/√Hz against √(4kT/R) 0.748 pA/√Hz (0.068) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 29.441, sense 29.441, return 29.441, true 29.441 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 29.441, sense 29.441, return 29.441, true 29.441 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| iso_pw | 2.65 | agrees: +3.525e-3 against +3.525e-3 /K | NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.639 pA/√Hz (0.001) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 22.453, sense 22.453, return 22.453, true 22.453 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) | MISREADS: tt upper arm supply 29.503, sense 29.503, return 15.308, true 22.270 µA (32.48 %); lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 97.35 % (tt/hh/ll) |
| iso_pw | 5.3 | agrees: +3.524e-3 against +3.525e-3 /K | NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.643 pA/√Hz (0.001) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 22.665, sense 22.665, return 22.665, true 22.665 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.02 %; worst 0.02 % (tt/hh/ll) | MISREADS: tt upper arm supply 42.316, sense 42.316, return 15.403, true 22.152 µA (91.03 %); lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 172.41 % (tt/hh/ll) |

The sweep's R, read at its 0 V terminal, with the kit's card as is against the repaired card, all 19 temperatures and sections: identical as written (13 significant digits) for every candidate. R, TC and the bridge figures are all read at a 0 V terminal; the repair changes the readings at terminals away from 0 V (screen d).

Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C, repaired diode card). Upper arm: VDD to VDD/2; lower arm: VDD/2 to 0 V; wells at VDD, substrate terminals at 0 V; no sense resistor. The ratios are at VDD = 1.8 V; the slopes are ln(R(2.0 V)/R(1.6 V))/0.4 V, the supply step of the specification's supply_sensitivity row.

| device | w (µm) | upper arm / sweep | lower arm / sweep | upper / lower | upper arm, per V of VDD | lower arm, per V of VDD | body current at 27 °C (sweep) |
|---|---|---|---|---|---|---|---|
| generic_nd | 0.42 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| generic_nd | 1 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| generic_pd | 0.42 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 3.5 pA |
| generic_pd | 1 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 3.5 pA |
| generic_po | 0.33 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| generic_po | 1 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| high_po | 0.35 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| high_po | 1.41 | 1.0000 | 1.0000 | 1.0000 | 0.000 %/V | 0.000 %/V | 0 A |
| xhigh_po | 0.35 | 0.9993 | 0.9998 | 0.9995 | -0.053 %/V | -0.026 %/V | 0 A |
| xhigh_po | 1.41 | 0.9993 | 0.9998 | 0.9995 | -0.053 %/V | -0.027 %/V | 0 A |
| iso_pw | 2.65 | 0.9638 | 0.9893 | 0.9742 | +0.797 %/V | +2.191 %/V | 3.5 pA |
| iso_pw | 5.3 | 0.9638 | 0.9893 | 0.9742 | +0.797 %/V | +2.191 %/V | 3.5 pA |

## Choice

On the simulated TC1 at tt, from the runs with the repaired diode card (each of their decks includes the repair, and each run's log shows it taken): positive **iso_pw w = 2.65 µm** (+3.525e-3 /K), negative **xhigh_po w = 1.41 µm** (-0.002e-3 /K). A tie within 1e-9 /K goes to the row listed first (the narrower width).

The negative resistor's card states -2.471e-3 /K about 27 °C; ngspice gives -0.002e-3 /K. The simulated bridge therefore senses temperature through iso_pw alone, and the silicon's sensitivity would be larger than the simulation's.

The sign-off and the repair. In the sign-off a plain deck gets the kit's models first, and an include after them is ignored (ngspice keeps the first definition of a subcircuit), so a plain bench runs the kit's diode card as is. Only a command bench whose deck includes the repair before the sign-off's model header ($SIGNOFF_HEADER) takes it. The project's `bridge` bench (signoff/frontend.toml) is such a command bench. Every later bench that simulates generic_pd, xhigh_po or iso_pw must be one too (durloom design note, sections 4 and 7). generic_pd and iso_pw hold pw2dn or pd2nw in their kit subcircuits, which the diode repair replaces. xhigh_po's TC and noise and iso_pw's noise disagree with the cards in ngspice (screens a and b) and are not repaired yet.

## Proposed bridge and DAC

Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw 27 µA at 1.8 V, tt, 27 °C with the ½-LSB unit (budget 28.2 µA: the supply_current max 45 µA less 16.8 µA for OTA, CMFB and bias (durloom design note, section 3); the 1.2 µA left covers the bias effects above). Constraint: X within ±3 at all ten corners with the simulated TCs (version i) and with the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution of version (i) with the paper's factors (OTA noise 30% of the resistors' power, sinc² 1.33× bandwidth; the paper, section III.B), at 5 ms.

- Continuous optimum (tt, 27 °C, sweep bias): Rp 104.1 kΩ, Rn 89.26 kΩ, RDAC 115.6 kΩ (DAC unit 924.7 kΩ); worst resolution 0.388 mK rms.
- Rp: 2 × iso_pw w 2.650 µm, l 34.180 µm (52.06 kΩ each, 104.1 kΩ).
- Rn: 2 × xhigh_po w 1.410 µm, l 30.130 µm (44.62 kΩ each, 89.25 kΩ).
- DAC unit (proposal only): 20 × the Rn unit in series, 892.5 kΩ; RDAC = unit / 8 = 111.6 kΩ. The ½-LSB unit is two DAC units in series.
- For the schematic, in steps of 10 nm (the array primitive centres each unit on the kit's 5 nm grid): Rp unit w = 2.650 µm, l = 34.180 µm; Rn and DAC unit w = 1.410 µm, l = 30.130 µm (all four on that step).
- Unit resistances are scaled from the swept geometry by effective length (the card's length offset; heads and contacts ignored, under 1 %). They are a proposal for the schematic; the benches use the extracted netlist.
- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and both versions: 2.97 µA (half a step: 1.485 µA).
- Bridge and DAC current at 1.8 V, tt, 27 °C: 27.3 µA against the budget 28.2 µA, within it; the most at any corner: 37.45 µA at ff_m55 (the specification's supply row holds at tt_27 only).
- Worst resolution, version (i): 0.391 mK rms with the factors (0.297 mK bridge only) at ss_125; the resolution row's limit is 0.5 mK (the specification): met.
- X: version (i) -1.53 … +2.26; version (ii) -2.89 … +2.89; version (iii) -5.90 … +3.38 — **version (iii) leaves −4…4**.
- Bias (tt, 27 °C): with R at the bridge's own bias (table above; RDAC left at the sweep's) X is +0.55 on the arm with iso_pw on top and +0.67 on the arm with it below, against +0.71 from the sweep: the two arms differ by 0.12 units in simulation.

### Supply dependence: iso_pw's voltage terms and the supply_sensitivity row

iso_pw's card (libs.tech/combined/continuous/models_resistors.spice, subckt sky130_fd_pr__res_iso_pw .param: av = 0.0133, bv = 0.0302) scales R by (1 − av·|V(r0) − V(r1)|)·(1 + bv·(V(b) − min(V(r0), V(r1)))): av = 0.0133 /V on the voltage across the body, bv = 0.0302 /V on the deep n-well above the lower terminal. With the deep n-well at VDD and the summing nodes at VDD/2, the upper arm has VDD/2 across and the well VDD/2 above its lower terminal; the lower arm VDD/2 across and the well VDD above.

- Upper arm against lower arm (iso_pw w 2.65 µm, tt, 27 °C, 1.8 V): 0.9742 simulated; the card's formula gives 0.9742 (the av term is the same in both).
- R per volt of VDD (1.6 to 2.0 V, tt, 27 °C): upper arm +0.797 %/V, lower arm +2.191 %/V simulated; the card's formula at 1.8 V: +0.797 and +2.191 %/V. For xhigh_po w 1.41 µm: -0.053 and -0.027 %/V.
- The proposed bridge (Rp 104.1 kΩ, Rn 89.25 kΩ, RDAC 111.6 kΩ), tt, 27 °C: X moves +0.0365 /V at sump and +0.0973 /V at sumn against +0.0157 and +0.0153 /K: +2.33 and +6.37 K/V; the bridge (the mean of the two nodes, which the differential integrator balances together): **+4.32 K/V** (+4324 mK/V). The second review's probe found about 4.3 K/V for its bridge.
- With the card's TC for xhigh_po (version ii) the bridge senses +0.0263 /K and the figure is +2.54 K/V (+2544 mK/V).
- The stretch row supply_sensitivity allows -20 … 20 mK/V (the specification); this is 216 times that (version ii: 127 times). With the deep n-well at VDD the row is plainly out of reach: the figure comes from the card's own voltage terms, not from a numerical effect, and to first order it is Rp's mean change per volt over (TCp − TCn), whatever the values of Rp, Rn and RDAC. Only a change of design moves it (how the deep n-well is biased, or another positive resistor); this study does not size one.
- Method: R of each resistor at its arm's bias at 1.6, 1.8 and 2.0 V from the same decks (no sense resistor, repaired card); RDAC takes the mean of Rn's upper and lower factors (a DAC unit sits between VDD or VSS and a node); dX/dT from the sweep's R(T) at ±1 K about 27 °C.

### Version (i): simulated TCs, the ten corners (values of the units above)

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 104.1 kΩ | 89.25 kΩ | 111.6 kΩ | +3.525e-3 | -0.002e-3 | +0.71 | 0.163 | 0.214 | 27.3 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 79.15 kΩ | 89.23 kΩ | 111.5 kΩ | +3.059e-3 | +0.008e-3 | -0.64 | 0.128 | 0.168 | 30.03 µA |
| tt_125 | tt | tt | 125 | 1.8 | 147.4 kΩ | 89.17 kΩ | 111.5 kΩ | +3.502e-3 | -0.014e-3 | +1.98 | 0.254 | 0.333 | 24.78 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 100.6 kΩ | 102.6 kΩ | 128.2 kΩ | +3.059e-3 | +0.007e-3 | -0.10 | 0.149 | 0.196 | 25.17 µA |
| ss_27 | hh | hh | 27 | 1.8 | 132.3 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -0.002e-3 | +1.12 | 0.190 | 0.250 | 23.03 µA |
| ss_125 | hh | hh | 125 | 1.8 | 187.3 kΩ | 102.5 kΩ | 128.2 kΩ | +3.502e-3 | -0.014e-3 | +2.26 | 0.297 | 0.391 | 21.04 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 58.08 kΩ | 75.85 kΩ | 94.81 kΩ | +3.059e-3 | +0.008e-3 | -1.53 | 0.105 | 0.138 | 37.45 µA |
| ff_27 | ll | ll | 27 | 1.8 | 76.4 kΩ | 75.87 kΩ | 94.84 kΩ | +3.525e-3 | -0.002e-3 | +0.03 | 0.133 | 0.175 | 33.73 µA |
| ff_125 | ll | ll | 125 | 1.8 | 108.2 kΩ | 75.81 kΩ | 94.76 kΩ | +3.502e-3 | -0.014e-3 | +1.50 | 0.206 | 0.271 | 30.29 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 104.1 kΩ | 89.25 kΩ | 111.6 kΩ | +3.525e-3 | -0.002e-3 | +0.71 | 0.183 | 0.241 | 27.3 µA |

### Version (ii): the card's TC for xhigh_po (Rn and RDAC), simulated for iso_pw

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 104.1 kΩ | 89.25 kΩ | 111.6 kΩ | +3.525e-3 | -2.471e-3 | +0.71 | 0.096 | 0.126 | 27.3 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 79.15 kΩ | 109 kΩ | 136.2 kΩ | +3.059e-3 | -2.389e-3 | -1.88 | 0.068 | 0.089 | 26.65 µA |
| tt_125 | tt | tt | 125 | 1.8 | 147.4 kΩ | 69.96 kΩ | 87.45 kΩ | +3.502e-3 | -2.474e-3 | +2.63 | 0.164 | 0.215 | 29.91 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 100.6 kΩ | 126.6 kΩ | 158.2 kΩ | +3.059e-3 | -2.488e-3 | -1.29 | 0.077 | 0.101 | 22.1 µA |
| ss_27 | hh | hh | 27 | 1.8 | 132.3 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -2.623e-3 | +1.12 | 0.109 | 0.143 | 23.03 µA |
| ss_125 | hh | hh | 125 | 1.8 | 187.3 kΩ | 78.92 kΩ | 98.65 kΩ | +3.502e-3 | -2.719e-3 | +2.89 | 0.186 | 0.245 | 25.9 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 58.08 kΩ | 91.69 kΩ | 114.6 kΩ | +3.059e-3 | -2.288e-3 | -2.89 | 0.057 | 0.075 | 33.66 µA |
| ff_27 | ll | ll | 27 | 1.8 | 76.4 kΩ | 75.87 kΩ | 94.84 kΩ | +3.525e-3 | -2.320e-3 | +0.03 | 0.080 | 0.105 | 33.73 µA |
| ff_125 | ll | ll | 125 | 1.8 | 108.2 kΩ | 60.6 kΩ | 75.75 kΩ | +3.502e-3 | -2.239e-3 | +2.20 | 0.137 | 0.180 | 35.8 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 104.1 kΩ | 89.25 kΩ | 111.6 kΩ | +3.525e-3 | -2.471e-3 | +0.71 | 0.108 | 0.142 | 27.3 µA |

### Version (iii): the two resistor types spread apart, 1.8 V

iso_pw in one section and xhigh_po in the other; sim and card (the negative resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phh_nll_-55 | hh | ll | -55 | 1.8 | 100.6 kΩ | 75.85 kΩ | 94.81 kΩ | +3.059e-3 | +0.008e-3 | +1.23 | 0.165 | 0.217 | 30.9 µA |
| phh_nll_-55 | hh | ll | -55 | 1.8 | 100.6 kΩ | 91.69 kΩ | 114.6 kΩ | +3.059e-3 | -2.288e-3 | +0.44 | 0.088 | 0.116 | 27.11 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 132.3 kΩ | 75.87 kΩ | 94.84 kΩ | +3.525e-3 | -0.002e-3 | +2.13 | 0.212 | 0.279 | 28.75 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 132.3 kΩ | 75.87 kΩ | 94.84 kΩ | +3.525e-3 | -2.320e-3 | +2.13 | 0.128 | 0.168 | 28.75 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 187.3 kΩ | 75.81 kΩ | 94.76 kΩ | +3.502e-3 | -0.014e-3 | +2.98 | 0.335 | 0.440 | 26.77 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 187.3 kΩ | 60.6 kΩ | 75.75 kΩ | +3.502e-3 | -2.239e-3 | +3.38 | 0.225 | 0.296 | 32.28 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 58.08 kΩ | 102.6 kΩ | 128.2 kΩ | +3.059e-3 | +0.007e-3 | -3.83 | 0.097 | 0.127 | 31.73 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 58.08 kΩ | 126.6 kΩ | 158.2 kΩ | +3.059e-3 | -2.488e-3 | -5.90 **out of range** | — [1] | — [1] | 28.65 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 76.4 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -0.002e-3 | -1.72 | 0.121 | 0.159 | 28 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 76.4 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -2.623e-3 | -1.72 | 0.070 | 0.091 | 28 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 108.2 kΩ | 102.5 kΩ | 128.2 kΩ | +3.502e-3 | -0.014e-3 | +0.26 | 0.186 | 0.244 | 24.56 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 108.2 kΩ | 78.92 kΩ | 98.65 kΩ | +3.502e-3 | -2.719e-3 | +1.35 | 0.115 | 0.151 | 29.42 µA |

[1] the DAC cannot balance this bridge: 1/Rn - 1/Rp + 1/RDAC is not positive.

The continuous optimum before rounding to units gives 0.388 mK at ss_125.

## What disagrees, and what is not covered

- generic_pd w 0.42 µm: current with the kit's diode card as is MISREADS: tt upper arm supply 83.600, sense 83.600, return 84.361, true 83.673 µA (0.82 %); lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.48 % (tt/hh/ll) (the kit's fault; the repaired card agrees).
- generic_pd w 1 µm: current with the kit's diode card as is MISREADS: tt upper arm supply 84.058, sense 84.058, return 79.537, true 83.168 µA (4.37 %); lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.55 % (tt/hh/ll) (the kit's fault; the repaired card agrees).
- xhigh_po w 0.35 µm: TC disagrees with its card: DISAGREES: -0.001e-3 against -2.471e-3 /K.
- xhigh_po w 0.35 µm: noise NOISELESS: 0.026 pA/√Hz against √(4kT/R) 0.475 pA/√Hz (0.055). The noise bench must add 4kT/R of this body.
- xhigh_po w 1.41 µm: TC disagrees with its card: DISAGREES: -0.002e-3 against -2.471e-3 /K.
- xhigh_po w 1.41 µm: noise NOISELESS: 0.051 pA/√Hz against √(4kT/R) 0.748 pA/√Hz (0.068). The noise bench must add 4kT/R of this body.
- iso_pw w 2.65 µm: noise NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.639 pA/√Hz (0.001). The noise bench must add 4kT/R of this body.
- iso_pw w 2.65 µm: current with the kit's diode card as is MISREADS: tt upper arm supply 29.503, sense 29.503, return 15.308, true 22.270 µA (32.48 %); lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 97.35 % (tt/hh/ll) (the kit's fault; the repaired card agrees).
- iso_pw w 5.3 µm: noise NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.643 pA/√Hz (0.001). The noise bench must add 4kT/R of this body.
- iso_pw w 5.3 µm: current with the kit's diode card as is MISREADS: tt upper arm supply 42.316, sense 42.316, return 15.403, true 22.152 µA (91.03 %); lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 172.41 % (tt/hh/ll) (the kit's fault; the repaired card agrees).
- Design review DR10 compared the supply branch with the sense resistor only. With the kit's card those two agree for every device (one branch, no kit diode on its node); the resistor's own current, read at its return or at a 0 V terminal, is what differs (screen d, kit card).
- The repair is generated from the kit at run time and checked strictly (both subcircuits once each, the rs line exactly once in each and exactly as expected, the include before the `.lib` line in every deck, ngspice's redefinition warnings in every log). A kit whose diode text changes stops the study until the repair is looked at again. ngspice's warning names the subcircuit, not the definition it kept: that the first one is kept rests on ngspice's behaviour, which tests/test_models.py checks (included after the `.lib` line the repair leaves the fault), and on screen (d) passing with the repaired card.
- ngspice ignores `tref = 30` on the diffusion resistors' R models (it warns 'unrecognized parameter (tref) - ignored') and applies their TCs about TNOM 27 °C; their R(27 °C) is therefore the card's R(30 °C).
- R, TC and the bridge figures come from the sweep bias (0.1 V across); the bias table above gives the change at the bridge's own bias. Where upper and lower arm differ, the two bridge arms are not equal in simulation.
- The bridge figures use the paper's equations with R and TC from the swept units scaled by length; interconnect, the DAC switches and mismatch are not in them.
- Version (iii) is reported, not designed for: the specification's corners move both resistor types together.
