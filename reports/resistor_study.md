# Resistor temperature study

Run: `python -m durloom.study.tempco --build build/study --report reports`; commit 288f472, uncommitted work tree; 2026-12-20 17:00; ngspice-45; models `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt, hh (high resistors) and ll (low). Machine-readable results: `build/study/study.json`. Figures below are from this run only.

## Summary

- Positive: iso_pw w 2.65 µm, simulated TC1 +3.525e-3 /K about 27 °C (card +3.525e-3). Negative: xhigh_po w 1.41 µm, simulated TC1 -0.002e-3 /K — flat in ngspice — against -2.471e-3 /K by its card.
- Proposed (tt, 27 °C): Rp 104.1 kΩ, Rn 89.26 kΩ, RDAC 111.6 kΩ (DAC unit 892.6 kΩ); bridge and DAC 27.3 µA at 1.8 V; worst resolution 0.391 mK rms at ss_125 with the paper's factors (limit 0.5 mK); X -1.53 … +2.26 with simulated TCs, -2.89 … +2.89 with the card's TC for xhigh_po, -5.90 … +3.38 with the two types spread apart (out of −4…4).
- Noiseless bodies in ngspice: iso_pw, xhigh_po. The noise bench must add 4kT/R of each.
- Currents misread at a terminal away from 0 V (screen d): generic_pd w 0.42 µm up to 1.5%; generic_pd w 1 µm up to 4.6%; iso_pw w 2.65 µm up to 220.8%; iso_pw w 5.3 µm up to 214.8%. ngspice's solution misses KCL there by 0.1 to several µA, so any bench that reads a current through, or balances a node beside, such a terminal (the bridge's summing nodes at VDD/2) is wrong by that much. Every study figure here is read at a 0 V terminal.

## Bench

- One deck per device, width and section: 36 decks, each one ngspice process with one thread in its own folder under `build/study/runs/`.
- Sweep: `.dc temp -55 125 10` (19 temperatures). The resistor sits between a 0.1 V source and a 0 V ammeter; R = 0.1 V / I(ammeter). 0.1 V keeps the voltage terms of xhigh_po's body and of iso_pw's (av) within 0.2 % of zero bias and the dissipation at most 4.5 µW (27 °C), so the fit sees temperature only. iso_pw's well term (bv) adds 3.02 %/V of well-to-terminal voltage: +5.4% here, the same at every temperature.
- Bodies: generic_nd's p-substrate at 0 V; generic_pd's n-well and iso_pw's deep n-well at 1.8 V, the highest voltage (at 0 V the deep-n-well junction conducts, design review DR10); high_po's and xhigh_po's substrate terminal at 0 V; generic_po has none.
- The current is read at the terminal that sits at 0 V. The kit's pd2nw and pw2dn parasitic diodes (`models_diodes.spice`) carry rs = 900e-12 Ω, scaled by area; at a terminal away from 0 V the solution then misses KCL by 0.1 to several µA (screen d). Both SPARSE and KLU do so.
- Fit: least squares of R(T) = R27 (1 + TC1 (T − 27) + TC2 (T − 27)²) over all 19 points. The model cards state their TCs about 25 °C (xhigh_po), 30 °C (generic_nd, generic_pd, high_po, iso_pw) or no temperature (generic_po); each is re-expanded here about 27 °C, the same quadratic: TC1' = (TC1 + 2 TC2 d)/(1 + TC1 d + TC2 d²), TC2' = TC2/(1 + TC1 d + TC2 d²), d = 27 °C − Tnom.
- Screens: (a) simulated TC1 against the card's TC1 about 27 °C, agreeing within 10% or 5e-05 /K; (b) `.noise` of the return current at 1000 Hz, 27 °C, tt, against √(4kT/R) within 10%; (c) the `.op` at 27 °C converges in every section and equals the sweep's R interpolated at 27 °C within 100 ppm; (d) the supply current against a 1000 Ω sense resistor in series, at the bridge's upper-arm bias (1.8 V through the sense resistor, 0.9 V below), against the return current and the true current (the same bias shifted by −1.8 V so that the top terminal sits at 0 V), plus the sweep's and the lower arm's (0.9 V to 0 V) supply-side against return-side currents: all within 1%.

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

| device | w (µm) | (a) TC against card | (b) noise at 1 kHz, 27 °C, tt | (c) `.op` | (d) supply current |
|---|---|---|---|---|---|
| generic_nd | 0.42 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.695 pA/√Hz against √(4kT/R) 1.695 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 133.006 µA, sense 133.006 µA; R by supply 5.767 kΩ, by return 5.767 kΩ, true 5.767 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| generic_nd | 1 | agrees: +1.422e-3 against +1.424e-3 /K | thermal: 1.676 pA/√Hz against √(4kT/R) 1.676 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 130.440 µA, sense 130.440 µA; R by supply 5.9 kΩ, by return 5.9 kΩ, true 5.9 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.01 %; worst 0.01 % (all sections) |
| generic_pd | 0.42 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.303 pA/√Hz against √(4kT/R) 1.303 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | MISREADS: tt upper arm supply 83.600 µA, sense 83.600 µA; R by supply 9.766 kΩ, by return 9.677 kΩ, true 9.757 kΩ; lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.45 % (all sections) |
| generic_pd | 1 | agrees: +1.259e-3 against +1.250e-3 /K | thermal: 1.300 pA/√Hz against √(4kT/R) 1.300 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | MISREADS: tt upper arm supply 84.058 µA, sense 84.058 µA; R by supply 9.707 kΩ, by return 10.26 kΩ, true 9.811 kΩ; lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.57 % (all sections) |
| generic_po | 0.33 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.390 pA/√Hz against √(4kT/R) 2.390 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 230.618 µA, sense 230.618 µA; R by supply 2.903 kΩ, by return 2.903 kΩ, true 2.903 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| generic_po | 1 | agrees: +0.892e-3 against +0.892e-3 /K | thermal: 2.548 pA/√Hz against √(4kT/R) 2.548 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 253.309 µA, sense 253.309 µA; R by supply 2.553 kΩ, by return 2.553 kΩ, true 2.553 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| high_po | 0.35 | agrees: +0.488e-3 against +0.507e-3 /K | thermal: 0.950 pA/√Hz against √(4kT/R) 0.950 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 46.452 µA, sense 46.452 µA; R by supply 18.37 kΩ, by return 18.37 kΩ, true 18.37 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| high_po | 1.41 | agrees: +0.501e-3 against +0.507e-3 /K | thermal: 1.002 pA/√Hz against √(4kT/R) 1.002 pA/√Hz (1.000) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 51.386 µA, sense 51.386 µA; R by supply 16.51 kΩ, by return 16.51 kΩ, true 16.51 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| xhigh_po | 0.35 | DISAGREES: -0.001e-3 against -2.471e-3 /K | NOISELESS: 0.026 pA/√Hz against √(4kT/R) 0.475 pA/√Hz (0.055) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 12.081 µA, sense 12.081 µA; R by supply 73.49 kΩ, by return 73.49 kΩ, true 73.49 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| xhigh_po | 1.41 | DISAGREES: -0.002e-3 against -2.471e-3 /K | NOISELESS: 0.051 pA/√Hz against √(4kT/R) 0.748 pA/√Hz (0.068) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | agrees: tt upper arm supply 29.441 µA, sense 29.441 µA; R by supply 29.57 kΩ, by return 29.57 kΩ, true 29.57 kΩ; lower arm supply against return 0.00 %; sweep supply against return 0.00 %; worst 0.00 % (all sections) |
| iso_pw | 2.65 | agrees: +3.525e-3 against +3.525e-3 /K | NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.639 pA/√Hz (0.001) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | MISREADS: tt upper arm supply 29.503 µA, sense 29.503 µA; R by supply 29.51 kΩ, by return 56.86 kΩ, true 39.07 kΩ; lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 220.75 % (all sections) |
| iso_pw | 5.3 | agrees: +3.524e-3 against +3.525e-3 /K | NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.643 pA/√Hz (0.001) | converges in tt/hh/ll; op R(27 °C) against the sweep within 0.0 ppm | MISREADS: tt upper arm supply 42.316 µA, sense 42.316 µA; R by supply 20.27 kΩ, by return 55.68 kΩ, true 38.7 kΩ; lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 214.83 % (all sections) |

Bias: R at the bridge's own bias against R in the sweep (tt, 27 °C; true currents, read at a 0 V terminal). Upper arm: 1.8 V to 0.9 V; lower arm: 0.9 V to 0 V; wells at 1.8 V.

| device | w (µm) | upper arm / sweep | lower arm / sweep | upper / lower | body current at 27 °C (sweep) |
|---|---|---|---|---|---|
| generic_nd | 0.42 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| generic_nd | 1 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| generic_pd | 0.42 | 1.0000 | 1.0000 | 1.0000 | 3.5 pA |
| generic_pd | 1 | 1.0000 | 1.0000 | 1.0000 | 3.5 pA |
| generic_po | 0.33 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| generic_po | 1 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| high_po | 0.35 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| high_po | 1.41 | 1.0000 | 1.0000 | 1.0000 | 0 A |
| xhigh_po | 0.35 | 0.9993 | 0.9998 | 0.9995 | 0 A |
| xhigh_po | 1.41 | 0.9993 | 0.9998 | 0.9995 | 0 A |
| iso_pw | 2.65 | 0.9638 | 0.9893 | 0.9742 | 3.5 pA |
| iso_pw | 5.3 | 0.9638 | 0.9893 | 0.9742 | 3.5 pA |

## Choice

On the simulated TC1 at tt (every row of the specification is judged in simulation): positive **iso_pw w = 2.65 µm** (+3.525e-3 /K), negative **xhigh_po w = 1.41 µm** (-0.002e-3 /K). A tie within 1e-9 /K goes to the row listed first (the narrower width).

The negative resistor's card states -2.471e-3 /K about 27 °C; ngspice gives -0.002e-3 /K. The simulated bridge therefore senses temperature through iso_pw alone, and the silicon's sensitivity would be larger than the simulation's.

iso_pw misreads its current in ngspice (screen d). For comparison, the most positive candidate that reads true, generic_nd w = 0.42 µm (+1.422e-3 /K), with xhigh_po under the same search: Rp 87.9 kΩ, Rn 87.16 kΩ, RDAC 148.2 kΩ; worst resolution 0.619 mK rms with the factors (0.471 mK bridge only) at ss_125, against the 0.5 mK row.

## Proposed bridge and DAC

Search: Rn/Rp and RDAC/Rn on a grid, Rp set so that the bridge and DAC draw 27 µA at 1.8 V, tt, 27 °C with the ½-LSB unit (budget 28.2 µA, architecture section 2; the 1.2 µA left covers the bias effects above). Constraint: X within ±3 at all ten corners with the simulated TCs (version i) and with the card's TC for the negative resistor (version ii). Objective: the least worst-corner resolution of version (i) with the paper's factors (OTA noise 30% of the resistors' power, sinc² 1.33× bandwidth; the paper, section III.B), at 5 ms.

- Continuous optimum (tt, 27 °C, sweep bias): Rp 104.1 kΩ, Rn 89.26 kΩ, RDAC 115.6 kΩ (DAC unit 924.7 kΩ); worst resolution 0.388 mK rms.
- Rp: 2 × iso_pw w 2.65 µm, l 34.18 µm (52.06 kΩ each, 104.1 kΩ).
- Rn: 2 × xhigh_po w 1.41 µm, l 30.135 µm (44.63 kΩ each, 89.26 kΩ).
- DAC unit (proposal only): 20 × the Rn unit in series, 892.6 kΩ; RDAC = unit / 8 = 111.6 kΩ. The ½-LSB unit is two DAC units in series.
- Unit resistances are scaled from the swept geometry by effective length (the card's length offset; heads and contacts ignored, under 1 %). They are a proposal for the schematic; the benches use the extracted netlist.
- Worst DAC error current of one step, VDD / (8 RDAC), over the ten corners and both versions: 2.97 µA (half a step: 1.485 µA).
- Bridge and DAC current at 1.8 V, tt, 27 °C: 27.3 µA against the budget 28.2 µA; the most at any corner: 37.44 µA at ff_m55 (the specification's supply row holds at tt_27 only).
- Worst resolution, version (i): 0.391 mK rms with the factors (0.297 mK bridge only) at ss_125; the row's limit is 0.5 mK.
- X: version (i) -1.53 … +2.26; version (ii) -2.89 … +2.89; version (iii) -5.90 … +3.38 — **version (iii) leaves −4…4**.
- Bias (tt, 27 °C): with R at the bridge's own bias (table above; RDAC left at the sweep's) X is +0.55 on the arm with iso_pw on top and +0.67 on the arm with it below, against +0.71 from the sweep: the two arms differ by 0.12 units in simulation.

### Version (i): simulated TCs, the ten corners (values of the units above)

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 104.1 kΩ | 89.26 kΩ | 111.6 kΩ | +3.525e-3 | -0.002e-3 | +0.71 | 0.163 | 0.214 | 27.3 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 79.15 kΩ | 89.24 kΩ | 111.6 kΩ | +3.059e-3 | +0.008e-3 | -0.64 | 0.128 | 0.168 | 30.03 µA |
| tt_125 | tt | tt | 125 | 1.8 | 147.4 kΩ | 89.19 kΩ | 111.5 kΩ | +3.502e-3 | -0.014e-3 | +1.97 | 0.254 | 0.333 | 24.77 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 100.6 kΩ | 102.6 kΩ | 128.3 kΩ | +3.059e-3 | +0.007e-3 | -0.10 | 0.149 | 0.196 | 25.17 µA |
| ss_27 | hh | hh | 27 | 1.8 | 132.3 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -0.002e-3 | +1.12 | 0.190 | 0.250 | 23.02 µA |
| ss_125 | hh | hh | 125 | 1.8 | 187.3 kΩ | 102.6 kΩ | 128.2 kΩ | +3.502e-3 | -0.014e-3 | +2.26 | 0.297 | 0.391 | 21.04 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 58.08 kΩ | 75.86 kΩ | 94.83 kΩ | +3.059e-3 | +0.008e-3 | -1.53 | 0.105 | 0.138 | 37.44 µA |
| ff_27 | ll | ll | 27 | 1.8 | 76.4 kΩ | 75.88 kΩ | 94.85 kΩ | +3.525e-3 | -0.002e-3 | +0.03 | 0.133 | 0.175 | 33.72 µA |
| ff_125 | ll | ll | 125 | 1.8 | 108.2 kΩ | 75.82 kΩ | 94.77 kΩ | +3.502e-3 | -0.014e-3 | +1.49 | 0.206 | 0.271 | 30.28 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 104.1 kΩ | 89.26 kΩ | 111.6 kΩ | +3.525e-3 | -0.002e-3 | +0.71 | 0.183 | 0.241 | 27.3 µA |

### Version (ii): the card's TC for xhigh_po (Rn and RDAC), simulated for iso_pw

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | tt | 27 | 1.8 | 104.1 kΩ | 89.26 kΩ | 111.6 kΩ | +3.525e-3 | -2.471e-3 | +0.71 | 0.096 | 0.126 | 27.3 µA |
| tt_m55 | tt | tt | -55 | 1.8 | 79.15 kΩ | 109 kΩ | 136.2 kΩ | +3.059e-3 | -2.389e-3 | -1.88 | 0.068 | 0.089 | 26.65 µA |
| tt_125 | tt | tt | 125 | 1.8 | 147.4 kΩ | 69.97 kΩ | 87.46 kΩ | +3.502e-3 | -2.474e-3 | +2.63 | 0.164 | 0.215 | 29.9 µA |
| ss_m55 | hh | hh | -55 | 1.8 | 100.6 kΩ | 126.6 kΩ | 158.2 kΩ | +3.059e-3 | -2.488e-3 | -1.29 | 0.077 | 0.101 | 22.1 µA |
| ss_27 | hh | hh | 27 | 1.8 | 132.3 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -2.623e-3 | +1.12 | 0.109 | 0.143 | 23.02 µA |
| ss_125 | hh | hh | 125 | 1.8 | 187.3 kΩ | 78.93 kΩ | 98.66 kΩ | +3.502e-3 | -2.719e-3 | +2.89 | 0.186 | 0.245 | 25.9 µA |
| ff_m55 | ll | ll | -55 | 1.8 | 58.08 kΩ | 91.7 kΩ | 114.6 kΩ | +3.059e-3 | -2.288e-3 | -2.89 | 0.057 | 0.075 | 33.65 µA |
| ff_27 | ll | ll | 27 | 1.8 | 76.4 kΩ | 75.88 kΩ | 94.85 kΩ | +3.525e-3 | -2.320e-3 | +0.03 | 0.080 | 0.105 | 33.72 µA |
| ff_125 | ll | ll | 125 | 1.8 | 108.2 kΩ | 60.61 kΩ | 75.76 kΩ | +3.502e-3 | -2.239e-3 | +2.20 | 0.137 | 0.180 | 35.79 µA |
| tt_27_1v6 | tt | tt | 27 | 1.6 | 104.1 kΩ | 89.26 kΩ | 111.6 kΩ | +3.525e-3 | -2.471e-3 | +0.71 | 0.108 | 0.142 | 27.3 µA |

### Version (iii): the two resistor types spread apart, 1.8 V

iso_pw in one section and xhigh_po in the other; sim and card (the negative resistor's TC by its card) alternate. Names: p<section>_n<section>_<T>.

| corner | Rp section | Rn section | T (°C) | VDD (V) | Rp | Rn | RDAC | TCp local (/K) | TCn local (/K) | X | resolution, bridge (mK rms) | with OTA and sinc² (mK rms) | bridge + DAC at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| phh_nll_-55 | hh | ll | -55 | 1.8 | 100.6 kΩ | 75.86 kΩ | 94.83 kΩ | +3.059e-3 | +0.008e-3 | +1.23 | 0.165 | 0.217 | 30.89 µA |
| phh_nll_-55 | hh | ll | -55 | 1.8 | 100.6 kΩ | 91.7 kΩ | 114.6 kΩ | +3.059e-3 | -2.288e-3 | +0.44 | 0.088 | 0.116 | 27.1 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 132.3 kΩ | 75.88 kΩ | 94.85 kΩ | +3.525e-3 | -0.002e-3 | +2.13 | 0.212 | 0.279 | 28.74 µA |
| phh_nll_27 | hh | ll | 27 | 1.8 | 132.3 kΩ | 75.88 kΩ | 94.85 kΩ | +3.525e-3 | -2.320e-3 | +2.13 | 0.128 | 0.168 | 28.74 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 187.3 kΩ | 75.82 kΩ | 94.77 kΩ | +3.502e-3 | -0.014e-3 | +2.98 | 0.335 | 0.440 | 26.76 µA |
| phh_nll_125 | hh | ll | 125 | 1.8 | 187.3 kΩ | 60.61 kΩ | 75.76 kΩ | +3.502e-3 | -2.239e-3 | +3.38 | 0.225 | 0.296 | 32.28 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 58.08 kΩ | 102.6 kΩ | 128.3 kΩ | +3.059e-3 | +0.007e-3 | -3.83 | 0.097 | 0.127 | 31.72 µA |
| pll_nhh_-55 | ll | hh | -55 | 1.8 | 58.08 kΩ | 126.6 kΩ | 158.2 kΩ | +3.059e-3 | -2.488e-3 | -5.90 **out of range** | — [1] | — [1] | 28.65 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 76.4 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -0.002e-3 | -1.72 | 0.121 | 0.159 | 28 µA |
| pll_nhh_27 | ll | hh | 27 | 1.8 | 76.4 kΩ | 102.6 kΩ | 128.3 kΩ | +3.525e-3 | -2.623e-3 | -1.72 | 0.070 | 0.091 | 28 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 108.2 kΩ | 102.6 kΩ | 128.2 kΩ | +3.502e-3 | -0.014e-3 | +0.26 | 0.186 | 0.244 | 24.56 µA |
| pll_nhh_125 | ll | hh | 125 | 1.8 | 108.2 kΩ | 78.93 kΩ | 98.66 kΩ | +3.502e-3 | -2.719e-3 | +1.35 | 0.115 | 0.151 | 29.42 µA |

[1] the DAC cannot balance this bridge: 1/Rn - 1/Rp + 1/RDAC is not positive.

The continuous optimum before rounding to units gives 0.388 mK at ss_125.

## What disagrees, and what is not covered

- generic_pd w 0.42 µm: current MISREADS: tt upper arm supply 83.600 µA, sense 83.600 µA; R by supply 9.766 kΩ, by return 9.677 kΩ, true 9.757 kΩ; lower arm supply against return 0.75 %; sweep supply against return 0.85 %; worst 1.45 % (all sections).
- generic_pd w 1 µm: current MISREADS: tt upper arm supply 84.058 µA, sense 84.058 µA; R by supply 9.707 kΩ, by return 10.26 kΩ, true 9.811 kΩ; lower arm supply against return 3.96 %; sweep supply against return 4.38 %; worst 4.57 % (all sections).
- xhigh_po w 0.35 µm: TC disagrees with its card: DISAGREES: -0.001e-3 against -2.471e-3 /K.
- xhigh_po w 0.35 µm: noise NOISELESS: 0.026 pA/√Hz against √(4kT/R) 0.475 pA/√Hz (0.055). The noise bench must add 4kT/R of this body.
- xhigh_po w 1.41 µm: TC disagrees with its card: DISAGREES: -0.002e-3 against -2.471e-3 /K.
- xhigh_po w 1.41 µm: noise NOISELESS: 0.051 pA/√Hz against √(4kT/R) 0.748 pA/√Hz (0.068). The noise bench must add 4kT/R of this body.
- iso_pw w 2.65 µm: noise NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.639 pA/√Hz (0.001). The noise bench must add 4kT/R of this body.
- iso_pw w 2.65 µm: current MISREADS: tt upper arm supply 29.503 µA, sense 29.503 µA; R by supply 29.51 kΩ, by return 56.86 kΩ, true 39.07 kΩ; lower arm supply against return 35.99 %; sweep supply against return 23.08 %; worst 220.75 % (all sections).
- iso_pw w 5.3 µm: noise NOISELESS: 0.001 pA/√Hz against √(4kT/R) 0.643 pA/√Hz (0.001). The noise bench must add 4kT/R of this body.
- iso_pw w 5.3 µm: current MISREADS: tt upper arm supply 42.316 µA, sense 42.316 µA; R by supply 20.27 kΩ, by return 55.68 kΩ, true 38.7 kΩ; lower arm supply against return 34.68 %; sweep supply against return 41.79 %; worst 214.83 % (all sections).
- Design review DR10 compared the supply branch with the sense resistor only. Those two agree here too, for every device: they share a node with no kit diode on it. The resistor's own current, read at its return or at a 0 V terminal, is what differs (screen d).
- ngspice ignores `tref = 30` on the diffusion resistors' R models (it warns 'unrecognized parameter (tref) - ignored') and applies their TCs about TNOM 27 °C; their R(27 °C) is therefore the card's R(30 °C).
- R, TC and the bridge figures come from the sweep bias (0.1 V across); the bias table above gives the change at the bridge's own bias. Where upper and lower arm differ, the two bridge arms are not equal in simulation.
- The bridge figures use the paper's equations with R and TC from the swept units scaled by length; interconnect, the DAC switches and mismatch are not in them.
- Version (iii) is reported, not designed for: the specification's corners move both resistor types together.
