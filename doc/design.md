# durloom design note

The project's own note on what it builds and why. Cited in the project's files as "durloom design
note, section N". The specification is `signoff/frontend.limits.toml` (locked); where this note and
the specification differ, the specification stands and this note is mended. The reference design
is "A 0.25 mm²-Resistor-Based Temperature Sensor With an Inaccuracy of 0.12 °C (3σ) From -55 °C to
125 °C" (Pan and Makinwa, IEEE JSSC 2018), cited as "the paper", by section. Every figure here
names the run that made it.

## 1. What durloom is

A Python library of SKY130 layout primitives and the front end of a resistor-bridge temperature
sensor built from them, for crystal-oscillator compensation, on sky130_fd_pr 1.8 V devices, still
yielding at 1.6 V. The front end (cell `frontend`) is a Wheatstone bridge of two resistor types
with opposite temperature coefficients, a 3-bit resistor DAC that balances the bridge current, and
a chopped current-reuse OTA that integrates the error current. Its neighbour `vcm_buffer` holds the
VDD/2 node `vcm`.

Built so far:

- the primitives `res_array`, `fet`, `guard_ring`, `diffpair_cc`, `mirror_cascode`, `chopper4` and
  `mimcap_array`, each with its test cells (two each, three for `res_array` and `mimcap_array`),
  DRC, LVS and extraction clean;
- the blocks `bridge` and `bridge_rdac` (the bridge with the 3-bit RDAC and its switches), DRC, LVS
  and extraction clean;
- the resistor temperature study with the paper's equations and the front-end budget, the gm/ID
  tables with the OTA's first sizing, and the chopper switch sizing;
- the benches `bridge`, `bridge_rdac`, `rdac`, `mimcap` and `mimcap_unit`, and the project's
  guard-ring rule.

Not built yet are the cells `ota`, `cint`, `frontend` and `vcm_buffer`, the benches that need
them, and the hand-over views. Each of these, and every row of the specification that is not met,
is a row of `signoff/pending`.

## 2. Signal chain and ports

```
 VDD ─ Rp ─┬─ Rn ─ VSS        VDD ─ Rn ─┬─ Rp ─ VSS            bridge, two arms
           │ sump                       │ sumn                  summing nodes
           ├── 8 RDAC units + ½ LSB ────┤── 8 RDAC units + ½ LSB   each unit to VDD or VSS by code
        chopper_in ─ current-reuse OTA + CMFB ─ chopper_out
   outp ── Rcom ── Cint ── sump      outn ── Rcom ── Cint ── sumn     reset switch across each Cint
```

- The integrator's feedback makes the virtual ground at `sump`/`sumn`; the arms' symmetry puts its
  common mode at VDD/2. `vcm` feeds only the CMFB's reference and the reset level: a buffer that
  held the summing nodes would take the error current away from Cint.
- Ports of `frontend`: `vdd vss vcm ibias phi1 phi2 reset d0p…d7p d0n…d7n dh sump sumn outp outn`.
  `sump`/`sumn` are ports so that a bench can close a DC path around the integrator; `reset`
  closes a switch across each Cint (the paper, section II.E).
- Ports of `bridge` (built): `vdd vss sump sumn`. Rp is iso_pw in a deep n-well tied to `vdd`; Rn is
  xhigh_po_1p41 on the substrate, tied to `vss`, the only substrate tap (two grounds that both tap
  the substrate are one net in LVS).

## 3. Current budget

The supply_current row allows 45 µA at 1.8 V, tt, 27 °C for bridge, DAC and OTA. The plan's first
split, by hand from the paper's values (section III.A), gave the bridge 20.25 µA and the DAC 7.97 µA,
leaving 16.8 µA for OTA, CMFB and bias. That split does not hold: the first integrator must keep
1.5 DAC steps over one 2 µs clock within the OTA's usable output window, each quantity at its own
worst corner, and at those resistor values that asks for Cint near 20 pF and an OTA of 64 to 75 µA.
The usable window is the output range over which the integrator's charge error per clock stays
under 1 % of a DAC step (the `toggle` bench will measure it). It is not the range over which the
gain stays at 70 dB, because the dc_gain row is one point at the window's centre.

The front end's budget (`durloom.study.budget`, reports/frontend_budget.md, written by the resistor
study's run) therefore scales every resistor of the study's base design by k. The base design
(k = 1) is the least worst-corner resolution at the study's 27.0 µA target (45 µA less the old
16.8 µA and 1.2 µA of margin); resolution squared times current does not depend on k, so it is the
best shape at any current. With k: the bridge and DAC current, the DAC step, Cint and the OTA's
current fall by 1/k, the resistors' noise resolution rises by √k, the resistor area grows by k.
The formulas:

- step = VDD / (8 RDAC), largest at ff 125 °C; Cint (drawn) = 1.5 · 2 µs · step / window,
  scaled by the nominal over the corner's MIM density (the kit's 1.78, 2.00, 2.23 fF/µm²);
- gm per side = 2π · 8.8 MHz (the ugf row with 10 % margin) · Cint at high density, at 125 °C;
  OTA current = 2 gm / 31 S/A (the current-reuse pair's gm/I at 125 °C, the plan's simulated
  figure); `ibias` is constant, so the same current flows at tt 27 °C; 3 µA for CMFB and bias;
- resolution: equation (7) of the paper times √k, with the paper's 30 % OTA allowance or with the
  OTA's share γ/(gm Rs) (γ = 1, Rs = Rp‖Rn‖RDAC), and the sinc2 factor 1.33; chopping removes
  the devices' flicker noise, and the tails' and the CMFB's noise is common mode;
- chopper offset by hand: V_os = 2 f_chop Δq Rs, with Rs at the corner where it is largest,
  growing as k.

At a usable window of ±0.45 V per side the provisional k is 3.2: total 39.2 µA at tt 27 °C (bridge
and DAC 8.5 µA, OTA 27.6 µA, CMFB and bias 3 µA), Cint 6.95 pF, worst resolution 0.438 mK at ss
125 °C with the paper's allowance (0.388 mK with the OTA's computed noise), resistor and capacitor
area 0.11 mm² estimated; margins: resolution 12.5 % (the tightest), current 13.0 %, area 43.9 %,
UGF 10 % by construction. At ±0.25 V no k from 1 to 5 meets both 45 µA and 0.5 mK with the
paper's allowance; with the OTA's computed noise k = 4.5 meets both, without 10 % margin (44.4 µA,
0.458 mK). As drawn (units on
the grid, 8 per resistor; the DAC unit 8 segments of 250.46 µm), the bridge and DAC draw 8.44 µA at
tt 27 °C, leaving 36.56 µA of the
45 µA for OTA, CMFB and bias (resistor temperature study and front-end budget, one run, named in
the reports). On the extracted bridge_rdac the sign-off's `bridge_rdac` bench reads 8.563 µA at
tt_27 (reports/bridge_rdac.md and .json, from the sign-off run at commit 9757be1; 5bfd227 gave the same figure), and the OTA's sizing
takes that figure. At k = 3.2 a charge mismatch of the chopper gives 132 µV of offset per fC at
ss −55 °C, where Rs is largest (132 kΩ), so the offset row allows 0.38 fC per edge. The window
is an assumption until the OTA is sized; its figure is on
`signoff/pending` (durloom:cell:ota).

The OTA's first sizing (`reports/ota_sizing.md`; `make gmid`, then `python -m
durloom.study.ota_sizing --tables build/gmid --report reports`) reads gm/ID tables of the kit's
four 1.8 V FETs at tt, ss and ff, −55 to 125 °C (`durloom.study.gmid`). The nfet_01v8 /
pfet_01v8_lvt pair takes 28.79 µA for a least UGF of 8.80 MHz (ss_125) with Cint as load, against
the budget's 27.6 µA; the supply is 40.35 µA at tt 27 °C with the sign-off's bridge and DAC
current. The PMOS pair's n-well is on VDD, and
each PMOS cascode sits in its own n-well on its source, because on VDD its body bias would pass
0.8 V at the hot corners. Plain cascodes give 59 to 63.5 dB.
Boosting the PMOS cascodes gives 73.6 to 78.8 dB with the outputs at the window's centre, at
47.2 µA in all by hand estimate. The usable window at ff 125 °C is ±0.21 V per side, not the
±0.45 V the budget assumed (VGS_n + VSG_p falls from 1.445 V at ss −55 °C to 0.923 V at ff
125 °C), so the window, k and Cint are open again (signoff/pending, durloom:cell:ota).

## 4. Traps met in the kit and the tools

- **The kit's pw2dn and pd2nw diode cards break Kirchhoff's current law in ngspice 45.** Their
  `rs = {900*1e-12}` is divided by an area that the kit gives in µm² as a plain number: about
  1e-11 Ω, a conductance near 1e11 S beside 100 kΩ resistors. Currents at iso_pw and generic_pd
  terminals away from 0 V then miss by microamperes. The repair (`durloom.models`) cuts the two
  subcircuits out of the kit's own file at run time, sets only that rs line to 0, and is refused
  when the kit's text differs from what it was made for. Shown by `tests/test_models.py`. The
  fault is the same with SPARSE and with KLU. A series resistance of 1e-11 Ω in a reverse-biased
  junction has no physical effect, so 0 changes nothing else.
- **A repair must come before the kit's models.** ngspice keeps the first definition of a
  subcircuit and ignores a later one. The sign-off writes the kit's model files first in a plain
  deck and `[spice] include` files after them, so a repair there does nothing. A bench whose cells
  hold iso_pw, xhigh_po or generic_pd is therefore a command bench that runs
  `durloom.bench.repaired`: its deck includes the repair, then the sign-off's header, then the
  cells. `durloom.bench.repair_rule` refuses a plain deck on such a cell (`tests/test_bench_repaired.py`).
  ngspice warns "redefinition of .subckt NAME, ignored" for the later copy, and a run counts as
  repaired only when its log holds that warning for both diode subcircuits and the deck loads no
  kit resistor file (`durloom.models.check_repairs_taken`). If either repair cannot cut its text
  cleanly, `model_repairs.spice` is not written at all.
  Measured at commit 1a089b2 on the extracted `bridge` as first drawn (k = 1), tt, 27 °C, 1.8 V,
  summing nodes at 0.9 V. The repaired figures are the sign-off's `bridge` bench (`signoff sim
  signoff/frontend.toml bridge --corner tt_27`). The kit's figures are the same deck run again on
  that run's header and cells by the bench runner with the kit's cards, as
  `tests/test_bench_repaired.py` does:

      mkdir -p build/kit_card
      python -m durloom.bench.repaired benches/tb_bridge.spice --card kit --dir build/kit_card \
          --header build/signoff/frontend.sim.bridge/spec/bridge/tt_27/header.spice \
          --cells build/signoff/frontend.sim.bridge/spec/bridge/tt_27/cells.spice

  With the diode repair the supply read 19.08 µA, the summing nodes −1.13 µA and +1.37 µA, and the
  KCL residual −3.9e-9 nA. On the kit's cards they read 3.24 µA, +2.81 µA and −0.62 µA, with a
  residual of 20.2 µA. The bridge as drawn now (k = 3.2) reaches no operating point on the kit's
  cards, so `tests/test_bench_repaired.py` runs the k = 1 schematic's netlist instead
  (`--cells tests/cases/bridge_k1_schematic.spice`): 19.13 µA with both repairs, and 18.50 µA with
  a residual of 5.59 µA on the kit's cards.
- **xhigh_po is flat in ngspice, and two bodies have no noise; the repair replaces the kit's
  resistor file.** xhigh_po's body `r = {expression of v()}` loses its `.model resbody` TC in
  ngspice 45: the fitted TC1 is −0.002e-3 /K against the card's −2.46e-3 /K for body and heads at
  tt. The bodies of xhigh_po and iso_pw are noiseless as the kit writes them. `durloom.models`
  writes the card's factor into xhigh_po's body with `temper` about its tnom of 25 °C (an instance
  tc would apply about 27 °C and sit 0.49 % off at 27 °C) and adds `noisy=1` to both bodies,
  nothing else. The repaired text cannot come before the kit's as the diode repair does: ngspice 45
  breaks its parameter lists ("Mismatch: N formal but M actual params") when a subcircuit holding
  `.param` lines is defined twice, even with an identical copy. So `model_repairs.spice` holds the
  diode subcircuits and the whole `models_resistors.spice` with its three lines changed, and decks
  load the kit's section without the kit's resistor file (`durloom.models.model_lines`, or
  `leave_out_kit_resistors` on the sign-off's header in `durloom.bench.repaired`). Measured
  (`tests/test_model_bodies.py`): the simulated device equals the card's formula to 1e-13 from
  −55 to 125 °C at tt, hh and ll, R at 27 °C equals the card's, noise equals √(4kT/R) within 1e-6,
  against 0.068 and 0.0019 of it as the kit reads. The `bridge` bench at tt_27 moved from 19.08 to
  19.13 µA. The card's TC was fitted on 1.4 kΩ/sq silicon, as the kit's own comment says, not on
  the 2 kΩ/sq material the card describes. The repair makes ngspice apply the card as written and
  does not correct it. It is the fix that the kit's own issue "ngspice does not apply tc1, tc2 to
  resistors with equation for r" names.
  The card's TC1 is −1.47e-3 − 5e-7 · rs per kelvin, rs being the section's sheet resistance
  (−2.47e-3 at tt, −2.62e-3 at hh, −2.32e-3 at ll), and TC2 is 2.7e-6 per kelvin squared. The
  `.model resbody` line is left as the kit wrote it and ngspice applies none of it to the repaired
  body, so the TC is applied once. iso_pw's TC already sits in its body expression (vvt and ut
  about a tref of 30 °C) and is not touched. An unchanged copy of the resistor file, loaded the
  same way, gives every kit resistor the R of the kit's own file at 27 and 125 °C.
- **iso_pw's deep n-well terminal goes to VDD.** At VSS its junction conducts. Its card scales R by
  the voltage across the body (av) and by the well's voltage above the lower terminal (bv), both
  read from the kit by the study; with the deep n-well at VDD the balance moves by +2.55 K/V
  (resistor temperature study, repaired models), far outside the supply_sensitivity stretch row.
- **Headroom at 1.6 V.** A PMOS input pair fits only as pfet_01v8_lvt (the plan's probe decks:
  |VGS| 0.47 V at tt 27 °C, 0.71 V at ss −55 °C at 6 µA, L = 1 µm, against 1.01 and 1.17 V for
  pfet_01v8). Not designed yet.
- **No DC path around Cint.** Any `op` of the integrator rails; benches on `frontend` close a
  bench-only DC path or assert `reset`, and each prints its output levels.
- **Labels.** The sign-off reads ports from labels on drawn shapes of the top cell, so each port is
  a piece of metal painted in the top cell over the generator's terminal.
- **Batch xschem** exits 1 with no netlist where `$HOME/.xschem` is missing, and exits 0 with a
  netlist of "IS MISSING" comments where a symbol is not found; the Makefile makes the folder and
  treats such a netlist as an error.
- **Batch Magic** reports most mistakes (an unknown layer, a generator's refusal) as text and
  carries on. The layout build (`durloom.layout.magic`) therefore fails on any output line that
  looks like an error and is not on its short list of known harmless lines, and on a missing or
  stale output file. Every cell under a top cell is named after that top, so that cells built in
  parallel never write the same `.mag` file.
- **Off-grid coordinates move silently in Magic.** Its internal unit in the kit's set-up is the
  5 nm mask grid, so every coordinate is snapped before it reaches Magic
  (`durloom.layout.geometry`).
- **Magic counts MIM capacitance twice.** The kit's Magic technology file puts the MIM layers
  out of its plane order ("MiM cap layers have been purposely put out of order"), so its
  met4-to-met3 overlap rule applies under a cap_mim_m3_1, where the top plate shields met3 in
  silicon. The extracted netlist then holds the device and a wire capacitor between the same two
  plates: 9.49 fF for one 10 × 10 µm unit (`prim_mimcap_unit_10x10`), 4.6 % of the card's
  206.0 fF at nom (4.1 % at high, 5.3 % at low). Magic reads the capacitor contact as met4 too,
  so the figure stays at 9.55 fF with the met4 over the plate erased and the contact kept, and
  falls to 0.24 fF only with the contact cut to a 0.6 µm square (`durloom.bench.mimcap_probe`).
  Every bench on an extracted Cint of such units therefore reads Cint about 4.6 % high, and the
  UGF that the `loop` bench will read is low by about 4.4 %, which is pessimistic. Should a row of
  the specification fail by this double count alone, its row in `signoff/pending` starts its
  reason with 'tool:' and gives the figure without the double count. The design is not weakened
  to hide it. You reproduce these figures with `make mimcap-report` (run of 2026-12-21,
  `reports/mimcap_array.md`).

## 5. Data flow, sizes and units

```
study (Python) → report → xschem schematic (sizes typed here only) → xschem -n netlist
   → layout generator (reads W, L, m, nf from the netlist) → Magic Tcl → build/gds, build/mag
   → signoff run: drc, lvs, pex, spec (benches on the extracted netlists), faults
```

- The schematic is the one place a device size is typed. The generator draws exactly what the
  netlist gives; LVS holds the two together.
- Units: W and L in the netlists are plain numbers in µm, as the kit's symbols write them (the
  kit's models scale by 1e-6). A size with a suffix (`10u`) or a non-finite size is an error in the
  netlist reader, not a guess.
- Size limits (`durloom.layout.limits`). Every cell of the front end lies inside the front end's
  drawn box, so a device, ring, array or block whose bounding box is larger than the
  specification's `area_drawn` max is refused. That limit is read from the specification. Two
  limits are the project's own. No length may exceed 1 mm (W or L per finger or per unit, the side
  of a box or of a cell), because a front end within the specification's drawn area with a 1 mm
  side would be narrower than `bridge_rdac` alone (307.36 × 332.36 µm, `signoff run`). No count
  may exceed 1000 (fingers, copies or units of one instance, array or row stack, dummies, rows,
  columns, switches), so that a mistyped count fails at once instead of filling memory or taking
  minutes to wire. The largest array here, the RDAC's row of 162 units, is far below it. The
  netlist reader, every primitive and the layout command line check these limits before anything
  is drawn, so a refused cell leaves no Tcl, .mag or GDS behind. Each refusal names the size, its
  value and the limit, and says "per finger" where the value is one finger's.
- One registry of cells, `durloom.cells`, maps each cell to its generator; the Makefile and the
  sign-off's `[library]` name the same cells (`tests/test_cells.py`). A generator returns a
  `Layout` record (`durloom.layout.record`); blocks import the layout library, never the reverse,
  and the package has no import circle (a test).
- Everything generated lives in `build/`; the kit check, the venv and `$HOME/.xschem` come first
  in `make`, and a failed recipe leaves no target behind.
- The venv holds the exact package versions of `constraints.txt` (those CI installs), made by the
  first `python3` on the PATH or by the interpreter that `PYTHON` names. A fit's last digits still
  move with the versions of numpy and scipy and with the machine, so the tests hold every float of
  a recorded or recomputed result within one relative tolerance (`RESULT_REL` in
  `tests/conftest.py`). Integers, strings, generated text and layout coordinates, which plain
  Python arithmetic snaps to the grid, are compared exactly.
- The study (`durloom.study`, one module per job) reads the specification and the kit's cards
  before any run (`analysis.read_inputs`), runs one ngspice deck per device, width, section and
  diode card into `Sweep` records (`sweeps`), and then works from those records alone
  (`analysis.analyse`: fits, screens, choice, bridge, supply terms; no file read, no run). The
  report is written from jinja2 templates (`durloom/study/templates/`), the plot and the JSON files
  from the same `Study` record; `tempco` runs it all (`make study`). `tests/test_study_split.py`
  runs the analysis again from a recorded run's sweeps. The study's report gives its decks, its
  screens (a to d) and their limits. The base design keeps X within ±3 at the ten corners, one unit
  inside the DAC's range, so that the fine conversion can reach one code either side of the
  coarse result n (n − 1 to n + 1, the paper, section II.E).
- Every ngspice run is one `ngspice -b` in its own run folder with one thread, and its figures
  come back only through files the deck writes (`durloom.spice`). An error line in ngspice's
  output, a non-zero exit, or a missing, truncated or garbled result stops the run, so a figure
  that was not computed never reads as a number.

## 6. Primitives and cells

- `res_array`: a row of identical kit resistors, two labels interdigitated in a mirror-symmetric
  pattern (ABBA, ABBAABBA), dummies at both ends, one shared guard ring (p+ tap for poly; deep
  n-well with n-tap for iso_pw), its own met1/met2 wiring. The ring's net is every unit's body,
  and each dummy has both ends on it, so that LVS drops the dummies. A label end that lands on the
  top tracks also gets a met1 riser outside the ring, on the left, down to its bottom track, so
  that a parent finds every port at the bottom. Test cells `prim_res_array_2x4`
  (xhigh_po_1p41) and `prim_res_array_2x8` (iso_pw).
- `bridge`: the Rp array and the Rn array side by side, their bottom tracks (vdd, sump, sumn,
  vss) at one height and joined by straight met2 that carries the port labels. In each array arm
  p's resistor is label A and arm n's label B, interdigitated, so that a gradient moves both arms
  alike. Its schematic is written by `durloom.blocks.bridge_schematic` from the
  resistor study's units as drawn (k = 3.2: 8 iso_pw and 8 xhigh_po_1p41 units per resistor).
  112.56 × 38.48 µm, 4331.3 µm² with packed inner tracks (`signoff run`, figure bridge.area_um2);
  112.56 × 46.48 µm before packing, and 41.28 × 43.82 µm at k = 1.
- `res_array` wiring: each port net keeps a full-width met2 track (a parent cell reaches it from
  the side); the inner nets of a series chain, which no parent reaches, get met2 only across their
  own stubs and share rows, packed lowest-first by left end with 0.4 µm between ends on a row (the
  kit's met2.2 is 0.14 µm). The record names each net's row and span (`track_rows`). A label in two
  mirrored chunks costs one row for its long net; its short nets ride along. Test cell
  `prim_res_array_rdac_4x4` (xhigh_po_1p41, labels A B C E, four units each in series,
  AABBCCEEEECCBBAA), 35.20 × 27.42 µm. A 20-label × 8-unit RDAC row at l = 248 µm takes 1 + 61 rows
  (41 port tracks, 20 packed), 307.36 × 303.82 µm, against 181 rows and 399.02 µm unpacked.
- `fet` (`durloom/layout/fet.py`): one kit transistor (nfet_01v8, nfet_01v8_lvt, pfet_01v8,
  pfet_01v8_lvt) drawn by Magic's generator in one call: nf fingers of width w sharing diffusion,
  one row of gate contacts on the gate's side, its own tap ring (p+ on the substrate for the nfets,
  n+ in the n-well for the pfets) whose left met1 carries the body label. w is per finger; the
  schematic's W is nf·w. Columns alternate source, drain, source, so that with nf even both outer
  diffusions are source and the drain has the smaller junction. A met1 plate joins the gate contacts
  and leaves across the ring to a met1 bar; each column has a via1 and a met2 stub to its net's met2
  bar, drain and source on opposite sides. Dummies are extra fingers of the same call, their gate,
  drain and source on the end column's net, so that LVS drops them. The Tcl reads the generator's
  parameters back and holds the device box and every met1 terminal to the record. An nfet's ring
  taps the substrate, so in a parent every nfet body is the one substrate net (another body would
  need a deep n-well). A pfet's ring taps only its n-well, and its cell alone leaves the substrate
  untied. Refused with a clear error: drain and source on one side, several fingers under l = 0.26
  µm (the generator then alternates gate contacts), m > 1, a device without its ring, an nfet body
  other than the substrate. Test cells `prim_fet_n_w4_l0p5_nf2` (3.25 × 5.39 µm) and
  `prim_fet_p_lvt_w16_l1_nf4` (one dummy at each end, 9.41 × 7.44 µm); drc, lvs and pex pass in
  `signoff run`.
- `bridge_rdac` (`durloom/blocks/bridge_rdac.py`; switches in `durloom/blocks/switch_row.py`): the
  RDAC's 160 xhigh_po_1p41 segments (L 250.46 µm, `xschem/rdac.sch`, written by
  `durloom.blocks.rdac_schematic` from the study's DAC unit) are one res_array of 20 labels × 8
  segments. Each DAC unit is a label from its switch node to its summing node; each half-LSB unit is
  two, switch node to mid net and mid net to summing node. Each label lies in two mirrored chunks of
  4 (S + reverse(S)), p and n labels alternating, one dummy at each end, ring vss. The bottom tracks
  run sump, sumn, vss nearest the ring, then the switch nodes and mid nets, then 20 packed rows.
  Below the array, side by side, sit the bridge as `bridge_layout` draws it and a row of 19 CMOS
  inverters: pfet_01v8 W 2 L 0.15 over nfet_01v8 W 1 L 0.15, one output bar for both drains. The
  switches take the least length so that their on-resistance stays a small share of the megohm unit.
  Each pfet keeps its own n-well (bodies on vdd), the rings spaced for nwell.2a (1.27 µm between
  wells). The nfets' bodies and the segments' substrate terminals are vss. Every link that crosses
  met2 tracks rises on met3 with a via2 only where it lands, and met3 carries nothing else in this
  cell. The bit ports are labelled on met1 gate strips at the bottom edge; dh drives the p side's
  half-unit switch and the inverter that makes dhb for the n side's, so the two half units always
  sit on opposite rails. d = 1 ties a unit to vss. 307.36 × 332.36 µm, 1.0215e5 µm² (`signoff run`,
  figure bridge_rdac.area_um2); drc, lvs (230 devices, 21 ports) and pex pass. The sign-off's LVS
  merges each chain into one element, so a swap of two same-side switch risers would pass it;
  `tests/test_bridge_rdac_layout.py` holds each switch node to its own track. Not measured: the
  coupling from the switch nodes to the summing nodes; the antenna ratio of the gate strips (about
  11 by hand, the sign-off runs no antenna rules).
- `guard_ring` (`durloom/layout/guard_ring.py`): a closed tap ring whose inner edge is a given box:
  p+ on the substrate (ptap) or n+ in an n-well that covers the box and stands 0.18 µm beyond the
  tap (ntap). li covers the tap; met1 is at least 0.23 µm wide; one licon and one mcon at each
  contact position along the centre line, at the pitch, one pitch clear of the corners as in the
  kit's own ring, so that each contact keeps 0.12 µm of tap along the ring (licon.7). The box's
  corners and the pitch must lie on the 5 nm grid and the width must be a multiple of 10 nm,
  because the centre line sits half a width from the box. Refused: a
  tap under 0.17 µm (licon.1), a pitch under 0.36 µm (mcon.2 over each licon), an empty or
  negative box, a box too small for a contact on each side. The sign-off's LVS refuses a cell with
  no device, so each test cell holds one transistor whose body is the ring's net:
  `prim_guard_ring_p_5x5` (an nfet, 5.60 × 5.60 µm) and `prim_guard_ring_n_12x8` (a pfet,
  13.36 × 9.36 µm).
- `diffpair_cc` (`durloom/layout/diffpair_cc.py`): transistors A and B in units of one `fet` cell.
  The pattern has rows split by "/"; one row must read the same from either end, several rows must
  have the centroids of A and B at one point. Each row has a dummy unit at both ends, tied to s.
  Rows and wiring come from `durloom/layout/unit_rows.py`: met2 tracks between rows, met1 risers,
  met1 straps that join each net's tracks. The pair is the subcell `<cell>_pair`; the guard ring,
  ptap for nfets and ntap for pfets, is `<cell>_ring`, 0.5 µm clear of the pair. The ports ga,
  gb, da, db, s and b are labelled on met1 in the top cell. A's units are joined in parallel to ga
  and da, B's to gb and db, and every source to s. The body b is the units' rings and the guard
  ring, one net through the substrate for nfets and through one n-well over the whole pair for
  pfets. In `unit_rows` a unit's gate riser stands at the unit's centre less an offset Q, its drain
  riser at the centre plus Q and its source riser at the centre. All rows share one column pitch,
  so risers that enter a channel from below and from above never meet. A label whose three
  terminals go to one net is a dummy. Test cells
  `prim_diffpair_cc_n_w8_l1` (nfet_01v8, ABBA, 33.10 × 11.79 µm) and
  `prim_diffpair_cc_p_lvt_2d_w8_l0p5` (pfet_01v8_lvt, ABBA/BAAB, 22.72 × 22.04 µm). Each unit
  keeps its own `fet` ring inside the guard ring (area not yet saved).
- `mirror_cascode` (`durloom/layout/mirror_cascode.py`): the simple four-transistor cascode
  mirror, input diode-connected at both levels. The mirror row and the cascode row share one
  pattern, so each cascode stands over the mirror unit it carries. M1 and M3 are the input (label
  A), M2 and M4 the output (label B), `ratio` output units for each input unit. The default
  pattern puts the input's units at the centre, one for an even ratio (1:4 is BBABB) and two for
  an odd one (1:1 is ABBA, 1:3 BABBBBAB). The dummy units at both ends of each row have every
  terminal on s. The ports are iin, iout, s and b, and the cells `<cell>_rows`, `<cell>_mirror` and
  `<cell>_cascode` sit below the top. The input sits two VGS above s, and the output needs
  2 VGS − VT to keep M2 and M4 saturated. The wide-swing form would gain a VT of output swing but
  needs a bias for the cascode gates, which this primitive does not draw. Test cells
  `prim_mirror_cascode_n_1x1` (ABBA, 23.76 × 16.78 µm) and `prim_mirror_cascode_n_1x4` (BBABB,
  27.12 × 16.78 µm). drc, lvs and pex pass for all six new test cells in `signoff run`.
- `chopper4` (`durloom/layout/chopper4.py`): four equal switches that pass (a, b) to (c, d), on
  phi1 a–c and b–d, on phi2 a–d and b–c, each one nfet unit drawn by `fet` (its own ring on the
  substrate, body vss). One row in the order a–c φ1, b–d φ1, b–c φ2, a–d φ2; the order of the
  units reads the same when phi1 and phi2, c and d are swapped. Both clock tracks run at one
  height, because a clock stacked above the other would climb one pitch further and cross the
  other's track. Each clock has the same length of metal (12.59 µm) and crosses c twice and d
  twice, a and b never (computed from the record in `tests/test_chopper4.py`). The wiring is not
  alike for c and d. c's met2 track lies next to both clock tracks and d's behind it, one pitch
  further out, so phi1 couples 0.83 fF to c and 0.55 fF to d, and phi2 0.74 fF and 0.68 fF, while
  a and b see 0.08 fF from each clock (extracted `prim_chopper4_n_lvt_w4_l0p15`, sign-off run at
  c5ba452). With a and b at the summing nodes, the running clocks pump 2·f_chop·VDD·0.23 fF into
  them (0.42 nA at 1.8 V, 0.37 nA at 1.6 V). By the formula of section 3, with Rs = Rp‖Rn‖RDAC of
  the extracted `bridge_rdac` (reports/bridge_rdac.json: 131 kΩ at ss −55 °C, 127 kΩ at ss 27 °C),
  that is about 55 µV of offset at ss −55 °C and 54 µV at ss 27 °C, which fails the offset row.
  With c and d at the summing nodes this charge alternates in sign and does not build up. The
  switch is nfet_01v8_lvt W 4 µm L 0.15 µm: at VDD/2 its Ron is at most 1.31 kΩ over the nine
  1.8 V corners, 1.7 kΩ at tt_27_1v6 and 6.26 kΩ at ss −55 °C, 1.6 V (4.7 % of Rs there), while
  nfet_01v8 W 1 µm reads 727 kΩ there (`reports/chopper_sizing.md`, with the charge per edge by
  hand against a transient and the offset from its mismatch). Test cells
  `prim_chopper4_n_w1_l0p15` (9.64 × 8.39 µm) and `prim_chopper4_n_lvt_w4_l0p15` (9.64 × 11.39 µm);
  drc, lvs and pex pass. vss is labelled on the first unit's left ring met1. Not built: a
  transmission-gate variant, and end dummies (the end units see a neighbour on one side only).
- `mimcap_array` (`durloom/layout/mimcap_array.py`): capacitors A and B of identical
  cap_mim_m3_1 units, each unit drawn once by Magic's generator and placed as instances in a grid
  with a ring of dummy units (plates shorted; they float), inside a p+ tap ring on vss. The pattern
  has rows split by "/"; A and B must have equal counts and coinciding centroids. Every active unit
  has two identical met5 stubs, one from its top plate and one from a met4 pad on its bottom
  contact, across the channel above the row, each with a via4 only on its own net's met4 track; A's
  tracks run to met5 spines on the left, B's on the right, mirrored. Each channel holds four met4
  tracks, a_top, b_top, a_bot and b_bot from the bottom. A unit's top plate is the generator's met4
  and its bottom plate is met3 with the generator's via3 column, which a met4 pad widens for the
  via4. Test cells
  `prim_mimcap_array_2x2` (AB/BA, 69.80 × 66.20 µm) and `prim_mimcap_array_4x4`
  (ABBA/BAAB/BAAB/ABBA, 97.40 × 101.40 µm), 10 × 10 µm units, and the bare unit
  `prim_mimcap_unit_10x10` (one unit as the array draws it, ports top and bot on its met4, no
  wiring, 11.86 × 10.40 µm); drc, lvs and pex pass. Bench `mimcap` (plain deck, every corner,
  `benches/tb_mimcap_array.spice`) reads each capacitor of the extracted 4x4 and its parasitics.
  Bench `mimcap_unit` (`benches/tb_mimcap_unit.spice`) reads the bare unit, and its post script
  (`durloom.bench.mimcap_coupling`) prints the wire capacitance that the extraction puts between
  the unit's plates, 9.49 fF. The MIM check holds each capacitor within 5 % of units · (the card's
  area term + that coupling), the coupling being the double count of section 4. C_A reads
  1.747 pF at tt against 1.724 pF by hand (+1.3 %; +1.2 % at ss, cap high; +1.5 % at ff, cap
  low), and the remaining 22.9 fF is the array's own wiring. Bottom plate to vss 2.1 % of C, A–B
  coupling 6.1 %. `make mimcap-report` runs both benches and the probes of section 4 and writes
  `reports/mimcap_array.md` (run of 2026-12-21); `tests/test_mimcap_array.py` runs the same check.
- Not built yet: the cells `ota`, `cint`, `frontend`, `vcm_buffer`.

## 7. Sign-off: benches, rows, faults and the open list

- `signoff/frontend.toml` includes the locked specification and adds the library, the benches,
  the faults and the project's own rows. CI runs `signoff run signoff/frontend.toml` whole.
- A command bench runs `python -m durloom.bench.repaired DECK` in the run folder that the
  sign-off gives (`$SIGNOFF_DIR`). The runner writes `model_repairs.spice` there and runs the
  deck, whose includes are, in this order and each once, `model_repairs.spice`, `header.spice`
  (the sign-off's `$SIGNOFF_HEADER`, read with its kit resistor line left out) and `cells.spice`
  (`$SIGNOFF_NETLIST`). The deck writes its figures with one `print NAME ... > figures.txt` line,
  and the runner prints them as `name = value` lines for the sign-off to judge. A missing variable
  or file, an ngspice error, a repair not in force, or a missing or garbled figure exits non-zero
  with one line on stderr and prints no figure. The runner's own option `--card kit` puts a
  comment-only file in place of the repairs and keeps the header whole, so that the same deck runs
  on the kit's cards as is. `python -m durloom.bench.repair_rule signoff/frontend.toml` lists
  every bench whose cells hold iso_pw, xhigh_po or generic_pd and that is not such a command
  bench, and exits 1 if it finds one.
- Bench `bridge` (command bench, every corner): the extracted `bridge` with both summing nodes at
  VDD/2; prints supply_ua (the current vdd delivers), isump_ua and isumn_ua (the current the
  bridge pushes into each summing node's source, which the integrator must sink) and
  kcl_residual_na (the four sources' currents into ground, summed). The project's row `bridge_kcl`
  holds the residual within ±1 nA at every corner.
- Bench `bridge_rdac` (command bench, every corner, `benches/tb_bridge_rdac.spice`): the extracted
  `bridge_rdac` with both summing nodes at VDD/2 and the bits driven from sources, three operating
  points (each side's units all at vss, all at vdd, and complementary codes). It prints X of each
  side (x, xn: the balancing point less 4 units, the paper's equation (2)), the balancing code to
  the half-LSB, the DAC step, the bridge and DAC supply current, the resistances at that operating
  point and the KCL residual. Rows `x_range` and `x_range_n` (−4 … 4, the DAC's full scale) and
  `bridge_rdac_kcl` (±1 nA). `tests/test_bridge_rdac_bench.py` holds X at tt_m55 and tt_125 to
  equation (2) with the study's fitted TCs within 1 %.
  In point A side p's eight units and its half unit are at vss and side n's at vdd (dXp = 1,
  dXn = 0, dh = 1), B is the reverse, and in C four units of each side and side n's half unit are
  at vdd. Per side the step is the change of the node current from A to B over 8.5 units, and the
  bridge's own current into the node is the mean of A and B, so X = −(bridge current) / step. The
  code is X + 4 rounded down to the half-LSB, and RDAC = VDD / (8 step). C gives the supply
  current and the residual, and Rp and Rn follow from the supply current less the units at vdd and
  from the bridge's own current into sump.
- Bench `rdac` (command bench, every corner and the mismatch samples, `benches/tb_rdac.spice`): one
  DAC unit with its switch, by the change of the current into sump when it goes from vss to vdd
  (unit_kohm; the stretch row rdac_unit_mismatch over 40 samples), and the switches' on-resistance
  as a share of the unit (rows `rdac_switch_ron_p` and `rdac_switch_ron_n`, at most 0.5 %). The
  unit with its switch is VDD over that change, because the current rises by VDD/2 over the unit
  at vdd and by VDD/2 over it at vss. The on-resistance is read at DC on a copy of the schematic's
  two switch transistors inside the deck, each on and carrying the unit's nominal 0.3 µA, and
  `tests/test_bridge_rdac_bench.py` holds the copy's model, W and L to `SWITCH_P` and `SWITCH_N`
  of `durloom.blocks.rdac_schematic`. The layout adds no resistance that a megohm unit would
  notice.
  `durloom.bench.transfer_report` writes both benches' figures into `reports/bridge_rdac.md` with
  the bridge and DAC current at tt_27 and what it leaves of the 45 µA, and the same figures into
  `reports/bridge_rdac.json`, from which the OTA sizing takes its bridge and DAC current.
- Bench `mimcap` (plain deck, every corner, `benches/tb_mimcap_array.spice`): five copies of the
  extracted `prim_mimcap_array_4x4` in one AC run at 1 MHz. In each copy one terminal is driven
  with 1 V AC and every other terminal is held at AC ground by its own 0 V source, so the current
  in a held source over 2πf is the capacitance between the two. The driven terminal sits at VDD/2
  DC, as a summing node does. The card is linear, so the bias moves no figure.
  `durloom.bench.mimcap_report` writes the figures into `reports/mimcap_array.md` against the card.

  | figure | capacitance |
  |---|---|
  | ca_pf, cb_pf | top plate to bottom plate of A and of B, device and wiring |
  | ca_bot_pf, cb_bot_pf | bottom plate to vss (the substrate, through the tap ring) |
  | ca_top_pf, cb_top_pf | top plate to vss |
  | cab_ff | both plates of A to both plates of B |

- Bench `mimcap_unit` (plain deck, every corner, `benches/tb_mimcap_unit.spice`): the extracted
  bare unit `prim_mimcap_unit_10x10` with top driven as above and bot held, printing unit_ff. Its
  post script (`durloom.bench.mimcap_coupling`) reads the run's own extracted netlist and prints
  coupling_ff, the capacitors between the unit's two plates beside the device. No row reads
  either bench, so `signoff run` leaves both out and `make mimcap-report` runs them.

- The project's guard-ring rule (`durloom/rules/guard_ring.py`, KLayout Python; `make
  check-rings`, run by CI after the layouts): in every built layout, each placed `*_pair` cell's
  gates (poly over diff) must lie in one closed tap ring of their kind (p-tap around nfets, n-tap
  in n-well around pfets); a ring with a gap, no ring, a ring around part of the pair or of the
  wrong kind is reported with the phrase "guard ring missing or open around pair" (or "of the
  wrong kind") and exit 1; a missing or unreadable GDS exits 2. `tests/test_guard_ring_rule.py`
  (28 cases on GDS built on the fly). A gate is a pfet's where it overlaps nwell. The p-tap is tap
  under psdm and the n-tap is tap under nsdm, looked for in the whole top cell, so that the ring
  may be drawn anywhere. A ring is closed when its merged tap polygon has a hole that holds every
  gate of its kind, and tap that meets only at a corner is no ring. The ring's contacts and metal
  are not checked, because whether the ring is tied to its net is for LVS. A pair cell with no
  gate is reported as "has no gate (poly over diff)" with exit 1, and a missing klayout module
  exits 2. A clean run prints one count line.
- Faults (patches in `tests/faults/`, first lines "deliberate test bug"): `bridge_unit_shorted`
  (metal across one bridge unit; fails lvs:bridge), `poly_spacing_cut` (two poly bodies closer
  than the rule; fails drc:prim_res_array_2x4) and `guard_ring_deleted` (the pair generator draws
  no ring; `make check-rings` says "guard ring missing or open around pair"). Each `build` remakes
  what its patch touches.
- `signoff/pending` is the one list of what is not met or not built, printed by CI. Rows under
  `frontend:` are the sign-off's own items; rows `durloom:KIND:ITEM` are the project's; a
  `durloom:miss:` row names a failing test case of the project's that is kept in.

## 8. Decisions and the runs that made them

| decision | run |
|---|---|
| iso_pw w 2.65 µm (TC1 +3.525e-3 /K) as the positive resistor, xhigh_po w 1.41 µm (−2.462e-3 /K with the repair) as the negative one; a TC tie within 1 % between widths goes to the preferred width | resistor temperature study, `make study` (its report names the commit and date) |
| base design (k = 1): Rp 2 × iso_pw 2.65 × 34.19 µm, Rn 2 × xhigh_po_1p41 × 30.29 µm, DAC unit 20 units of Rn's; 27.3 µA; worst resolution 0.245 mK at ss_125 with the paper's factors (0.391 mK with the kit's bodies as is) | the same study run |
| provisional k = 3.2 under a ±0.45 V window; drawn Rp 8 × iso_pw 2.65 × 27.24 µm, Rn 8 × xhigh_po_1p41 × 24.24 µm, DAC unit 8 segments of xhigh_po_1p41 × 250.46 µm; 8.44 µA; X −2.99 … +3.00; worst resolution 0.435 mK | the same run's front-end budget (reports/frontend_budget.md) |
| the diode rs repair and the resistor body repair, and command benches to carry them | `tests/test_models.py`, `tests/test_model_bodies.py`; the `bridge` bench at every corner in `signoff run` |
| the DAC range held at the specification's corners; the case with p-well and poly spread apart is a listed miss (X = −6.09 at −55 °C, as drawn) | `tests/test_dac_range.py` on the study's summary |
| the bridge's extracted currents agree with the schematic within 2e-4 of an arm current | `tests/test_bridge_extracted.py` on the `bridge` bench's deck |
| OTA first sizing: pair nfet_01v8 8 × 5 µm L 0.5 µm and pfet_01v8_lvt 24 × 5 µm L 1 µm, 14.39 µA per side, PMOS n-well on VDD; cascodes nfet L 2 µm, pfet_01v8_lvt L 1 µm (fT at least 4 × UGF); gain plan and window open | `reports/ota_sizing.md` (gm/ID tables of `make gmid`) |
| RDAC: 8 units per side of 8 xhigh_po_1p41 segments (2.945 MΩ with its switch at tt 27 °C) and a half-LSB unit of two; CMOS inverter switches, on-resistance at most 0.078 % of the unit; X −3.29 … +3.07 at the operating point over the ten corners (within −4 … 4), bridge and DAC 8.563 µA at tt_27, 36.44 µA left of 45 µA; unit mismatch 0.085 % sigma/mean over 40 samples at tt_27_1v6 | `signoff run` (benches `bridge_rdac` and `rdac`), `reports/bridge_rdac.md` |

## 9. Set-up, CI and budgets

- Two commands: `make` (set-up, netlists, layouts, sign-off) and `make test`. `.ci/run` installs
  missing tools from Debian's packages, runs `make setup netlists layout`, `make test` and
  `signoff run` whole, and prints `signoff/pending`. It passes with an empty HOME.
- One thread per ngspice run; one run folder per worker; fixed seeds; limits by count.
- Timing of CI and of the sign-off on 2 and 8 cores: `reports/timing.md`, with the runs named.

## 10. Order of work

1. Resistor study, the paper's equations, `res_array`, `bridge` (built).
2. Repairs in every sign-off simulation, tests that hold the product, set-up (this note's issue).
3. The study again with xhigh_po's card TC and the bodies' noise; the bridge re-sized for the
   integrator's budget (built).
4. Base FET primitive, the RDAC and `bridge_rdac`; `rdac` and `bridge_rdac` benches (built).
5. gm/ID tables and OTA sizing; common-centroid pair, cascode mirror, guard ring and its rule
   (built; the OTA's gain plan and window open).
6. Chopper and MIM array (built); `ota` and `cint`; `loop`, `idd`, `toggle` benches.
7. `frontend` whole; `noise`, `chop`, `supply`, `lef` benches; 40 samples at 1.6 V.
8. `vcm_buffer`; hand-over views (symbol, LEF, Verilog-A, datasheet); the next release.
