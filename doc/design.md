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

Built so far: the resistor study, the paper's equations, the `res_array` primitive with two test
cells, the `bridge` cell, and the sign-off's `bridge` bench. Everything else of the specification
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
  OTA's share γ/(gm Rs) (γ = 1, Rs = Rp‖Rn‖RDAC), and the sinc2 factor 1.33;
- chopper offset by hand: V_os = 2 f_chop Δq Rs, growing as k.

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
the reports). The window is an assumption until the OTA is sized; its figure is on
`signoff/pending` (durloom:cell:ota).

The OTA's first sizing (`reports/ota_sizing.md`; `make gmid`, then `python -m
durloom.study.ota_sizing --tables build/gmid --report reports`) reads gm/ID tables of the kit's
four 1.8 V FETs at tt, ss and ff, −55 to 125 °C (`durloom.study.gmid`). The nfet_01v8 /
pfet_01v8_lvt pair takes 28.79 µA for a least UGF of 8.80 MHz (ss_125) with Cint as load, against
the budget's 27.6 µA; the supply is 40.22 µA at tt 27 °C. Plain cascodes give 59 to 63.5 dB.
Boosting the PMOS cascodes gives 73.6 to 78.8 dB with the outputs at the window's centre, at
47.1 µA in all by hand estimate. The usable window at ff 125 °C is ±0.21 V per side, not the
±0.45 V the budget assumed (VGS_n + VSG_p falls from 1.445 V at ss −55 °C to 0.923 V at ff
125 °C), so the window, k and Cint are open again (signoff/pending, durloom:cell:ota).

## 4. Traps met in the kit and the tools

- **The kit's pw2dn and pd2nw diode cards break Kirchhoff's current law in ngspice 45.** Their
  `rs = {900*1e-12}` is divided by an area that the kit gives in µm² as a plain number: about
  1e-11 Ω, a conductance near 1e11 S beside 100 kΩ resistors. Currents at iso_pw and generic_pd
  terminals away from 0 V then miss by microamperes. The repair (`durloom.models`) cuts the two
  subcircuits out of the kit's own file at run time, sets only that rs line to 0, and is refused
  when the kit's text differs from what it was made for. Shown by `tests/test_models.py`.
- **A repair must come before the kit's models.** ngspice keeps the first definition of a
  subcircuit and ignores a later one. The sign-off writes the kit's model files first in a plain
  deck and `[spice] include` files after them, so a repair there does nothing. A bench whose cells
  hold iso_pw, xhigh_po or generic_pd is therefore a command bench that runs
  `durloom.bench.repaired`: its deck includes the repair, then the sign-off's header, then the
  cells. `durloom.bench.repair_rule` refuses a plain deck on such a cell (`tests/test_bench_repaired.py`).
  Measured on the extracted `bridge` as first drawn (k = 1), tt, 27 °C, 1.8 V, summing nodes at
  0.9 V (`signoff sim signoff/frontend.toml bridge --corner tt_27`, and the same deck with `--card
  kit`, 2026-12-20): with the diode repair 19.08 µA supply, −1.13 µA and +1.37 µA at the summing
  nodes, KCL residual −3.9e-9 nA; the kit's card 3.24 µA, +2.81 µA and −0.62 µA, residual 20.2 µA.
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
  the 2 kΩ/sq material the card describes.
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
- One registry of cells, `durloom.cells`, maps each cell to its generator; the Makefile and the
  sign-off's `[library]` name the same cells (`tests/test_cells.py`). A generator returns a
  `Layout` record (`durloom.layout.record`); blocks import the layout library, never the reverse,
  and the package has no import circle (a test).
- Everything generated lives in `build/`; the kit check, the venv and `$HOME/.xschem` come first
  in `make`, and a failed recipe leaves no target behind.
- The study (`durloom.study`, one module per job) reads the specification and the kit's cards
  before any run (`analysis.read_inputs`), runs one ngspice deck per device, width, section and
  diode card into `Sweep` records (`sweeps`), and then works from those records alone
  (`analysis.analyse`: fits, screens, choice, bridge, supply terms; no file read, no run). The
  report is written from jinja2 templates (`durloom/study/templates/`), the plot and the JSON files
  from the same `Study` record; `tempco` runs it all (`make study`). `tests/test_study_split.py`
  runs the analysis again from a recorded run's sweeps.

## 6. Primitives and cells

- `res_array`: a row of identical kit resistors, two labels interdigitated in a mirror-symmetric
  pattern (ABBA, ABBAABBA), dummies at both ends, one shared guard ring (p+ tap for poly; deep
  n-well with n-tap for iso_pw), its own met1/met2 wiring. Test cells `prim_res_array_2x4`
  (xhigh_po_1p41) and `prim_res_array_2x8` (iso_pw).
- `bridge`: the Rp array and the Rn array side by side, their bottom tracks joined by met2 that
  carries the port labels. Its schematic is written by `durloom.blocks.bridge_schematic` from the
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
  schematic's W is nf·w. Columns alternate source, drain, source. A met1 plate joins the gate
  contacts and leaves across the ring to a met1 bar; each column has a via1 and a met2 stub to its
  net's met2 bar, drain and source on opposite sides. Dummies are extra fingers of the same call,
  their gate, drain and source on the end column's net, so that LVS drops them. The Tcl reads the
  generator's parameters back and holds the device box and every met1 terminal to the record.
  Refused with a clear error: drain and source on one side, several fingers under l = 0.26 µm (the
  generator then alternates gate contacts), m > 1, a device without its ring, an nfet body other
  than the substrate. Test cells `prim_fet_n_w4_l0p5_nf2` (3.25 × 5.39 µm) and
  `prim_fet_p_lvt_w16_l1_nf4` (one dummy at each end, 9.41 × 7.44 µm); drc, lvs and pex pass in
  `signoff run`.
- `bridge_rdac` (`durloom/blocks/bridge_rdac.py`; switches in `durloom/blocks/switch_row.py`):
  the RDAC's 160 xhigh_po_1p41 segments (L 250.46 µm, `xschem/rdac.sch`, written by
  `durloom.blocks.rdac_schematic` from the study's DAC unit) are one res_array of 20 labels × 8
  segments. Each DAC unit is a label from its switch node to its summing node; each half-LSB unit
  is two, switch node to mid net and mid net to summing node. Each label lies in two mirrored
  chunks of 4 (S + reverse(S)), p and n labels alternating, one dummy at each end, ring vss. The
  bottom tracks run sump, sumn, vss nearest the ring, then the switch nodes and mid nets, then 20
  packed rows. Below the array, side by side, sit the bridge as `bridge_layout` draws it and a row
  of 19 CMOS inverters: pfet_01v8 W 2 L 0.15 over nfet_01v8 W 1 L 0.15, one output bar for both
  drains. Every link that crosses met2 tracks rises on met3 with a via2 only where it lands. The bit
  ports are labelled on met1 gate strips at the bottom edge; dh drives the p side's half-unit
  switch and the inverter that makes dhb for the n side's. d = 1 ties a unit to vss. 307.36 ×
  332.36 µm, 1.0215e5 µm² (`signoff run`, figure bridge_rdac.area_um2); drc, lvs (230 devices, 21
  ports) and pex pass. The sign-off's LVS merges each chain into one element, so a swap of two
  same-side switch risers would pass it; `tests/test_bridge_rdac_layout.py` holds each switch node
  to its own track. Not measured: the coupling from the switch nodes to the summing nodes; the
  antenna ratio of the gate strips (about 11 by hand, the sign-off runs no antenna rules).
- `guard_ring` (`durloom/layout/guard_ring.py`): a closed tap ring whose inner edge is a given box:
  p+ on the substrate (ptap) or n+ in an n-well that covers the box and stands 0.18 µm beyond the
  tap (ntap). li covers the tap; met1 is at least 0.23 µm wide; one licon and one mcon at each
  contact position along the centre line, at the pitch, one pitch clear of the corners. Refused: a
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
  ptap for nfets and ntap for pfets, is `<cell>_ring`, 0.5 µm clear of the pair. Test cells
  `prim_diffpair_cc_n_w8_l1` (nfet_01v8, ABBA, 33.10 × 11.79 µm) and
  `prim_diffpair_cc_p_lvt_2d_w8_l0p5` (pfet_01v8_lvt, ABBA/BAAB, 22.72 × 22.04 µm). Each unit
  keeps its own `fet` ring inside the guard ring (area not yet saved).
- `mirror_cascode` (`durloom/layout/mirror_cascode.py`): the simple four-transistor cascode
  mirror, input diode-connected at both levels. The mirror row and the cascode row share one
  pattern, so each cascode stands over the mirror unit it carries. Test cells
  `prim_mirror_cascode_n_1x1` (ABBA, 23.76 × 16.78 µm) and `prim_mirror_cascode_n_1x4` (BBABB,
  27.12 × 16.78 µm). drc, lvs and pex pass for all six new test cells in `signoff run`.
- `chopper4` (`durloom/layout/chopper4.py`): four equal switches that pass (a, b) to (c, d), on
  phi1 a–c and b–d, on phi2 a–d and b–c, each one nfet unit drawn by `fet` (its own ring on the
  substrate, body vss). One row in the order a–c φ1, b–d φ1, b–c φ2, a–d φ2; the order reads the
  same when phi1 and phi2, c and d are swapped, so the φ2 half is the φ1 half moved by two unit
  pitches. Both clock tracks run at one height; each clock has the same length of metal (12.59 µm)
  and crosses c twice and d twice, a and b never (computed from the record in
  `tests/test_chopper4.py`). The switch is nfet_01v8_lvt W 4 µm L 0.15 µm: at VDD/2 its Ron is at
  most 1.31 kΩ over the specification's corners and 6.26 kΩ at ss −55 °C, 1.6 V (4.7 % of Rs
  there), while nfet_01v8 W 1 µm reads 727 kΩ there (`reports/chopper_sizing.md`, with the charge
  per edge by hand against a transient and the offset from its mismatch). Test cells
  `prim_chopper4_n_w1_l0p15` (9.64 × 8.39 µm) and `prim_chopper4_n_lvt_w4_l0p15` (9.64 × 11.39 µm);
  drc, lvs and pex pass. Not built: a transmission-gate variant, end dummies.
- `mimcap_array` (`durloom/layout/mimcap_array.py`): capacitors A and B of identical
  cap_mim_m3_1 units, each unit drawn once by Magic's generator and placed as instances in a grid
  with a ring of dummy units (plates shorted; they float), inside a p+ tap ring on vss. The pattern
  has rows split by "/"; A and B must have equal counts and coinciding centroids. Every active unit
  has two identical met5 stubs, one from its top plate and one from a met4 pad on its bottom
  contact, across the channel above the row, each with a via4 only on its own net's met4 track; A's
  tracks run to met5 spines on the left, B's on the right, mirrored. Test cells
  `prim_mimcap_array_2x2` (AB/BA, 69.80 × 66.20 µm) and `prim_mimcap_array_4x4`
  (ABBA/BAAB/BAAB/ABBA, 97.40 × 101.40 µm), 10 × 10 µm units; drc, lvs and pex pass. Bench
  `mimcap` (plain deck, every corner, `benches/tb_mimcap_array.spice`): C_A 1.747 pF at tt against
  1.648 pF by the card's area term (+6.0 %; +5.3 % at ss, cap high; +6.9 % at ff, cap low); the
  excess, about 99 fF, is extracted wire capacitance between each capacitor's own plates, so the
  5 % check is a listed miss (durloom:miss:mimcap_c_vs_card). Bottom plate to vss 2.1 % of C, A–B
  coupling 6.1 % (`reports/mimcap_array.md`).
- Not built yet: the cells `ota`, `cint`, `frontend`, `vcm_buffer`.

## 7. Sign-off: benches, rows, faults and the open list

- `signoff/frontend.toml` includes the locked specification and adds the library, the benches,
  the faults and the project's own rows. CI runs `signoff run signoff/frontend.toml` whole.
- Bench `bridge` (command bench, every corner): the extracted `bridge` with both summing nodes at
  VDD/2; prints supply_ua, isump_ua, isumn_ua and kcl_residual_na. The project's row `bridge_kcl`
  holds the residual within ±1 nA at every corner.
- Bench `bridge_rdac` (command bench, every corner, `benches/tb_bridge_rdac.spice`): the extracted
  `bridge_rdac` with both summing nodes at VDD/2 and the bits driven from sources, three operating
  points (each side's units all at vss, all at vdd, and complementary codes). It prints X of each
  side (x, xn: the balancing point less 4 units, the paper's equation (2)), the balancing code to
  the half-LSB, the DAC step, the bridge and DAC supply current, the resistances at that operating
  point and the KCL residual. Rows `x_range` and `x_range_n` (−4 … 4, the DAC's full scale) and
  `bridge_rdac_kcl` (±1 nA). `tests/test_bridge_rdac_bench.py` holds X at tt_m55 and tt_125 to
  equation (2) with the study's fitted TCs within 1 %.
- Bench `rdac` (command bench, every corner and the mismatch samples, `benches/tb_rdac.spice`): one
  DAC unit with its switch, by the change of the current into sump when it goes from vss to vdd
  (unit_kohm; the stretch row rdac_unit_mismatch over 40 samples), and the switches' on-resistance
  as a share of the unit (rows `rdac_switch_ron_p` and `rdac_switch_ron_n`, at most 0.5 %).
  `durloom.bench.transfer_report` writes both benches' figures into `reports/bridge_rdac.md` with
  the bridge and DAC current at tt_27 and what it leaves of the 45 µA.
- The project's guard-ring rule (`durloom/rules/guard_ring.py`, KLayout Python; `make
  check-rings`, run by CI after the layouts): in every built layout, each placed `*_pair` cell's
  gates (poly over diff) must lie in one closed tap ring of their kind (p-tap around nfets, n-tap
  in n-well around pfets); a ring with a gap, no ring, a ring around part of the pair or of the
  wrong kind is reported with the phrase "guard ring missing or open around pair" (or "of the
  wrong kind") and exit 1; a missing or unreadable GDS exits 2. `tests/test_guard_ring_rule.py`
  (28 cases on GDS built on the fly).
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
