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

`make` sets up first: a venv in `.venv` with the package and its test extra (pip), and
`$HOME/.xschem`, without which batch xschem runs exit 1 with no netlist. It checks the kit under
`$PDK_ROOT` (the Makefile sets a default; give yours) before it reads it; a wrong path stops
there with one line. A netlist in which xschem could not find a symbol is an error, and a recipe
that fails leaves no target behind.

    make study    # the resistor temperature study: takes minutes, rewrites reports/resistor_study.*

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
time (durloom design note, section 4): the diode repair of `durloom.models` sets the series
resistance of the kit's pw2dn and pd2nw diode cards to 0 in a generated copy of the two
subcircuits. Such a bench is a command bench (`durloom.bench.repaired`) whose deck includes that
copy before the sign-off's model header, since ngspice keeps the first definition of a
subcircuit; a test refuses a plain deck on such a cell.

## Tools and packages

- Tools on the machine: ngspice 45, Magic 8.3 with the kit's sky130A tech files, netgen, KLayout,
  xschem, the sign-off command `signoff`, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs
  a missing tool from Debian's packages and fails loudly if it is still missing.
- Python packages (pip, into `.venv`): numpy, scipy, jinja2, matplotlib (the study's plot), pytest.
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
