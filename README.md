# durloom

Durloom is a Python library of SKY130 layout primitives and the resistor-bridge temperature-sensor
front end built from them, for crystal-oscillator compensation: a Wheatstone bridge of resistors
with opposite temperature coefficients, a 3-bit resistor DAC and a chopped current-reuse OTA first
integrator, on sky130_fd_pr 1.8 V devices, still yielding at 1.6 V. The reference design is the zoom
continuous-time delta-sigma sensor of "A 0.25 mm²-Resistor-Based Temperature Sensor With an
Inaccuracy of 0.12 °C (3σ) From -55 °C to 125 °C" (Pan and Makinwa, IEEE JSSC 2018).

The specification is `signoff/frontend.limits.toml` (a locked copy). What is not met or not built
yet is listed, a row each with its reason, in `signoff/pending`.

## Set-up

    python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
    mkdir -p ~/.xschem

The second line matters for batch xschem runs: without `$HOME/.xschem` some exit 1 with no netlist.

## Use

    make          # every netlist (xschem) and layout (Magic) from source, then the sign-off run
    make test     # the project's own tests (pytest)
    make study    # the resistor temperature study: reports/resistor_study.md and .png

`.ci/run` does all of it on a clean clone: installs what it uses, builds from source, runs
`make test` and `signoff run signoff/frontend.toml`, and prints `signoff/pending`.

## Sign-off

The project needs the machine's sign-off command `signoff` (in /opt/signoff); it is the project's
sign-off and the project does not re-implement any of its checks. `signoff run
signoff/frontend.toml` runs every check (lock, drc, lvs, pex, spec, faults, ...) and its last line
is the verdict. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on `signoff/pending`; CI accepts it and prints the list.

## Tools and packages

- Tools on the machine: ngspice 45, Magic 8.3 with the kit's sky130A tech files, netgen, KLayout,
  xschem, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `.ci/run` installs a missing
  tool from Debian's packages and fails loudly if it is still missing.
- Python packages (pip, into `.venv`): numpy, scipy, jinja2, matplotlib (the study's plot), pytest.
  Every Python package that the specification and the plan name is served; none is replaced.
  CACE (package `cace`) is named for the datasheet and is not used yet.

## Layout of the repository

See the plan's section on the repository: `durloom/` (study, layout primitives, blocks),
`xschem/` (schematics, the one place a device size is typed), `signoff/` (configuration, locked
specification, open list), `tests/` (pytest; `tests/faults/*.patch` are deliberate test bugs that
the sign-off plants in a copy), `reports/` (short reports, each naming its run), `build/`
(everything generated; not committed).
