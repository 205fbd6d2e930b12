# durloom

Durloom is a Python library of SKY130 layout primitives and the resistor-bridge temperature-sensor
front end built from them, for crystal-oscillator compensation: a Wheatstone bridge of resistors
with opposite temperature coefficients, a 3-bit resistor DAC and a chopped current-reuse OTA first
integrator, on sky130_fd_pr 1.8 V devices, still yielding at 1.6 V. The reference design is the zoom
continuous-time delta-sigma sensor of "A 0.25 mm²-Resistor-Based Temperature Sensor With an
Inaccuracy of 0.12 °C (3σ) From -55 °C to 125 °C" (Pan and Makinwa, IEEE JSSC 2018).

The specification is `signoff/frontend.limits.toml` (a locked copy). What is not met or not built
yet is listed, a row each with its reason, in `signoff/pending`. The project's own design note is
`doc/design.md` ("durloom design note"): signal chain and ports, current budget, the traps met in
the kit and the tools, and the decisions with the runs that made them.

## Use

Two commands, on a fresh clone, with any HOME (an empty or unwritable one is replaced by
`build/home`):

    make          # set-up, every netlist (xschem) and layout (Magic) from source, the sign-off run
    make test     # the project's own tests (pytest)

`make` checks the kit under `$PDK_ROOT` first (the Makefile sets a default; give yours), as do
`make study` and `make gmid`. A wrong path stops there with one line, before anything is
installed. `make` then sets up a venv in `.venv` with the package and its test extra (pip), and
`$HOME/.xschem`, without which batch xschem runs exit 1 with no netlist. A netlist in which xschem
could not find a symbol is an error, and a recipe that fails leaves no target behind.

The venv is made by the first `python3` on your PATH (`command -v python3` shows which one). To
use another interpreter, name it on the command line, for example `make PYTHON=python3.13`. The
project needs Python 3.11 or later, and the pinned versions install on 3.11 and 3.13. pip installs
every package at the exact version given in `constraints.txt`, the versions CI installs, so that a
fresh set-up computes what CI computed. The venv is made again when `pyproject.toml`,
`constraints.txt` or the interpreter changes, and a change of interpreter clears it first.

    make study    # the resistor temperature study: takes minutes, rewrites reports/resistor_study.*,
                  # reports/frontend_budget.*, xschem/bridge.sch, xschem/rdac.sch and rdac.sym
    make check-rings       # the project's guard-ring rule on every built layout (CI runs it)
    make gmid              # gm/ID tables of four 1.8 V FETs into build/gmid (3 min); then
    .venv/bin/python -m durloom.study.ota_sizing --tables build/gmid --report reports
                           # the OTA's first sizing: reports/ota_sizing.md and .json, with the
                           # bridge and DAC current of reports/bridge_rdac.json
    .venv/bin/python -m durloom.study.chopper_sizing --build build/chopper --report reports
                           # after `make netlists`: the chopper switch sizing (2.5 min),
                           # reports/chopper_sizing.md
    make transfer-report   # after `make`: reports/bridge_rdac.md and .json from the sign-off's
                           # bridge_rdac and rdac benches (X, step, supply current at every corner)
    make mimcap-report     # reports/mimcap_array.md: the MIM array and its bare unit against the
                           # card at every corner, with the probes of the extraction's double count

`make gmid` runs 3 ngspice workers at once. `make gmid GMID_JOBS=2` (or 1) runs fewer and takes
longer, about 5 min with 2.

To lay out one cell while you work on it, run `make build/gds/CELL.gds`, which netlists the
schematic first. You can also run the layout step on its own:

    .venv/bin/python -m durloom.layout.build prim_chopper4_n_w1_l0p15 \
        --netlist build/netlist/prim_chopper4_n_w1_l0p15.spice --build build

It writes `build/gds/CELL.gds` and the cell's `.mag` files under `build/mag`, prints the cell's
size and ports, and exits 1 with one line naming the cell on any error.

`.ci/run` does it all on a clean clone: installs what it uses, builds from source, runs
`make test` and `signoff run signoff/frontend.toml`, and prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command `signoff`; it is the project's sign-off, and the
project does not re-implement any of its checks. `signoff run signoff/frontend.toml` (the last
step of `make`) runs every check (lock, drc, lvs, pex, spec, faults, ...); its last line is the
verdict. Only a last line `SIGNOFF PASS` is signed off.

`SIGNOFF OPEN` with exit 0 is the normal state while `signoff/pending` holds rows: every check that
failed is on that list, and CI accepts it and prints the list. `SIGNOFF FAIL` (exit 1) fails CI.

The results: `build/signoff/frontend/report.json` (verdict, figures, every check with its items),
`build/signoff/frontend/spec/table.md` and `spec/values.csv` (the specification's rows with their
figures at each corner), and each tool's script, command line and log beside them.

Benches on the bridge simulate iso_pw and xhigh_po, whose kit models the project repairs at run
time (durloom design note, section 4). Both repairs are generated from the kit's own files under
`$PDK_ROOT` into `model_repairs.spice` (`model_repairs()` in `durloom.models`), change only what they
name, stop on a kit text they were not made for, and are never committed:

- **Diode rs repair** (`diode_rs_repair()` in `durloom.models`): the kit's pw2dn and pd2nw diode cards
  (`libs.tech/combined/continuous/models_diodes.spice`) carry `rs = {900*1e-12}`, which ngspice 45
  divides by an area given in µm², breaking Kirchhoff's current law by microamperes. The copy of
  the two subcircuits sets that rs to 0. `tests/test_models.py` shows the fault and the repair.
- **Resistor body repair** (`body_repair()` in `durloom.models`): in a copy of the kit's
  `libs.tech/combined/continuous/models_resistors.spice`, xhigh_po's body `r = {EXPR}` becomes
  `r = {(EXPR)*(1+TC1*(temper-25)+TC2*(temper-25)**2)}` with TC1, TC2 and tnom 25 °C read from the
  subcircuit's own `.model resbody` line (ngspice 45 drops that model's TC on a resistor whose r
  depends on v(), so the kit's xhigh_po simulates flat), and xhigh_po's and iso_pw's bodies get
  `noisy=1` (ngspice reads them noiseless). ngspice 45 cannot redefine a subcircuit that holds
  `.param` lines, so this copy replaces the kit's file: decks include `model_repairs.spice` first
  and load the kit's section without its resistor file (`model_lines()` in `durloom.models`).
  `tests/test_model_bodies.py` checks the simulated xhigh_po against the card's formula from −55
  to 125 °C at tt, hh and ll, R at 27 °C, both bodies' noise against √(4kT/R), and that the file
  differs from the kit's only at the named tokens. The card's TC was fitted on 1.4 kΩ/sq silicon
  (the kit's own comment).

Every sign-off simulation of such a cell is a command bench (`durloom.bench.repaired`): its deck
includes `model_repairs.spice`, then the sign-off's model header with the kit's resistor file left
out, then the cells. A test refuses a plain deck on such a cell. The resistor study's decks take
the same repairs.

## Your own primitive

A primitive is a generator of one kind of layout, with test cells that the sign-off checks like
any other cell. To add one:

1. Write the generator in its own module, `durloom/layout/NAME.py`: a plain function of typed
   parameters (device, w, l, pattern, ...) that returns a record with its Magic Tcl, box and pins,
   and a function `NAME_from_netlist(sub, cell, ...)` that takes every device size from the
   schematic's netlist and raises `LayoutError` on anything it cannot draw. Label each port on
   metal in the top cell, because the sign-off reads ports only from labels. `chopper4.py` is a
   short example. Its tests go in `tests/test_NAME.py`.
2. Draw each test cell's schematic, `xschem/prim_NAME_VARIANT.sch`, from the kit's symbols, with
   the ports as pins. The schematic is the one place where a device size is typed.
3. Add a function `prim_NAME(cell, sub, ...)` that returns a `Layout` to
   `durloom/layout/testcells.py`, and each test cell with that function to `GENERATORS` in
   `durloom/cells.py`, the one registry of cells.
4. Add each test cell's name to `PRIM_CELLS` in the Makefile and to `cells` under `[library]` in
   `signoff/frontend.toml`. `tests/test_cells.py` fails until the registry, the Makefile and the
   sign-off name the same cells.
5. Build and check the cells. `make build/gds/CELL.gds` lays out one cell while you work on it.
   After `make layout`, `signoff run signoff/frontend.toml --only drc,lvs,pex -j 2 --out build/NAME`
   runs DRC, LVS and extraction on every cell of the library in about 30 s. Then run `make` and
   `make test` as usual.

## Tools and packages

- Tools on the machine: ngspice 45, Magic 8.3 with the kit's sky130A tech files, netgen, KLayout,
  xschem, the sign-off command `signoff`, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs
  a missing tool from Debian's packages and fails loudly if it is still missing.
- Python packages (pip, into `.venv`, at the versions of `constraints.txt`): numpy, scipy, jinja2, matplotlib (the study's plot), klayout (the project's guard-ring rule, `durloom.rules`), pytest.
  Every Python package that the specification and the plan name is served; none is replaced.
  CACE (package `cace`) is named for the datasheet and is not used yet.

## Layout of the repository

`durloom/` (study, layout primitives, blocks, `cells.py` the one registry of cells, `bench/` the
benches' runners and rules), `xschem/` (schematics, the one place a device size is typed),
`benches/` (decks of the sign-off's benches; `benches/review/` holds the review probes),
`signoff/` (configuration, locked specification, open list), `tests/` (pytest; `tests/cases`
inputs written here, `tests/faults/*.patch` deliberate test bugs that the sign-off plants in a
copy), `reports/` (short reports, each naming its run), `doc/` (the design note and the second
review's cases), `build/` (everything generated; not committed).
