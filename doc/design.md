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

The supply_current row allows 45 µA at 1.8 V, tt, 27 °C for bridge, DAC and OTA. The plan's split,
by hand from the paper's values (section III.A): bridge 20.25 µA, DAC 7.5 µA plus 0.47 µA for the
½-LSB unit, leaving 16.8 µA for OTA, CMFB and bias. The resistor study takes that 16.8 µA as its
allowance and reads the 45 µA from the specification: its bridge and DAC budget is 28.2 µA, its
target 27.0 µA (1.2 µA kept for the bias terms). The study's proposal draws 27.3 µA at tt 27 °C
(resistor temperature study, run named in its report).

This split is provisional. The first integrator's charge budget (1.5 DAC steps over one 2 µs clock
within the OTA's usable window, at the corner where each quantity is worst) asks for more OTA
current than 16.8 µA at today's resistor values; the study issue that follows this note re-sizes
the bridge for the whole front end with xhigh_po's card TC in simulation.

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
  Measured on the extracted `bridge`, tt, 27 °C, 1.8 V, summing nodes at 0.9 V (`signoff sim
  signoff/frontend.toml bridge --corner tt_27`, and the same deck with `--card kit`, 2026-12-20):
  repaired 19.08 µA supply, −1.13 µA and +1.37 µA at the summing nodes, KCL residual −3.9e-9 nA;
  the kit's card 3.24 µA, +2.81 µA and −0.62 µA, residual 20.2 µA.
- **xhigh_po is flat in ngspice, and two bodies have no noise.** Its body is a behavioural
  resistor whose card TC ngspice 45 drops (simulated TC1 −0.002e-3 /K against the card's
  −2.471e-3 /K, resistor temperature study); the B-source bodies of xhigh_po and iso_pw give no
  thermal noise. Not repaired yet: the study issue brings the card's TC and `noisy=1` into a
  generated copy, as the diode repair does.
- **iso_pw's deep n-well terminal goes to VDD.** At VSS its junction conducts. Its card scales R by
  the voltage across the body (av) and by the well's voltage above the lower terminal (bv), both
  read from the kit by the study; with the deep n-well at VDD the balance moves by about 4.3 K/V
  (resistor temperature study), far outside the supply_sensitivity stretch row.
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
  carries the port labels. 41.28 × 43.82 µm, 1808.9 µm² (`signoff run`, figure bridge.area_um2).
- Not built yet: the base FET placer, common-centroid pair, cascode mirror, chopper, MIM array,
  guard ring, and the cells `bridge_rdac`, `ota`, `cint`, `frontend`, `vcm_buffer`.

## 7. Sign-off: benches, rows, faults and the open list

- `signoff/frontend.toml` includes the locked specification and adds the library, the benches,
  the faults and the project's own rows. CI runs `signoff run signoff/frontend.toml` whole.
- Bench `bridge` (command bench, every corner): the extracted `bridge` with both summing nodes at
  VDD/2; prints supply_ua, isump_ua, isumn_ua and kcl_residual_na. The project's row `bridge_kcl`
  holds the residual within ±1 nA at every corner.
- Faults (patches in `tests/faults/`, first lines "deliberate test bug"): `bridge_unit_shorted`
  (metal across one bridge unit; fails lvs:bridge) and `poly_spacing_cut` (two poly bodies closer
  than the rule; fails drc:prim_res_array_2x4). Each `build` remakes what its patch touches.
- `signoff/pending` is the one list of what is not met or not built, printed by CI. Rows under
  `frontend:` are the sign-off's own items; rows `durloom:KIND:ITEM` are the project's; a
  `durloom:miss:` row names a failing test case of the project's that is kept in.

## 8. Decisions and the runs that made them

| decision | run |
|---|---|
| iso_pw (TC1 +3.525e-3 /K) as the positive resistor, xhigh_po w 1.41 µm as the negative one | resistor temperature study, `make study` (its report names the commit and date) |
| Rp 2 × iso_pw 2.65 × 34.18 µm (104.1 kΩ), Rn 2 × xhigh_po_1p41 × 30.13 µm (89.25 kΩ), RDAC 111.6 kΩ proposed; 27.3 µA at tt 27 °C; worst resolution 0.391 mK at ss_125 with the paper's factors | the same study run |
| the diode rs repair, and command benches to carry it | `tests/test_models.py`; the `bridge` bench at every corner in `signoff run` |
| the DAC range held at the specification's corners; the case with p-well and poly spread apart is a listed miss (X = −5.90 at −55 °C) | `tests/test_dac_range.py` on the study's summary |
| the bridge's extracted currents agree with the schematic within 2e-4 of an arm current | `tests/test_bridge_extracted.py` on the `bridge` bench's deck |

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
   integrator's budget.
4. Base FET primitive, the RDAC and `bridge_rdac`; `rdac` bench.
5. gm/ID tables and OTA sizing; common-centroid pair, cascode mirror, guard ring and its rule.
6. Chopper and MIM array; `ota` and `cint`; `loop`, `idd`, `toggle` benches.
7. `frontend` whole; `noise`, `chop`, `supply`, `lef` benches; 40 samples at 1.6 V.
8. `vcm_buffer`; hand-over views (symbol, LEF, Verilog-A, datasheet); the next release.
