# Chopper switch sizing

Run: `python -m durloom.study.chopper_sizing --build build/chopper --report reports`; commit 9757be1, uncommitted work tree; 2026-12-21 05:20. Written by durloom.study.chopper_sizing; every figure below is from that run. Decks: ngspice 45, the kit's combined library, one FET section per corner (tt, ss, ff), on the schematic netlists of the chopper4 test cells (`make netlists`). Source resistance: Rp‖Rn‖RDAC of one summing node, the base design of reports/frontend_budget.json times its chosen scale k = 3.2.

## Choice

- Each switch is one **nfet_01v8_lvt, W 4 µm, L 0.15 µm** (test cell `prim_chopper4_n_lvt_w4_l0p15`). The inputs sit at VDD/2 (reports/ota_sizing.md). nfet_01v8 at W 1 µm (test cell `prim_chopper4_n_w1_l0p15`) is nearly off at ss −55 °C and 1.6 V (its Ron in the table below): 0.8 V of VGS, with the body 0.8 V below the source, hardly turns it on. A transmission gate of the standard devices does not mend this: pfet_01v8 needs |VGS| near 1.2 V at ss −55 °C (durloom design note, section 4, "Headroom at 1.6 V"). A pfet_01v8_lvt half would lower Ron further but adds the clocks phi1b and phi2b, an n-well and a second row; the nfet_01v8_lvt switch alone keeps Ron under 5 % of Rs at every corner here, so the gate is not built.
- Worst share Ron/Rs of the chosen switch: 4.7 % at ss_m55_1v6 (Ron 6.26 kΩ, Rs 132 kΩ). The switch's thermal noise 4kT·Ron adds this share to the source's 4kT·Rs in series with it (the resistors' noise power; same temperature).
- Charge per edge at tt 27 °C, 1.8 V: -0.97 fC by hand, -1.26 fC by the transient (ratio 0.77; the note holds the two within a factor 1.5, so that a factor of 2 either way is caught).
- Offset from the charge mismatch at 3σ: 10.0 µV at ss_m55 (Rs 132 kΩ), the largest of the rows below, and 8.2 µV at tt_27_1v6, where the offset_mc row allows ±50 µV. The Vt mismatch is the kit's own (sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt).

## On-resistance at VDD/2

One switch (a–c, phi1 at VDD, phi2 at 0 V) with a and b at VDD/2 and c and d 1 mV lower; Ron = 1 mV over the current. Rows after the specification's ten: ss −55 °C and ff 125 °C at 1.6 V (added here; not specification corners). Rs of a 1.6 V row is that of its process and temperature.

| corner | FETs | T (°C) | VDD (V) | Rs | Ron, nfet_01v8 W 1 | Ron, chosen | Ron/Rs, chosen | Vt, chosen |
|---|---|---|---|---|---|---|---|---|
| tt_27 | tt | 27 | 1.8 | 108 kΩ | 13.5 kΩ | 0.848 kΩ | 0.8 % | 705 mV |
| tt_m55 | tt | -55 | 1.8 | 110 kΩ | 27.7 kΩ | 0.807 kΩ | 0.7 % | 785 mV |
| tt_125 | tt | 125 | 1.8 | 98.5 kΩ | 9.95 kΩ | 0.959 kΩ | 1.0 % | 610 mV |
| ss_m55 | ss | -55 | 1.8 | 132 kΩ | 78.4 kΩ | 1.31 kΩ | 1.0 % | 828 mV |
| ss_27 | ss | 27 | 1.8 | 128 kΩ | 25.8 kΩ | 1.21 kΩ | 1.0 % | 749 mV |
| ss_125 | ss | 125 | 1.8 | 114 kΩ | 15.1 kΩ | 1.28 kΩ | 1.1 % | 655 mV |
| ff_m55 | ff | -55 | 1.8 | 86.8 kΩ | 11 kΩ | 0.552 kΩ | 0.6 % | 739 mV |
| ff_27 | ff | 27 | 1.8 | 87 kΩ | 7.65 kΩ | 0.625 kΩ | 0.7 % | 658 mV |
| ff_125 | ff | 125 | 1.8 | 82.2 kΩ | 6.81 kΩ | 0.736 kΩ | 0.9 % | 561 mV |
| tt_27_1v6 | tt | 27 | 1.6 | 108 kΩ | 53.3 kΩ | 1.7 kΩ | 1.6 % | 698 mV |
| ss_m55_1v6 | ss | -55 | 1.6 | 132 kΩ | 727 kΩ | 6.26 kΩ | 4.7 % | 820 mV |
| ff_125_1v6 | ff | 125 | 1.6 | 82.2 kΩ | 15.8 kΩ | 1.1 kΩ | 1.3 % | 555 mV |

Noise: per side 4kT·Ron of the switch against 4kT·Rs of the source, one temperature, so the share is Ron/Rs (last but one column). At the resolution row's worst corner (ss 125 °C, reports/frontend_budget.md) the share is 1.1 %, √(4kT·Rs) there 50.0 nV/√Hz.

## Charge injected per edge

Hand: the channel charge W·L·Cox·(VGS − Vt), half to each side. Cox = ε_ox/toxe = 8.32 fF/µm² from the kit's toxe of 4.148 nm; VGS = 0.9 V (gate at 1.8 V, source at VDD/2); Vt = 705 mV, the model's own at that bias (tt 27 °C, body 0.9 V below the source, from the on-resistance deck).

Transient (tt 27 °C, 1.8 V): the chosen cell's a–c switch between two capacitors of 1 pF held at the bias through 1 TΩ; phi1 falls from 1.8 V to 0 in 1 ns; the charge moved is C·ΔV of each side, 9 ns before the edge to 50 ns after it. The gate–source/drain overlap couples charge too; a second run with both sides at 1.8 V (the channel off throughout) measures it alone, and the channel's share is the first run less the second.

| quantity | a side | c side | total |
|---|---|---|---|
| sides at 0.9 V (channel and overlap) | -3.694 fC | -3.694 fC | -7.389 fC |
| sides at 1.8 V (overlap alone) | -3.064 fC | -3.064 fC | -6.128 fC |
| channel, transient | | | -1.261 fC |
| channel, hand | -0.486 fC | -0.486 fC | -0.973 fC |

The overlap charge at 1.8 V is not the overlap charge at 0.9 V (the overlap capacitance moves with its bias); the channel figure by difference carries that error.

## Offset from the charge mismatch

Each summing node takes half the channel charge of one switch per edge, and the offset row sees the difference between the two nodes, Δq = ½ ΔQ between two switches.

The kit gives the Vt mismatch of nfet_01v8_lvt as sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456 mV·µm ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice). The subcircuit adds sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt · AGAUSS(0, 1, 1) / √(W·L·mult) to each device's Vt (its delvto, W and L in µm), so one device has σ(Vt) = sw_mm_vth0 / √(W·L) and two devices differ by σ(ΔVt) = √2 · sw_mm_vth0 / √(W·L). Pelgrom's A_Vt is therefore √2 · sw_mm_vth0 = 7.72 mV·µm. The kit's own Monte Carlo of 400 devices W 4 µm L 0.15 µm (section tt_mm, seed 7) gives σ(Vt) = 7.20 mV against 7.04 mV by the formula (ratio 1.022).

The kit's models vary Vt alone (the mulu0 and deltox mismatch lines of the subcircuit are comments), so the current factor's mismatch is assumed at 1 %·µm per device, 1.41 %·µm between two devices as Pelgrom's A_β. Between two switches σ(ΔVt) = 9.96 mV. The offset is V_os = 2 f_chop Δq Rs at f_chop = 500 kHz, with each row's own Vt and Rs and the gate at VDD.

| corner | Rs | VGS − Vt | σ(Δq) | V_os, 3σ |
|---|---|---|---|---|
| tt_27 | 108 kΩ | 195 mV | 26.4 aC | 8.5 µV |
| tt_m55 | 110 kΩ | 115 mV | 25.4 aC | 8.4 µV |
| tt_125 | 98.5 kΩ | 290 mV | 28.2 aC | 8.3 µV |
| ss_m55 | 132 kΩ | 72 mV | 25.1 aC | 10.0 µV |
| ss_27 | 128 kΩ | 151 mV | 25.8 aC | 9.9 µV |
| ss_125 | 114 kΩ | 245 mV | 27.3 aC | 9.3 µV |
| ff_m55 | 86.8 kΩ | 161 mV | 25.9 aC | 6.8 µV |
| ff_27 | 87 kΩ | 242 mV | 27.2 aC | 7.1 µV |
| ff_125 | 82.2 kΩ | 339 mV | 29.3 aC | 7.2 µV |
| tt_27_1v6 | 108 kΩ | 102 mV | 25.3 aC | 8.2 µV |
| ss_m55_1v6 | 132 kΩ | -20 mV | 24.9 aC | 9.9 µV |
| ff_125_1v6 | 82.2 kΩ | 245 mV | 27.3 aC | 6.7 µV |

The largest is 10.0 µV at ss_m55. The offset_mc row holds the mean ± 3σ of its samples at tt_27_1v6 within ±50 µV, and the table gives 8.2 µV there.

The offset table counts the random mismatch of the channel charge alone. Not counted here: the overlap charge's mismatch, the clocks' edge skew and their coupling through the wiring (the clocks' wiring couples more to c than to d, durloom design note, section 6); the chop bench on the extracted front end measures the whole.
