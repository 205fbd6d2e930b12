# Resistor temperature study

Run: `python -m durloom.study.tempco --build build/study --report reports`; commit 41de0e6, uncommitted work tree; 2026-12-21 04:21; ngspice-45; models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt, hh (high resistors) and ll (low). Machine-readable results: `build/study/study.json`. Figures below are from this run only.

## Summary

- Simulated: every repair of `durloom.models` in force (`model_repairs.spice` in every deck, each run's log checked for it): the diode rs = 0, xhigh_po's body with its card's TC, noisy bodies (Bench). The rows, screens, choice and designs below come from these runs.
- Positive: iso_pw w 2.65 µm, simulated TC1 +3.525e-3 /K about 27 °C (card +3.525e-3). Negative: xhigh_po w 1.41 µm, simulated TC1 -2.462e-3 /K against -2.471e-3 /K by its card (screen a agrees). Its card's TC was fitted on 1.4 kΩ/sq silicon, to be updated with 2 kΩ/sq silicon (the kit's comment, Candidates).
- As the kit writes the resistor bodies (the diode repair only; the one figure of those runs): iso_pw w 2.65 µm TC1 +3.525e-3 /K, noise 0.001 of √(4kT/R); xhigh_po w 1.41 µm TC1 -0.002e-3 /K (flat; card -2.471e-3), noise 0.068 of √(4kT/R). The base design searched with those curves: worst resolution 0.391 mK rms at ss_125, 27.3 µA at tt 27 °C.
- Base design (k = 1, the least worst-corner resolution at 27 µA): Rp 104.2 kΩ, Rn 89.28 kΩ, RDAC 111.6 kΩ; 27.29 µA at 1.8 V, tt, 27 °C; worst resolution 0.245 mK rms at ss_125 with the paper's factors (limit 0.5 mK, the specification's resolution row); X -2.89 … +2.89.
- As drawn at the provisional k = 3.2 (durloom.study.budget; table in `reports/frontend_budget.md`): Rp 8 × iso_pw, Rn 8 × xhigh_po, DAC unit 8 × xhigh_po 1.41 × 250.46 µm (Rp 333.2 kΩ, Rn 285.7 kΩ, RDAC 369.8 kΩ); bridge and DAC 8.438 µA at 1.8 V, tt, 27 °C, leaving 36.56 µA of the supply_current row's 45 µA for OTA, CMFB and bias; worst resolution 0.435 mK rms at ss_125 with the paper's factors; X -2.99 … +3.00 with simulated TCs, -3.00 … +3.00 with the card's TC for xhigh_po, -6.11 … +3.50 with the two types spread apart (out of −4…4).
- Noise (screen b): every body's noise is √(4kT/R) within 0.001 %, xhigh_po's and iso_pw's through the repair's noisy=1; as the kit writes them their ratios are the as-kit line's.
- Screen (d) with the kit's text as is: currents misread at a terminal away from 0 V for generic_pd w 0.42 µm up to 1.5%; generic_pd w 1 µm up to 4.6%; iso_pw w 2.65 µm up to 97.3%; iso_pw w 5.3 µm up to 172.4%. With the kit's diode card no bench may read a current through, or balance a node beside, such a terminal.
- Screen (d) with the repair: every candidate agrees within 1 % (worst 0.019%). In the sign-off only a command bench that includes the repair before the sign-off's model header takes it (Choice, below).
- Supply: iso_pw's voltage terms (av, bv) with the deep n-well at VDD move the base design's balance by +2.55 K/V (tt, 27 °C, 1.6 to 2.0 V; +2.54 K/V with the card's TC for xhigh_po); the stretch row supply_sensitivity (-20 … 20 mK/V) is plainly out of reach unless the design changes.

## Bench

- One deck per device, width, section and model text: 108 decks (36 of each of 3 model texts), each one ngspice process with one thread in its own folder under `build/study/runs/`.
- Sweep: `.dc temp -55 125 10` (19 temperatures). The resistor sits between a 0.1 V source and a 0 V ammeter; R = 0.1 V / I(ammeter). 0.1 V keeps the voltage terms of xhigh_po's body and of iso_pw's (av) within 0.2 % of zero bias and the dissipation at most 4.5 µW (27 °C), so the fit sees temperature only. iso_pw's well term (bv = 0.0302 /V, the kit's card) adds 3.02 %/V of well-to-terminal voltage: +5.4% here, the same at every temperature.
- Bodies: generic_nd's p-substrate at 0 V; generic_pd's n-well and iso_pw's deep n-well at 1.8 V, the highest voltage (at 0 V the deep-n-well junction conducts; durloom design note, section 4); high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.
- Model text with every repair (runs `build/study/runs/<device>_w<w>_<section>/`). Each deck includes `model_repairs.spice` (`durloom.models.model_repairs`, generated from the kit's own files at run time) before the kit's models, and loads the kit's section without its models_resistors.spice, which the file replaces whole (ngspice 45 cannot redefine a subcircuit that holds `.param` lines). It changes three things. (1) The kit's pw2dn and pd2nw diodes (`libs.tech/combined/continuous/models_diodes.spice`) carry `rs = {900*1e-12}`, which ngspice divides by the instance area given in µm² as a plain number: about 1e-11 Ω, which breaks KCL by microamperes at any terminal away from 0 V (SPARSE and KLU alike; durloom design note, section 4); the two subcircuits are redefined with only that rs set to 0. (2) xhigh_po's body `r = {expression of v()}`, on which ngspice drops the card's TC, is multiplied by the card's TC about its tnom 25 °C through temper. (3) `noisy=1` on the bodies of xhigh_po and iso_pw, which ngspice otherwise reads as noiseless. Each deck is checked to hold the include before the kit's first model line and no line that loads the kit's resistor file, and each run's log to report the kit's two diode subcircuits as ignored redefinitions and no redefinition of the two bodies (`durloom.models.check_repairs_taken`), or the run fails. The diode repair also reaches the kit's 16 V drain-extended FETs (nfet_g5v0d16v0, pfet_g5v0d16v0), whose drain diodes use the same subcircuits; this study uses neither.
- Model text with the diode repair only (runs `build/study/runs/*_diode/`): the same decks with the diode repair before the kit's `.lib` line, so that ngspice reads the resistor bodies as the kit writes them. They give the one as-kit line of the Summary and nothing else.
- The kit's text as is (runs `build/study/runs/*_kitcard/`, the same decks with no repair and no noise): screen (d)'s fault per device.
- Fit: least squares of R(T) = R27 (1 + TC1 (T − 27) + TC2 (T − 27)²) over all 19 points. The model cards state their TCs about 25 °C (xhigh_po), 30 °C (generic_nd, generic_pd, high_po, iso_pw) or no temperature (generic_po); each is re-expanded here about 27 °C, the same quadratic: TC1' = (TC1 + 2 TC2 d)/(1 + TC1 d + TC2 d²), TC2' = TC2/(1 + TC1 d + TC2 d²), d = 27 °C − Tnom.
- Screens: (a) simulated TC1 against the card's TC1 about 27 °C, agreeing within 10% or 5e-05 /K; (b) `.noise` of the return current at 1000 Hz, 27 °C, tt, against √(4kT/R) within 10%; (c) the `.op` at 27 °C converges in every section and equals the sweep's R interpolated at 27 °C within 100 ppm; (d) at the bridge's upper-arm bias (1.8 V through a 1000 Ω sense resistor, 0.9 V below) the supply current, the sense resistor's and the return current against the true current, read in a copy of the same terminal voltages shifted so that the top terminal sits at 0 V (bottom and body copied from the sense circuit by unity VCVSs, so that both copies carry one current), plus the sweep's and the lower arm's (0.9 V to 0 V) supply-side against return-side currents: all within 1%. Screen (d) runs twice: with the repair (every candidate must pass) and with the kit's text as is (the fault).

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
| xhigh_po | 1.41 × 20 | 29.45 kΩ | 33.85 kΩ | 25.04 kΩ | -2.462e-3 | +2.64e-6 | -2.613e-3 | -2.311e-3 | 0.0 ppm | -2.470e-3, +2.70e-6 at 25 °C | -2.471e-3 | +2.71e-6 |
| xhigh_po | 0.35 × 10 | 73.18 kΩ | 84.13 kΩ | 62.23 kΩ | -2.465e-3 | +2.67e-6 | -2.617e-3 | -2.314e-3 | 0.0 ppm | -2.470e-3, +2.70e-6 at 25 °C | -2.471e-3 | +2.71e-6 |
| iso_pw | 2.65 × 26.5 | 40.54 kΩ | 51.52 kΩ | 29.74 kΩ | +3.525e-3 | +7.31e-6 | +3.525e-3 | +3.525e-3 | 11.7 ppm | +3.531e-3, +7.24e-6 at 30 °C | +3.525e-3 | +7.32e-6 |
| iso_pw | 5.3 × 53 | 40.15 kΩ | 51.03 kΩ | 29.46 kΩ | +3.524e-3 | +7.31e-6 | +3.524e-3 | +3.525e-3 | 34.3 ppm | +3.531e-3, +7.24e-6 at 30 °C | +3.525e-3 | +7.32e-6 |

Where each card states its TC (kit file `libs.tech/combined/continuous/models_resistors.spice`):

- generic_nd: .model rndiff: tc1 = {tc1rsn}, tc2 = {tc2rsn}, tref = 30. Ngspice's R model has no tref: it warns 'unrecognized parameter (tref)' and applies the TC about TNOM 27 °C.
- generic_pd: .model rpdiff: tc1 = {tc1rsp}, tc2 = {tc2rsp}, tref = 30. Ngspice's R model has no tref: it warns 'unrecognized parameter (tref)' and applies the TC about TNOM 27 °C.
- generic_po: subckt sky130_fd_pr__res_generic_po .param: tc1 = {tc1rsgpu}, tc2 = {tc2rsgpu}. Instance tc1/tc2 with no reference stated; ngspice applies them about TNOM 27 °C.
- high_po: .model rbody_model in subckt sky130_fd_pr__res_high_po: tc1 = {tc1sky130_fd_pr__res_generic_pobody}, tc2 = {tc2sky130_fd_pr__res_generic_pobody}, tnom = 30. Body only; the head resistor (rhead_model) has no TC, so the device's TC is lower by the head's share.
- xhigh_po: .model resbody in subckt sky130_fd_pr__res_xhigh_po: tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}, tc2 = 2.7e-6, tnom = 25; sheet resistance from parameters_res_nom.spice. Body only (tc1 depends on the section's sheet resistance); ngspice drops it, the body being r = {expression of v()}; the heads (reshead, tc1 -4.3e-4) keep theirs. That is the kit's text; the body repair writes the card's TC into the body's expression with temper about its tnom, so the simulated TC above is the card's. Per section: tt -2.470e-3, hh -2.620e-3, ll -2.320e-3 /K as stated; the card's TC for xhigh_po was fitted on 1.4 kΩ/sq silicon: the kit's own comment above the subcircuit in models_resistors.spice says its data come from a lot with 1.4 kΩ/sq and that the model is to be updated with 2 kΩ/sq silicon.
- iso_pw: subckt sky130_fd_pr__res_iso_pw .param: vvt = 3.531e-3, ut = 7.238e-6, tref = 30.0. Written into the body's expression through temper, so ngspice applies it.

## Screens

Screens a to c and the first column of d: every repair in force. Currents in µA, tt, 27 °C.

| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | (d) currents, with the repair | (d) currents, kit's text as is |
|---|---|---|---|---|---|---|
| generic_nd | 0.42 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.695 pA/√Hz against √(4kT/R) 1.695 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 133.006, sense 133.006, return 133.006, true 133.006 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 133.006, sense 133.006, return 133.006, true 133.006 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| generic_nd | 1 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.676 pA/√Hz against √(4kT/R) 1.676 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 130.440, sense 130.440, return 130.440, true 130.440 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) | agrees: tt upper arm supply 130.440, sense 130.440, return 130.440, true 130.440 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) |
| generic_pd | 0.42 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.303 pA/√Hz against √(4kT/R) 1.303 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 83.666, sense 83.666, return 83.666, true 83.666 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | MISREADS: tt upper arm supply 83.600, sense 83.600, return 84.361, true 83.673 µA (0.82 %); lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.48 % (tt/hh/ll) |
| generic_pd | 1 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.300 pA/√Hz against √(4kT/R) 1.300 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 83.250, sense 83.250, return 83.250, true 83.250 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | MISREADS: tt upper arm supply 84.058, sense 84.058, return 79.537, true 83.168 µA (4.37 %); lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.55 % (tt/hh/ll) |
| generic_po | 0.33 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.390 pA/√Hz against √(4kT/R) 2.390 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 230.618, sense 230.618, return 230.618, true 230.618 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 230.618, sense 230.618, return 230.618, true 230.618 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| generic_po | 1 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.548 pA/√Hz against √(4kT/R) 2.548 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 253.309, sense 253.309, return 253.309, true 253.309 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 253.309, sense 253.309, return 253.309, true 253.309 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| high_po | 0.35 | agrees: +0.488e-3 against +0.507e-3 /K | thermal: 0.950 pA/√Hz against √(4kT/R) 0.950 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 46.452, sense 46.452, return 46.452, true 46.452 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 46.452, sense 46.452, return 46.452, true 46.452 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| high_po | 1.41 | agrees: +0.501e-3 against +0.507e-3 /K | thermal: 1.002 pA/√Hz against √(4kT/R) 1.002 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 51.386, sense 51.386, return 51.386, true 51.386 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 51.386, sense 51.386, return 51.386, true 51.386 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| xhigh_po | 1.41 | agrees: -2.462e-3 against -2.471e-3 /K | thermal: 0.750 pA/√Hz against √(4kT/R) 0.750 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 29.581, sense 29.581, return 29.581, true 29.581 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 29.441, sense 29.441, return 29.441, true 29.441 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| xhigh_po | 0.35 | agrees: -2.465e-3 against -2.471e-3 /K | thermal: 0.476 pA/√Hz against √(4kT/R) 0.476 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 12.140, sense 12.140, return 12.140, true 12.140 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) | agrees: tt upper arm supply 12.081, sense 12.081, return 12.081, true 12.081 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (tt/hh/ll) |
| iso_pw | 2.65 | agrees: +3.525e-3 against +3.525e-3 /K | thermal: 0.639 pA/√Hz against √(4kT/R) 0.639 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 22.453, sense 22.453, return 22.453, true 22.453 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (tt/hh/ll) | MISREADS: tt upper arm supply 29.503, sense 29.503, return 15.308, true 22.270 µA (32.48 %); lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 97.35 % (tt/hh/ll) |
| iso_pw | 5.3 | agrees: +3.524e-3 against +3.525e-3 /K | thermal: 0.643 pA/√Hz against √(4kT/R) 0.643 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 22.665, sense 22.665, return 22.665, true 22.665 µA (0.00 %); lower arm supply against return 0.00 %; sweep supply against return 0.02 %; worst 0.02 % (tt/hh/ll) | MISREADS: tt upper arm supply 42.316, sense 42.316, return 15.403, true 22.152 µA (91.03 %); lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 172.41 % (tt/hh/ll) |

The sweep's R, read at its 0 V terminal, with the kit's text as is against the repaired, all 19 temperatures and sections: identical as written (13 significant digits) for every candidate whose body the repair leaves alone. xhigh_po w 1.41 µm and xhigh_po w 0.35 µm differ by up to 30.6%: the card's TC, which ngspice drops on the kit's body. R, TC and the bridge figures are all read at a 0 V terminal; the diode repair changes the readings at terminals away from 0 V (screen d).

Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C, with the repair). Upper arm: VDD to VDD/2; lower arm: VDD/2 to 0 V; wells at VDD, substrate terminals at 0 V; no sense resistor. The ratios are at VDD = 1.8 V; the slopes are ln(R(2.0 V)/R(1.6 V))/0.4 V, the supply step of the specification's supply_sensitivity row.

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
| xhigh_po | 1.41 | 0.9993 | 0.9998 | 0.9995 | -0.053 %/V | -0.027 %/V | 0 A |
| xhigh_po | 0.35 | 0.9993 | 0.9998 | 0.9995 | -0.053 %/V | -0.026 %/V | 0 A |
| iso_pw | 2.65 | 0.9638 | 0.9893 | 0.9742 | +0.797 %/V | +2.191 %/V | 3.5 pA |
| iso_pw | 5.3 | 0.9638 | 0.9893 | 0.9742 | +0.797 %/V | +2.191 %/V | 3.5 pA |

## Choice

On the simulated TC1 at tt, from the runs with every repair: positive **iso_pw w = 2.65 µm** (+3.525e-3 /K), negative **xhigh_po w = 1.41 µm** (-2.462e-3 /K). Two widths of one device whose TC1s lie within 1 % of the extreme one are a tie, and a tie goes to the width listed first, the one the design prefers (durloom.study.devices gives the reasons); between devices a difference within 1e-9 /K goes to the one listed first. xhigh_po w 0.35 µm (-2.465e-3 /K) is 0.13 % more negative: a tie, which goes to w 1.41 µm.

The negative resistor's card states -2.471e-3 /K about 27 °C; ngspice gives -2.462e-3 /K. The simulated bridge senses temperature through both resistors, as the card says.

The sign-off and the repair. In the sign-off a plain deck gets the kit's models first, and an include after them is ignored (ngspice keeps the first definition of a subcircuit), so a plain bench runs the kit's text as is. Only a command bench whose deck includes the repair before the sign-off's model header ($SIGNOFF_HEADER) takes it, and it leaves the header's models_resistors.spice out, which the body repair replaces (durloom.bench.repaired). The project's `bridge` bench (signoff/frontend.toml) is such a command bench. Every later bench that simulates generic_pd, xhigh_po or iso_pw must be one too (durloom design note, sections 4 and 7). generic_pd and iso_pw hold pw2dn or pd2nw in their kit subcircuits, which the diode repair replaces. xhigh_po and iso_pw hold the bodies that the body repair rewrites.

## Proposed bridge and DAC

Base design (k = 1). Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw 27 µA at 1.8 V, tt, 27 °C with the ½-LSB unit (budget 28.2 µA: the supply_current max 45 µA less 16.8 µA for OTA, CMFB and bias (durloom design note, section 3); the 1.2 µA left covers the bias effects above). Constraint: X within ±3 at all ten corners with the simulated TCs (version i) and with the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution of version (i) with the paper's factors (OTA noise 30% of the resistors' power, sinc² 1.33× bandwidth; the paper, section III.B), at 5 ms. Resolution squared times current does not depend on the scale, so this is the best shape at any current.

- Continuous optimum (tt, 27 °C, sweep bias): Rp 104.1 kΩ, Rn 89.27 kΩ, RDAC 115.5 kΩ (DAC unit 924.4 kΩ); worst resolution 0.243 mK rms at ss_125.
- Rp: 2 × iso_pw w 2.650 µm, l 34.190 µm (52.08 kΩ each, 104.2 kΩ).
- Rn: 2 × xhigh_po w 1.410 µm, l 30.290 µm (44.64 kΩ each, 89.28 kΩ).
- DAC unit: 20 × xhigh_po w 1.410 µm, l 30.290 µm in series, 892.8 kΩ; RDAC = unit / 8 = 111.6 kΩ. The ½-LSB unit is two DAC units in series.
- Bridge and DAC current at 1.8 V, tt, 27 °C: 27.29 µA against the budget 28.2 µA, within it; the most at any corner: 35.77 µA at ff_125.
- Worst resolution, version (i): 0.245 mK rms with the factors (0.186 mK bridge only) at ss_125; the resolution row's limit is 0.5 mK (the specification): met.
- X: version (i) -2.89 … +2.89; version (ii) -2.90 … +2.89 (design limit ±3); version (iii) -5.89 … +3.38 — **version (iii) leaves −4…4**.

### As drawn at the provisional k = 3.2

The front end's budget (durloom.study.budget; its table against k, assumptions and choice in `reports/frontend_budget.md`) scales every resistor of the base design by k. Provisional k = 3.2 under a window of ±0.45 V per side: tightest margin resolution, 12.5 %; every margin reaches 10 %. The units as drawn take an even count per resistor: the bridge interdigitates the two arms' units (ABBA).

- Rp: 8 × iso_pw w 2.650 µm, l 27.240 µm (41.65 kΩ each, 333.2 kΩ).
- Rn: 8 × xhigh_po w 1.410 µm, l 24.240 µm (35.71 kΩ each, 285.7 kΩ).
- DAC unit: 8 × xhigh_po w 1.410 µm, l 250.460 µm in series, 2.958 MΩ; RDAC = unit / 8 = 369.8 kΩ. The ½-LSB unit is two DAC units in series.
- Bridge and DAC current at 1.8 V, tt, 27 °C: 8.438 µA; the remainder of the supply_current row's 45 µA for OTA, CMFB and bias at tt, 27 °C: **36.56 µA**. The most at any corner: 11.05 µA at ff_125 (the specification's supply row holds at tt_27 only).
- Worst resolution, version (i): 0.435 mK rms with the factors (0.331 mK bridge only) at ss_125; the resolution row's limit is 0.5 mK (the specification): met.
- X: version (i) -2.99 … +3.00; version (ii) -3.00 … +3.00 (design limit ±3, **exceeded**); version (iii) -6.11 … +3.50 — **version (iii) leaves −4…4**.
- Units for the schematic, in steps of 10 nm (the array primitive centres each unit on the kit's 5 nm grid): all on that step. Unit resistances are scaled from the swept geometry by effective length (the card's length offset; heads and contacts ignored, under 1 %); the benches use the extracted netlist.
- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and versions (i) and (ii), as drawn: 895.9 nA (half a step: 448 nA).
- Bias (tt, 27 °C, as drawn): with R at the bridge's own bias (table above; RDAC left at the sweep's) X is +0.57 on the arm with iso_pw on top and +0.69 on the arm with it below, against +0.74 from the sweep: the two arms differ by 0.12 units in simulation.

### Supply dependence: iso_pw's voltage terms and the supply_sensitivity row

iso_pw's card (libs.tech/combined/continuous/models_resistors.spice, subckt sky130_fd_pr__res_iso_pw .param: av = 0.0133, bv = 0.0302) scales R by (1 − av·|V(r0) − V(r1)|)·(1 + bv·(V(b) − min(V(r0), V(r1)))): av = 0.0133 /V on the voltage across the body, bv = 0.0302 /V on the deep n-well above the lower terminal. With the deep n-well at VDD and the summing nodes at VDD/2 (durloom design note, section 4), the upper arm has VDD/2 across and the well VDD/2 above its lower terminal; the lower arm VDD/2 across and the well VDD above.

- Upper arm against lower arm (iso_pw w 2.65 µm, tt, 27 °C, 1.8 V): 0.9742 simulated; the card's formula gives 0.9742 (the av term is the same in both).
- R per volt of VDD (1.6 to 2.0 V, tt, 27 °C): upper arm +0.797 %/V, lower arm +2.191 %/V simulated; the card's formula at 1.8 V: +0.797 and +2.191 %/V. For xhigh_po w 1.41 µm: -0.053 and -0.027 %/V.
- The base design (Rp 104.2 kΩ, Rn 89.28 kΩ, RDAC 111.6 kΩ), tt, 27 °C: X moves +0.0365 /V at sump and +0.0973 /V at sumn against +0.0266 and +0.0259 /K: +1.37 and +3.75 K/V; the bridge (the mean of the two nodes, which the differential integrator balances together): **+2.55 K/V** (+2547 mK/V). Scaled by k the figure is the same to first order (below), so it holds for the design as drawn.
- With the card's TC for xhigh_po (version ii) the bridge senses +0.0263 /K and the figure is +2.54 K/V (+2544 mK/V).
- The stretch row supply_sensitivity allows -20 … 20 mK/V (the specification); this is 127 times that (version ii: 127 times). With the deep n-well at VDD the row is plainly out of reach: the figure comes from the card's own voltage terms, not from a numerical effect, and to first order it is Rp's mean change per volt over (TCp − TCn), whatever the values of Rp, Rn and RDAC. Only a change of design moves it (how the deep n-well is biased, or another positive resistor); this study does not size one.
- Method: R of each resistor at its arm's bias at 1.6, 1.8 and 2.0 V from the same decks (no sense resistor, with the repair); RDAC takes the mean of Rn's upper and lower factors (a DAC unit sits between VDD or VSS and a node); dX/dT from the sweep's R(T) at ±1 K about 27 °C.

### Version (i): simulated TCs, the ten corners (as drawn, k = 3.2)

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 333.2 kΩ | 285.7 kΩ | 369.8 kΩ | +3.525e-3 | -2.462e-3 | +0.74 | 0.171 | 0.225 | 8.438 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 253.3 kΩ | 348.4 kΩ | 451 kΩ | +3.059e-3 | -2.374e-3 | -1.94 | 0.121 | 0.159 | 8.257 µA |
| tt_125 | tt | tt | 125 | 1.8 | 471.7 kΩ | 224 kΩ | 289.9 kΩ | +3.502e-3 | -2.480e-3 | +2.72 | 0.291 | 0.383 | 9.225 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 321.9 kΩ | 404.6 kΩ | 523.7 kΩ | +3.059e-3 | -2.473e-3 | -1.33 | 0.137 | 0.181 | 6.846 µA |
| ss_27 | hh | hh | 27 | 1.8 | 423.5 kΩ | 328.4 kΩ | 425 kΩ | +3.525e-3 | -2.613e-3 | +1.16 | 0.194 | 0.256 | 7.116 µA |
| ss_125 | hh | hh | 125 | 1.8 | 599.5 kΩ | 252.6 kΩ | 327 kΩ | +3.502e-3 | -2.724e-3 | +3.00 | 0.331 | 0.435 | 7.989 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 185.8 kΩ | 293.3 kΩ | 379.6 kΩ | +3.059e-3 | -2.273e-3 | -2.99 | 0.102 | 0.134 | 10.43 µA |
| ff_27 | ll | ll | 27 | 1.8 | 244.5 kΩ | 242.9 kΩ | 314.4 kΩ | +3.525e-3 | -2.311e-3 | +0.03 | 0.143 | 0.188 | 10.43 µA |
| ff_125 | ll | ll | 125 | 1.8 | 346.1 kΩ | 194 kΩ | 251.2 kΩ | +3.502e-3 | -2.246e-3 | +2.27 | 0.243 | 0.320 | 11.05 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 333.2 kΩ | 285.7 kΩ | 369.8 kΩ | +3.525e-3 | -2.462e-3 | +0.74 | 0.192 | 0.253 | 8.438 µA |

### Version (ii): the card's TC for xhigh_po (Rn and RDAC), simulated for iso_pw (as drawn, k = 3.2)

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 333.2 kΩ | 285.7 kΩ | 369.8 kΩ | +3.525e-3 | -2.471e-3 | +0.74 | 0.171 | 0.224 | 8.438 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 253.3 kΩ | 348.8 kΩ | 451.4 kΩ | +3.059e-3 | -2.389e-3 | -1.95 | 0.120 | 0.158 | 8.252 µA |
| tt_125 | tt | tt | 125 | 1.8 | 471.7 kΩ | 223.9 kΩ | 289.8 kΩ | +3.502e-3 | -2.474e-3 | +2.72 | 0.291 | 0.383 | 9.227 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 321.9 kΩ | 405 kΩ | 524.2 kΩ | +3.059e-3 | -2.488e-3 | -1.34 | 0.137 | 0.180 | 6.842 µA |
| ss_27 | hh | hh | 27 | 1.8 | 423.5 kΩ | 328.4 kΩ | 425 kΩ | +3.525e-3 | -2.623e-3 | +1.16 | 0.194 | 0.255 | 7.116 µA |
| ss_125 | hh | hh | 125 | 1.8 | 599.5 kΩ | 252.5 kΩ | 326.9 kΩ | +3.502e-3 | -2.719e-3 | +3.00 | 0.331 | 0.435 | 7.991 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 185.8 kΩ | 293.5 kΩ | 380 kΩ | +3.059e-3 | -2.288e-3 | -3.00 | 0.101 | 0.133 | 10.43 µA |
| ff_27 | ll | ll | 27 | 1.8 | 244.5 kΩ | 242.9 kΩ | 314.4 kΩ | +3.525e-3 | -2.320e-3 | +0.03 | 0.143 | 0.188 | 10.43 µA |
| ff_125 | ll | ll | 125 | 1.8 | 346.1 kΩ | 194 kΩ | 251.1 kΩ | +3.502e-3 | -2.239e-3 | +2.28 | 0.244 | 0.320 | 11.05 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 333.2 kΩ | 285.7 kΩ | 369.8 kΩ | +3.525e-3 | -2.471e-3 | +0.74 | 0.192 | 0.252 | 8.438 µA |

### Version (iii): the two resistor types spread apart, 1.8 V (as drawn, k = 3.2)

iso_pw in one section and xhigh_po in the other; sim and card (the negative resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phh_nll_-55 | hh | ll | -55 | 1.8 | 321.9 kΩ | 293.3 kΩ | 379.6 kΩ | +3.059e-3 | -2.273e-3 | +0.46 | 0.158 | 0.207 | 8.384 µA |
| phh_nll_-55 | hh | ll | -55 | 1.8 | 321.9 kΩ | 293.5 kΩ | 380 kΩ | +3.059e-3 | -2.288e-3 | +0.46 | 0.157 | 0.206 | 8.378 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 423.5 kΩ | 242.9 kΩ | 314.4 kΩ | +3.525e-3 | -2.311e-3 | +2.21 | 0.228 | 0.300 | 8.872 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 423.5 kΩ | 242.9 kΩ | 314.4 kΩ | +3.525e-3 | -2.320e-3 | +2.21 | 0.228 | 0.300 | 8.872 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 599.5 kΩ | 194 kΩ | 251.2 kΩ | +3.502e-3 | -2.246e-3 | +3.50 | 0.399 | 0.525 | 9.947 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 599.5 kΩ | 194 kΩ | 251.1 kΩ | +3.502e-3 | -2.239e-3 | +3.50 | 0.400 | 0.526 | 9.948 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 185.8 kΩ | 404.6 kΩ | 523.7 kΩ | +3.059e-3 | -2.473e-3 | -6.09 **out of range** | — [1] | — [1] | 8.893 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 185.8 kΩ | 405 kΩ | 524.2 kΩ | +3.059e-3 | -2.488e-3 | -6.11 **out of range** | — [2] | — [2] | 8.889 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 244.5 kΩ | 328.4 kΩ | 425 kΩ | +3.525e-3 | -2.613e-3 | -1.78 | 0.124 | 0.163 | 8.672 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 244.5 kΩ | 328.4 kΩ | 425 kΩ | +3.525e-3 | -2.623e-3 | -1.78 | 0.124 | 0.163 | 8.672 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 346.1 kΩ | 252.6 kΩ | 327 kΩ | +3.502e-3 | -2.724e-3 | +1.40 | 0.204 | 0.268 | 9.088 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 346.1 kΩ | 252.5 kΩ | 326.9 kΩ | +3.502e-3 | -2.719e-3 | +1.40 | 0.204 | 0.268 | 9.09 µA |

[1] the DAC cannot balance this bridge: 1/Rn - 1/Rp + 1/RDAC is not positive.
[2] the DAC cannot balance this bridge: 1/Rn - 1/Rp + 1/RDAC is not positive.

## What disagrees, and what is not covered

- generic_pd w 0.42 µm: current with the kit's text as is MISREADS: tt upper arm supply 83.600, sense 83.600, return 84.361, true 83.673 µA (0.82 %); lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.48 % (tt/hh/ll) (the kit's diode fault; with the repair it agrees).
- generic_pd w 1 µm: current with the kit's text as is MISREADS: tt upper arm supply 84.058, sense 84.058, return 79.537, true 83.168 µA (4.37 %); lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.55 % (tt/hh/ll) (the kit's diode fault; with the repair it agrees).
- iso_pw w 2.65 µm: current with the kit's text as is MISREADS: tt upper arm supply 29.503, sense 29.503, return 15.308, true 22.270 µA (32.48 %); lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 97.35 % (tt/hh/ll) (the kit's diode fault; with the repair it agrees).
- iso_pw w 5.3 µm: current with the kit's text as is MISREADS: tt upper arm supply 42.316, sense 42.316, return 15.403, true 22.152 µA (91.03 %); lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 172.41 % (tt/hh/ll) (the kit's diode fault; with the repair it agrees).
- A comparison of the supply branch with the sense resistor alone does not show the diode fault: with the kit's card those two agree for every device (one branch, no kit diode on its node); the resistor's own current, read at its return or at a 0 V terminal, is what differs (screen d, kit's text; durloom design note, section 4).
- The repairs are generated from the kit at run time and checked strictly (`durloom.models`: each cut subcircuit found once and changed only at its named tokens, the include before the kit's first model line in every deck, the runs' logs as the Bench says). A kit whose text changes stops the study until the repair is looked at again. That ngspice keeps the first definition of a redefined subcircuit rests on ngspice's behaviour, which tests/test_models.py checks, and on screen (d) passing with the repair.
- The simulated xhigh_po follows its card (screen a), whose TC was fitted on 1.4 kΩ/sq silicon; whether it holds for 2 kΩ/sq silicon is not known here.
- ngspice ignores `tref = 30` on the diffusion resistors' R models (it warns 'unrecognized parameter (tref) - ignored') and applies their TCs about TNOM 27 °C; their R(27 °C) is therefore the card's R(30 °C).
- R, TC and the bridge figures come from the sweep bias (0.1 V across); the bias table above gives the change at the bridge's own bias. Where upper and lower arm differ, the two bridge arms are not equal in simulation.
- The bridge figures use the paper's equations with R and TC from the swept units scaled by length; interconnect, the DAC switches and mismatch are not in them.
- Version (iii) is reported, not designed for: the specification's corners move both resistor types together.
