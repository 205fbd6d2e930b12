# First sizing of the first integrator's current-reuse OTA

Run: `python -m durloom.study.ota_sizing --tables build/gmid --report reports`; commit 9757be1, uncommitted work tree; 2026-12-21 05:18. Written by durloom.study.ota_sizing from
the gm/ID tables and the front-end budget; do not edit. Record: `ota_sizing.json` beside this file (same run).
Tables: `python -m durloom.study.gmid --build build/gmid --jobs 3` (commit 41de0e6, 2026-12-21 04:16, ngspice-45,
214 s with 3 workers, 36 decks): nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt,
W 5 µm, one finger, L 0.15, 0.5, 1.0, 2.0, 4.0 µm (nfet_01v8's; the least L is each device's own), VSB 0.0, 0.2, 0.4, 0.6, 0.8 V,
VDS 0.05 to 1.2 V by 50 mV, VGS 0 to 1.8 V by 10 mV,
sections tt, ss and ff at −55, 27 and 125 °C; the BSIM4 quantities of the transistor inside the kit's subcircuit
(durloom.study.gmid). Budget: reports/frontend_budget.json, `python -m durloom.study.tempco --build build/study --report reports`, commit 41de0e6, uncommitted work tree, 2026-12-21 04:21. Bridge and DAC current:
the sign-off's `bridge_rdac` bench at tt_27 (reports/bridge_rdac.json, commit 9757be1, 2026-12-21 05:17).
The OTA is not drawn here: this is its sizing. Nothing below is a simulation of the OTA. Units: V, A, S, F with
prefixes; temperatures in °C; corners as the specification names them (signoff/frontend.limits.toml).

## Summary

- Input pair per side: nfet_01v8 8 × 5 µm (W 40 µm), L 0.5 µm, and pfet_01v8_lvt
  24 × 5 µm (W 120 µm), L 1 µm (DR4: the lvt PMOS); gm/ID targets at ss 125 °C
  17 and 14 S/A. **14.39 µA per side, 28.79 µA for the OTA**
  (the budget's figure: 27.6 µA at 31 S/A).
- UGF with Cint as load, single-pole hand formula on table gm and Cgg: least 8.80 MHz at ss_125
  (sized for 8.8 MHz, the ugf row's 8 MHz with 10 % margin).
- Supply at tt 27 °C, 1.8 V: 40.35 µA with bridge and DAC (8.563 µA, the sign-off's) and the 3 µA CMFB and bias allowance
  (10.3 % under the supply_current row's 45 µA).
- Headroom (DR4): at ss −55 °C, 1.6 V the tails get 0.094 V (NMOS) and
  0.061 V (PMOS): **below their V* there** (the project's stretch corner).
  At the specification's ten corners both tails stay at or above their V*.
- Gain (hand formula on table figures): plain cascodes give 59.1 to 63.5 dB at the window's centre,
  that is **below the dc_gain row's 70 dB at every corner**.
  The proposed plan boosts the PMOS cascodes: 73.6 to 78.8 dB at the window's centre,
  with the CMFB holding the outputs there; at VDD/2 it gives 67.7 dB at ff 125 °C. Its boosters take
  6.9 µA (hand estimate): **47.22 µA in all, over the 45 µA row**.
- Usable window per side (charge error per clock under 1 % of a DAC step, hand criterion on table
  gains): at ff 125 °C ±0.210 V about the window's centre and
  ±0.090 V about VDD/2, against the ±0.45 V the budget assumed (k = 3.2,
  Cint 6.95 pF). Least over the specification's corners: ±0.210 V.
  That is **short of the budget's window**.
- Quarter-W fault (DR7): at ss_125 gm falls 21.9 % and the UGF 19.3 % to
  7.10 MHz; the least faulted UGF is 7.10 MHz (ss_125):
  below the ugf row's limit, so the fault is predicted caught.

## Inputs

| quantity | value | source |
|---|---|---|
| Cint, drawn | 6.947 pF | budget, k = 3.2, window ±0.45 V |
| Cint at the high MIM density | 7.746 pF | × 2.23 / 2.00 fF/µm² |
| UGF sized for | 8.8 MHz | the ugf row with the budget's 10 % margin |
| the budget's gm per side at 125 °C | 428 µS | 2π · 8.8 MHz · Cint (high density) |
| the budget's OTA current | 27.63 µA | 2 gm / 31 S/A |
| bridge and DAC at tt_27 | 8.563 µA | the sign-off's `bridge_rdac` bench on the extracted bridge_rdac (reports/bridge_rdac.json); the study's figure as drawn is 8.438 µA |
| left at tt 27 °C for OTA, CMFB and bias | 36.44 µA | the row's 45 µA less bridge and DAC |
| CMFB and bias | 3 µA | the budget's allowance |
| OTA current allowed here | 28.94 µA | keeps the row's 10 % margin, as the budget does |

## Method: what is a table figure and what is a hand estimate

- Table figures (ngspice, the kit's BSIM4 models): each device's VGS, gm, gds, gmbs, Cgg and fT at its current density, VDS,
  VSB, section and temperature, interpolated (never extrapolated) by durloom.study.gmid_lookup. The current per side is fixed
  (`ibias` is constant), so each corner is read at the sized density ID/W.
- Hand estimates: UGF = (gm_n + gm_p) / (2π (Cint · density + Cgg_n + Cgg_p)) (the output drives the input gates in unity
  feedback); tails' VDS by Kirchhoff's law from the inputs at VDD/2 (the summing nodes); each input's VDS held at
  V* + 50 mV, V* = 2/(gm/ID) (the tracking cascode bias); R_out = r_in + r_c + (gm_c + gmbs_c) r_c r_in per branch and
  A = (gm_n + gm_p)(R_n ‖ R_p); the window's gain need A ≥ V_swing / (0.01 · Rs · I_step) at each corner's Rs and
  DAC step (budget); the cascodes' fT rule (at least 4 × the UGF, for the phase margin); the booster's gain
  (gm/gds)/2 and its current for a unity-gain frequency equal to the OTA's.
- Bodies: NMOS on the substrate (VSB = the node's voltage); the PMOS pair's n-well on VDD (its VSB is the PMOS tail's VSD:
  large where headroom is plentiful, near 0 at ss −55 °C, 1.6 V, so its body effect raises VSG where the output needs room);
  each PMOS cascode in its own n-well on its source.

## Input pair

Search: L 0.5, 1.0, 2.0 µm for each pair, gm/ID at ss 125 °C 14, 15, 16, 17, 18 S/A (NMOS)
and 8, 9, 10, 11, 12, 13, 14 S/A (PMOS); W from the targets at ss 125 °C (rounded up to a multiple of 4 fingers:
the common-centroid pattern, and W ÷ 4 stays whole fingers), then the current that puts the least UGF at 8.8 MHz.
Of 315 candidates, 13 fit 28.94 µA; the one chosen has the
most room at its worst corner of the specification, room being VGS_n + VSG_p less the V* of the inputs and cascodes and
four margins (the output window summed over both directions): 201 mV.

| corner | VDD | VGS_n | VSG_p | gm/ID n | gm/ID p | (gm_n+gm_p)/I | gm per side | Cgg_n + Cgg_p | load | UGF | VDS tail n | VSD tail p |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 1.8 V | 0.655 | 0.558 | 21.5 | 15.8 | 37.3 S/A | 536 µS | 385 fF | 7.332 pF | 11.64 MHz | 0.245 | 0.342 |
| tt_m55 | 1.8 V | 0.708 | 0.688 | 25.5 | 19.7 | 45.3 S/A | 651 µS | 372 fF | 7.320 pF | 14.16 MHz | 0.192 | 0.212 |
| tt_125 | 1.8 V | 0.599 | 0.411 | 17.4 | 13.8 | 31.2 S/A | 449 µS | 400 fF | 7.347 pF | 9.72 MHz | 0.301 | 0.489 |
| ss_m55 | 1.8 V | 0.723 | 0.758 | 25.4 | 19.6 | 45.0 S/A | 648 µS | 377 fF | 8.124 pF | 12.70 MHz | 0.177 | 0.142 |
| ss_27 | 1.8 V | 0.670 | 0.629 | 21.4 | 15.9 | 37.4 S/A | 538 µS | 386 fF | 8.132 pF | 10.52 MHz | 0.230 | 0.271 |
| ss_125 | 1.8 V | 0.614 | 0.483 | 17.4 | 13.9 | 31.3 S/A | 450 µS | 400 fF | 8.146 pF | 8.80 MHz | 0.286 | 0.417 |
| ff_m55 | 1.8 V | 0.694 | 0.617 | 25.6 | 19.3 | 44.9 S/A | 646 µS | 377 fF | 6.560 pF | 15.68 MHz | 0.206 | 0.283 |
| ff_27 | 1.8 V | 0.640 | 0.487 | 21.5 | 15.7 | 37.2 S/A | 536 µS | 383 fF | 6.566 pF | 12.99 MHz | 0.260 | 0.413 |
| ff_125 | 1.8 V | 0.584 | 0.340 | 17.5 | 13.6 | 31.1 S/A | 447 µS | 399 fF | 6.582 pF | 10.82 MHz | 0.316 | 0.560 |
| tt_27_1v6 | 1.6 V | 0.638 | 0.540 | 21.4 | 15.7 | 37.0 S/A | 533 µS | 393 fF | 7.340 pF | 11.55 MHz | 0.162 | 0.260 |
| ss_m55_1v6 | 1.6 V | 0.706 | 0.739 | 25.3 | 19.3 | 44.6 S/A | 642 µS | 386 fF | 8.133 pF | 12.57 MHz | 0.094 | 0.061 |

Voltages in V, magnitudes. ss_m55_1v6 is the project's stretch corner (DR4), not one of the specification's ten.
The inputs' VDS: 0.128 to 0.165 V (NMOS) and 0.151 to 0.197 V (PMOS).

## Tails (DR4)

NMOS tail nfet_01v8 4 × 5 µm, L 1 µm; PMOS tail pfet_01v8 24 × 5 µm,
L 1 µm; each carries 28.79 µA, sized at 15 S/A at tt 27 °C. V* = 2/(gm/ID) at the tail's density
(table, read at VDS 0.3 V). A tail whose VDS is below its V* leaves saturation and its current falls.

| corner | VDS tail n | V* tail n | VSD tail p | V* tail p | both saturated |
|---|---|---|---|---|---|
| tt_27 | 0.245 | 0.132 | 0.342 | 0.131 | yes |
| tt_m55 | 0.192 | 0.110 | 0.212 | 0.101 | yes |
| tt_125 | 0.301 | 0.157 | 0.489 | 0.160 | yes |
| ss_m55 | 0.177 | 0.111 | 0.142 | 0.102 | yes |
| ss_27 | 0.230 | 0.133 | 0.271 | 0.132 | yes |
| ss_125 | 0.286 | 0.158 | 0.417 | 0.160 | yes |
| ff_m55 | 0.206 | 0.109 | 0.283 | 0.101 | yes |
| ff_27 | 0.260 | 0.131 | 0.413 | 0.131 | yes |
| ff_125 | 0.316 | 0.156 | 0.560 | 0.159 | yes |
| tt_27_1v6 | 0.162 | 0.132 | 0.260 | 0.131 | yes |
| ss_m55_1v6 | 0.094 | 0.111 | 0.061 | 0.102 | **no** |

VGS_n + VSG_p falls from 1.445 V (ss −55 °C) to 0.923 V (ff 125 °C) at the sized densities.
The first less the inputs' and cascodes' V* is the output window at ff 125 °C; 1.6 V less the second is the tails' headroom at
ss −55 °C: the devices' spread over process and temperature fixes their sum, and the sizing only chooses where it goes.

## Gain plan

Cascodes: nfet_01v8 at the NMOS pair's gm/ID and pfet_01v8_lvt at the PMOS pair's, at ss 125 °C, with gates that track the
input pair (each input's VDS held at V* + 50 mV at every corner). Their length is the longest whose least fT over the
corners (table, output midway) reaches 4 × 8.8 MHz:

| L | NMOS cascode | least fT | PMOS cascode | least fT |
|---|---|---|---|---|
| 1 µm | 12 × 5 µm | 155.4 MHz | 32 × 5 µm | 68.0 MHz |
| 2 µm | 16 × 5 µm | 53.3 MHz | 64 × 5 µm | 16.3 MHz |
| 4 µm | 32 × 5 µm | 13.4 MHz | 124 × 5 µm | 4.2 MHz |

Chosen: NMOS cascode L 2 µm, 16 × 5 µm; PMOS cascode L 1 µm, 32 × 5 µm.
At tt 27 °C with the outputs at VDD/2 the NMOS branch's output resistance is 21.0 MΩ and the PMOS
branch's 2.6 MΩ: the PMOS side sets the gain, so it is the side to boost first.

Gain and usable window per side for three plans. "centre" is the output level with the widest usable window (where the plan
asks the CMFB to hold the outputs, a replica level rather than `vcm`); "VDD/2" is where a CMFB on `vcm` holds them.
Gain in dB; "triode" where a cascode leaves the table's least VDS (0.05 V).

### Plain cascodes

| corner | gain at VDD/2 | window at VDD/2 | centre | gain at centre | window at centre |
|---|---|---|---|---|---|
| tt_27 | 61.9 | ±0.230 V | 0.793 V | 62.8 | ±0.315 V |
| tt_m55 | 63.2 | ±0.350 V | 0.830 V | 63.4 | ±0.410 V |
| tt_125 | 55.0 | ±0.105 V | 0.761 V | 60.7 | ±0.205 V |
| ss_m55 | 63.4 | ±0.415 V | 0.851 V | 63.5 | ±0.455 V |
| ss_27 | 62.7 | ±0.290 V | 0.819 V | 63.2 | ±0.355 V |
| ss_125 | 59.3 | ±0.155 V | 0.786 V | 61.8 | ±0.245 V |
| ff_m55 | 62.8 | ±0.290 V | 0.795 V | 63.2 | ±0.370 V |
| ff_27 | 60.5 | ±0.170 V | 0.763 V | 62.4 | ±0.275 V |
| ff_125 | 47.2 | ±0.060 V | 0.736 V | 59.1 | ±0.165 V |
| tt_27_1v6 | 61.8 | ±0.210 V | 0.695 V | 62.7 | ±0.290 V |
| ss_m55_1v6 | 63.4 | ±0.385 V | 0.748 V | 63.5 | ±0.425 V |

### PMOS cascodes boosted (proposed): boosters 6.9 µA, 47.22 µA in all (-4.9 % against 45 µA)

| corner | gain at VDD/2 | window at VDD/2 | centre | gain at centre | window at centre |
|---|---|---|---|---|---|
| tt_27 | 77.5 | ±0.325 V | 0.853 V | 77.6 | ±0.375 V |
| tt_m55 | 78.4 | ±0.475 V | 0.895 V | 78.4 | ±0.485 V |
| tt_125 | 73.6 | ±0.165 V | 0.811 V | 75.2 | ±0.255 V |
| ss_m55 | 78.7 | ±0.510 V | 0.921 V | 78.8 | ±0.530 V |
| ss_27 | 78.2 | ±0.395 V | 0.884 V | 78.1 | ±0.415 V |
| ss_125 | 76.1 | ±0.235 V | 0.841 V | 76.4 | ±0.295 V |
| ff_m55 | 77.9 | ±0.405 V | 0.865 V | 77.9 | ±0.440 V |
| ff_27 | 76.7 | ±0.255 V | 0.823 V | 76.9 | ±0.330 V |
| ff_125 | 67.7 | ±0.090 V | 0.781 V | 73.6 | ±0.210 V |
| tt_27_1v6 | 77.5 | ±0.310 V | 0.750 V | 77.6 | ±0.355 V |
| ss_m55_1v6 | 78.7 | ±0.490 V | 0.818 V | 78.7 | ±0.510 V |

### Both cascodes boosted: boosters 17.7 µA, 58.09 µA in all (-29.1 % against 45 µA)

| corner | gain at VDD/2 | window at VDD/2 | centre | gain at centre | window at centre |
|---|---|---|---|---|---|
| tt_27 | 86.0 | ±0.325 V | 0.833 V | 86.6 | ±0.395 V |
| tt_m55 | 87.5 | ±0.475 V | 0.875 V | 87.5 | ±0.505 V |
| tt_125 | 78.6 | ±0.165 V | 0.791 V | 83.8 | ±0.275 V |
| ss_m55 | 87.7 | ±0.540 V | 0.901 V | 87.7 | ±0.545 V |
| ss_27 | 86.9 | ±0.395 V | 0.864 V | 87.1 | ±0.435 V |
| ss_125 | 83.1 | ±0.235 V | 0.821 V | 85.1 | ±0.315 V |
| ff_m55 | 87.0 | ±0.405 V | 0.845 V | 87.2 | ±0.460 V |
| ff_27 | 84.5 | ±0.255 V | 0.803 V | 86.1 | ±0.350 V |
| ff_125 | 70.1 | ±0.090 V | 0.761 V | 81.9 | ±0.230 V |
| tt_27_1v6 | 85.8 | ±0.310 V | 0.730 V | 86.5 | ±0.375 V |
| ss_m55_1v6 | 87.7 | ±0.525 V | 0.798 V | 87.7 | ±0.525 V |

Booster gain (hand, table gm/gds): 24.1 to 24.7 dB. Longer cascodes alone: at L 4 µm
(32 and 124 fingers) the gain at the centre is 71.0 dB at tt_125, 72.7 dB at ss_125, 68.4 dB at ff_125,
with fT down to 4.2 MHz: the phase margin rules them out.

The plan: NMOS cascode L 2 µm, PMOS cascode L 1 µm, cascode gates from a replica of the input pair, the PMOS
cascodes gain-boosted, the CMFB holding the outputs at the window's centre. By the hand formula it reaches 70 dB at the centre at every corner;
by its hand estimate it does not close the current budget (47.22 µA against 45 µA). Its window is in the
summary; what follows from both is for the lead (below).

## Quarter-W fault (DR7)

W ÷ 4 on both pairs as nf ÷ 4 fingers of the same 5 µm (2 and 6 fingers), the same current; gm and Cgg from
the tables at four times the density. At ss_125 (the sized design's least UGF): gm 450 → 352 µS,
Cgg 400 → 132 fF, UGF 8.80 → 7.10 MHz.

| corner | gm | Cgg | UGF |
|---|---|---|---|
| tt_27 | 416 µS | 130 fF | 9.36 MHz |
| tt_m55 | 502 µS | 127 fF | 11.30 MHz |
| tt_125 | 351 µS | 132 fF | 7.89 MHz |
| ss_m55 | 503 µS | 126 fF | 10.17 MHz |
| ss_27 | 418 µS | 129 fF | 8.44 MHz |
| ss_125 | 352 µS | 132 fF | 7.10 MHz |
| ff_m55 | 500 µS | 129 fF | 12.62 MHz |
| ff_27 | 415 µS | 132 fF | 10.47 MHz |
| ff_125 | 349 µS | 134 fF | 8.79 MHz |
| tt_27_1v6 | 412 µS | 133 fF | 9.27 MHz |

Predicted: caught by spec:ugf at ss_125 (7.10 MHz < 8 MHz).
A patch that keeps nf and cuts each finger to 1.25 µm is outside these tables (their finger is 5 µm).

## For the lead

- The window: a current-reuse stage whose inputs sit at VDD/2 swings at most VGS_n + VSG_p less four V* in all; at ff 125 °C
  that is ±0.210 V per side at its centre, against the budget's ±0.45 V. The budget's k, Cint and OTA current
  rest on that window (reports/frontend_budget.md: with a ±0.25 V window its table finds no k that meets both the
  current and the resolution rows with the paper's noise allowance).
- The gain: plain cascodes give at most 63.5 dB at the centre; 70 dB needs gain enhancement, and boosters at the
  OTA's bandwidth cost 6.9 µA (PMOS side) or 17.7 µA (both). Boosters with a lower unity-gain
  frequency are cheaper but leave a slow doublet; the `toggle` bench would judge that.
- The CMFB on `vcm` puts the outputs at VDD/2, where the PMOS side has the least room at the hot corners; a replica level is
  part of the plan.

## Not done here

- No simulation of the OTA: every gain, window and UGF above is a hand formula on table figures. The loop, toggle and idd
  benches judge the drawn OTA.
- The CMFB, the bias generator (the cascodes' replica), the boosters and the choppers are not sized; their currents are the
  budget's 3 µA allowance and the boosters' hand estimate.
- Mismatch, noise and phase margin are not computed; the phase margin is held only by the cascodes' fT rule. The UGF's
  load leaves out the output node's own junctions (the cascodes' drains).
- The tables hold one finger width (5 µm); a device drawn with other fingers is read at its own density only.
