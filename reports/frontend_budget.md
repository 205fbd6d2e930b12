# Front-end budget against the resistor scale

Run: `python -m durloom.study.tempco --build build/study --report reports`; commit 41de0e6, uncommitted work tree; 2026-12-21 04:21. Written by durloom.study.budget_report from
the resistor study's run (reports/resistor_study.md, same run); every figure below is from that run and
from the hand formulas of durloom.study.budget (durloom design note, section 3). Table and choice in
machine-readable form: `reports/frontend_budget.json`; plot: `reports/frontend_budget.png`.

## Summary

- Provisional scale **k = 3.2** under a usable window of ±0.45 V per side:
  total 39.2 µA at tt 27 °C, 1.8 V (bridge and DAC 8.5 µA,
  OTA 27.6 µA, CMFB and bias 3 µA); Cint 6.95 pF;
  gm 428 µS per side at 125 °C; worst resolution 0.438 mK
  (ss_125, paper's allowance) and 0.388 mK (OTA noise from gm).
- Margins at k = 3.2: resolution 12.5 %; supply_current 13.0 %; area 43.9 %; ugf 10.0 %.
  Tightest of the three that k moves: **resolution**. Every margin reaches 10 %.
- As drawn (units snapped to the grid, an even count per resistor): bridge and DAC
  8.44 µA at tt 27 °C; the remainder of the supply_current row's
  45 µA for OTA, CMFB and bias at tt 27 °C is
  **36.56 µA**; X -2.99 … +3.00;
  worst resolution 0.435 mK (ss_125, paper's factors).
- The window is an assumption until the OTA is sized: the OTA must hold the integrator's charge error
  per clock under 1 % of a step over ±0.45 V per side at ff_125, and reach
  gm 428 µS per side from 27.6 µA at 125 °C
  (signoff/pending, durloom:cell:ota).

## Assumptions

| quantity | value | source |
|---|---|---|
| DAC steps held per clock | 1.5 | codes n−1 and n+1 alternate (durloom design note, section 3) |
| clock | 2 µs | the chop bench's 500 kHz |
| UGF sized for | 8.8 MHz | the ugf row's 8 MHz with 10 % margin |
| (gm_n + gm_p)/I of the current-reuse pair | 31 S/A at 125 °C | nfet_01v8 with pfet_01v8_lvt, 9 µA per side, simulated (the plan's figure; the operating-point tables come later) |
| CMFB and bias | 3 µA | constant `ibias` from a neighbour |
| γ of the input devices | 1 | a bound: n/2 ≈ 0.65 in weak inversion, 2n/3 ≈ 0.87 in strong (n = 1.3) |
| OTA noise allowance | 30 % of the resistors' noise power | the paper, section III.B |
| decimation filter | 1.33 × sinc1's noise bandwidth | sinc2, the paper, section III.B |
| chopping frequency | 500 kHz | the chop bench |
| MIM density low, nom, high | 1.78, 2.00, 2.23 fF/µm² | sw_cap_mim_ca of the kit's cap files, `$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_*.spice` |
| resistor area overhead | × 1.2 | rings, dummies, tracks over the units' footprints (estimate) |
| capacitor area overhead | × 1.3 | dummies, spacing, routing of the MIM arrays (estimate) |

## Formulas

Each figure at its own worst corner of the specification's ten, named in the table.

- DAC step: I_step = VDD / (8 RDAC k).
- Cint (drawn at the nominal density): Cint = 1.5 · 2 µs · max over corners (I_step · ca_nom / ca_corner) / window.
- gm per side = 2π · 8.8 MHz · Cint · ca_corner / ca_nom at the hottest corner with the highest density; I_OTA = 2 gm / (gm/I).
- Total at tt 27 °C = bridge and DAC (base, with the ½-LSB unit) / k + I_OTA + CMFB and bias.
- Resolution: equation (7) of the paper for the resistors alone at k = 1 (the study's figure), × √k × √((1 + s) · 1.33),
  s = 0.3 (the paper's allowance) or s = γ / (gm · Rs), Rs = Rp‖Rn‖RDAC of one summing node at that corner:
  per side the resistors give 4kT/Rs of current noise and the input devices 4kTγ/gm of voltage noise; a differential voltage v at the
  virtual grounds drives a differential current v/Rs, so the ratio of noise powers is γ/(gm Rs).
- Area: each resistor's units at the base unit length, their count × k, each unit's footprint (w + spacing) × (drawn length with both heads)
  as res_array draws them, × 1.2; two Rp, two Rn and per side 8 DAC units plus the ½-LSB unit (two DAC units);
  two Cint at the nominal density × 1.3. Against the area row's 0.2 mm² for the whole front end.
- Chopper offset by hand: a mismatch Δq of the charge injected per edge at the two summing nodes, demodulated, is a current 2 f_chop Δq
  into the integrator: an input offset V_os = 2 f_chop Δq Rs, with Rs = Rp‖Rn‖RDAC at the corner where it is largest. Rs grows as k,
  so the offset per fC of mismatch grows as k, and so does the temperature error it makes (the bridge's signal current per kelvin
  falls as 1/k).

## Base design (k = 1)

Rp 2 × iso_pw 2.65 × 34.19 µm,
Rn 2 × xhigh_po 1.41 × 30.29 µm,
DAC unit 20 × the same as Rn's unit; bridge and DAC 27.29 µA at tt 27 °C.

| corner | T (°C) | MIM | Rp | Rn | RDAC | step | resolution, resistors only (mK) |
|---|---|---|---|---|---|---|---|
| tt_27 | 27 | nom | 104.2 kΩ | 89.28 kΩ | 111.6 kΩ | 2.02 µA | 0.096 |
| tt_m55 | -55 | nom | 79.17 kΩ | 108.9 kΩ | 136.1 kΩ | 1.65 µA | 0.068 |
| tt_125 | 125 | nom | 147.4 kΩ | 70 kΩ | 87.5 kΩ | 2.57 µA | 0.164 |
| ss_m55 | -55 | high | 100.6 kΩ | 126.4 kΩ | 158.1 kΩ | 1.42 µA | 0.077 |
| ss_27 | 27 | high | 132.4 kΩ | 102.6 kΩ | 128.3 kΩ | 1.75 µA | 0.109 |
| ss_125 | 125 | high | 187.4 kΩ | 78.95 kΩ | 98.69 kΩ | 2.28 µA | 0.186 |
| ff_m55 | -55 | low | 58.09 kΩ | 91.66 kΩ | 114.6 kΩ | 1.96 µA | 0.057 |
| ff_27 | 27 | low | 76.42 kΩ | 75.92 kΩ | 94.9 kΩ | 2.37 µA | 0.080 |
| ff_125 | 125 | low | 108.2 kΩ | 60.65 kΩ | 75.81 kΩ | 2.97 µA | 0.137 |
| tt_27_1v6 | 27 | nom | 104.2 kΩ | 89.28 kΩ | 111.6 kΩ | 1.79 µA | 0.108 |

## Table

### Usable window ±0.25 V per side

| k | step (corner) | Cint (corner) | gm/side | OTA | bridge + DAC | total | resolution, paper's allowance (corner) | resolution, OTA from gm (share) | resistor area | Cint area | V_os per fC (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.968 µA (ff_125) | 40.02 pF (ff_125) | 2467 µS | 159.2 µA | 27.29 µA | 189.5 µA | 0.245 mK (ss_125) | 0.216 mK (1.1 %) | 32,261 µm² | 52,022 µm² | 41.4 µV (ss_m55) |
| 1.5 | 1.979 µA (ff_125) | 26.68 pF (ff_125) | 1645 µS | 106.1 µA | 18.19 µA | 127.3 µA | 0.300 mK (ss_125) | 0.264 mK (1.1 %) | 48,391 µm² | 34,681 µm² | 62.1 µV (ss_m55) |
| 2 | 1.484 µA (ff_125) | 20.01 pF (ff_125) | 1234 µS | 79.6 µA | 13.65 µA | 96.2 µA | 0.346 mK (ss_125) | 0.305 mK (1.1 %) | 64,522 µm² | 26,011 µm² | 82.7 µV (ss_m55) |
| 2.5 | 1.187 µA (ff_125) | 16.01 pF (ff_125) | 987 µS | 63.7 µA | 10.92 µA | 77.6 µA | 0.387 mK (ss_125) | 0.341 mK (1.1 %) | 80,652 µm² | 20,809 µm² | 103.4 µV (ss_m55) |
| 3 | 0.989 µA (ff_125) | 13.34 pF (ff_125) | 822 µS | 53.1 µA | 9.10 µA | 65.2 µA | 0.424 mK (ss_125) | 0.374 mK (1.1 %) | 96,783 µm² | 17,341 µm² | 124.1 µV (ss_m55) |
| 3.5 | 0.848 µA (ff_125) | 11.43 pF (ff_125) | 705 µS | 45.5 µA | 7.80 µA | 56.3 µA | 0.458 mK (ss_125) | 0.404 mK (1.1 %) | 112,913 µm² | 14,863 µm² | 144.8 µV (ss_m55) |
| 4 | 0.742 µA (ff_125) | 10.00 pF (ff_125) | 617 µS | 39.8 µA | 6.82 µA | 49.6 µA | 0.489 mK (ss_125) | 0.431 mK (1.1 %) | 129,044 µm² | 13,005 µm² | 165.5 µV (ss_m55) |
| 4.5 | 0.660 µA (ff_125) | 8.89 pF (ff_125) | 548 µS | 35.4 µA | 6.06 µA | 44.4 µA | 0.519 mK (ss_125) | 0.458 mK (1.1 %) | 145,174 µm² | 11,560 µm² | 186.2 µV (ss_m55) |
| 5 | 0.594 µA (ff_125) | 8.00 pF (ff_125) | 493 µS | 31.8 µA | 5.46 µA | 40.3 µA | 0.547 mK (ss_125) | 0.482 mK (1.1 %) | 161,305 µm² | 10,404 µm² | 206.8 µV (ss_m55) |

### Usable window ±0.45 V per side

| k | step (corner) | Cint (corner) | gm/side | OTA | bridge + DAC | total | resolution, paper's allowance (corner) | resolution, OTA from gm (share) | resistor area | Cint area | V_os per fC (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.968 µA (ff_125) | 22.23 pF (ff_125) | 1371 µS | 88.4 µA | 27.29 µA | 118.7 µA | 0.245 mK (ss_125) | 0.217 mK (2.1 %) | 32,261 µm² | 28,901 µm² | 41.4 µV (ss_m55) |
| 1.5 | 1.979 µA (ff_125) | 14.82 pF (ff_125) | 914 µS | 59.0 µA | 18.19 µA | 80.1 µA | 0.300 mK (ss_125) | 0.265 mK (2.1 %) | 48,391 µm² | 19,267 µm² | 62.1 µV (ss_m55) |
| 2 | 1.484 µA (ff_125) | 11.12 pF (ff_125) | 685 µS | 44.2 µA | 13.65 µA | 60.9 µA | 0.346 mK (ss_125) | 0.306 mK (2.1 %) | 64,522 µm² | 14,451 µm² | 82.7 µV (ss_m55) |
| 2.5 | 1.187 µA (ff_125) | 8.89 pF (ff_125) | 548 µS | 35.4 µA | 10.92 µA | 49.3 µA | 0.387 mK (ss_125) | 0.343 mK (2.1 %) | 80,652 µm² | 11,560 µm² | 103.4 µV (ss_m55) |
| 3 | 0.989 µA (ff_125) | 7.41 pF (ff_125) | 457 µS | 29.5 µA | 9.10 µA | 41.6 µA | 0.424 mK (ss_125) | 0.375 mK (2.1 %) | 96,783 µm² | 9,634 µm² | 124.1 µV (ss_m55) |
| 3.5 | 0.848 µA (ff_125) | 6.35 pF (ff_125) | 392 µS | 25.3 µA | 7.80 µA | 36.1 µA | 0.458 mK (ss_125) | 0.405 mK (2.1 %) | 112,913 µm² | 8,257 µm² | 144.8 µV (ss_m55) |
| 4 | 0.742 µA (ff_125) | 5.56 pF (ff_125) | 343 µS | 22.1 µA | 6.82 µA | 31.9 µA | 0.489 mK (ss_125) | 0.433 mK (2.1 %) | 129,044 µm² | 7,225 µm² | 165.5 µV (ss_m55) |
| 4.5 | 0.660 µA (ff_125) | 4.94 pF (ff_125) | 305 µS | 19.7 µA | 6.06 µA | 28.7 µA | 0.519 mK (ss_125) | 0.460 mK (2.1 %) | 145,174 µm² | 6,422 µm² | 186.2 µV (ss_m55) |
| 5 | 0.594 µA (ff_125) | 4.45 pF (ff_125) | 274 µS | 17.7 µA | 5.46 µA | 26.1 µA | 0.547 mK (ss_125) | 0.485 mK (2.1 %) | 161,305 µm² | 5,780 µm² | 206.8 µV (ss_m55) |

### Usable window ±0.6 V per side

| k | step (corner) | Cint (corner) | gm/side | OTA | bridge + DAC | total | resolution, paper's allowance (corner) | resolution, OTA from gm (share) | resistor area | Cint area | V_os per fC (corner) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.968 µA (ff_125) | 16.67 pF (ff_125) | 1028 µS | 66.3 µA | 27.29 µA | 96.6 µA | 0.245 mK (ss_125) | 0.217 mK (2.7 %) | 32,261 µm² | 21,676 µm² | 41.4 µV (ss_m55) |
| 1.5 | 1.979 µA (ff_125) | 11.12 pF (ff_125) | 685 µS | 44.2 µA | 18.19 µA | 65.4 µA | 0.300 mK (ss_125) | 0.266 mK (2.7 %) | 48,391 µm² | 14,451 µm² | 62.1 µV (ss_m55) |
| 2 | 1.484 µA (ff_125) | 8.34 pF (ff_125) | 514 µS | 33.2 µA | 13.65 µA | 49.8 µA | 0.346 mK (ss_125) | 0.307 mK (2.7 %) | 64,522 µm² | 10,838 µm² | 82.7 µV (ss_m55) |
| 2.5 | 1.187 µA (ff_125) | 6.67 pF (ff_125) | 411 µS | 26.5 µA | 10.92 µA | 40.4 µA | 0.387 mK (ss_125) | 0.344 mK (2.7 %) | 80,652 µm² | 8,670 µm² | 103.4 µV (ss_m55) |
| 3 | 0.989 µA (ff_125) | 5.56 pF (ff_125) | 343 µS | 22.1 µA | 9.10 µA | 34.2 µA | 0.424 mK (ss_125) | 0.377 mK (2.7 %) | 96,783 µm² | 7,225 µm² | 124.1 µV (ss_m55) |
| 3.5 | 0.848 µA (ff_125) | 4.76 pF (ff_125) | 294 µS | 18.9 µA | 7.80 µA | 29.7 µA | 0.458 mK (ss_125) | 0.407 mK (2.7 %) | 112,913 µm² | 6,193 µm² | 144.8 µV (ss_m55) |
| 4 | 0.742 µA (ff_125) | 4.17 pF (ff_125) | 257 µS | 16.6 µA | 6.82 µA | 26.4 µA | 0.489 mK (ss_125) | 0.435 mK (2.7 %) | 129,044 µm² | 5,419 µm² | 165.5 µV (ss_m55) |
| 4.5 | 0.660 µA (ff_125) | 3.71 pF (ff_125) | 228 µS | 14.7 µA | 6.06 µA | 23.8 µA | 0.519 mK (ss_125) | 0.461 mK (2.7 %) | 145,174 µm² | 4,817 µm² | 186.2 µV (ss_m55) |
| 5 | 0.594 µA (ff_125) | 3.33 pF (ff_125) | 206 µS | 13.3 µA | 5.46 µA | 21.7 µA | 0.547 mK (ss_125) | 0.486 mK (2.7 %) | 161,305 µm² | 4,335 µm² | 206.8 µV (ss_m55) |

The UGF's corner is ss_125 in every row (the hottest corner with the highest MIM density).

## Choice

On k from 1 to 5 in steps of 0.1, under ±0.45 V, the k whose tightest margin of resolution (the worse of the two
figures, against the resolution row's 0.5 mK), total current (against the supply_current row's
45 µA) and area (against the area row's 0.2 mm²) is largest.
The UGF's margin is the sizing's own: the OTA is sized for 8.8 MHz at every k.

k = 3.2: resolution 12.5 %, supply_current 13.0 %, area 43.9 %, ugf 10.0 %. Tightest: resolution.

Chopper offset at this k: 132.4 µV per fC of charge mismatch at ss_m55, where Rs is
largest (132.4 kΩ). The offset row's ±50 µV allows 0.38 fC of mismatch per edge there.
The chopper's sizing note compares this with the switches' charge.

## Not done here

- gm/I is the plan's simulated figure for one bias, not the operating-point tables; the usable window is assumed, not simulated
  (no OTA exists yet). Both come with the OTA's sizing.
- The areas are estimates from the units' footprints with stated overheads, not drawn cells; the RDAC's units are taken at Rn's
  unit geometry, as the study sizes them.
- The resolution is equation (7) with the study's simulated R and TC; the noise bench of the whole front end does not exist yet.
